* standby: current from both supplies with enable low (specification, Definitions: Standby
* current), with both output loads and the detector leakage attached. Every control line is
* at its standby level (pwr_en = 0, csa_rst = 1, out_clamp = 1, as the sequencer holds them).
* The run starts from the long-standby operating point and averages the last 5 us of 20 us.
* The leakage parks `in` above vdda and flows into vdda through a junction: each supply's
* current is taken as a magnitude, so that current is never credited to the channel.
* Not included: the sequencer's own vddd current (simulated as d_cosim logic, which draws
* none); see signoff/pending.
.include ../spice/oshin_channel.spice
.include apd.spice
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven  pwr_en 0 0
Vrst csa_rst 0 {vddd}
Vclp out_clamp 0 {vddd}
Xdet in vdda apd qsig=0 tsig=1u
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
Rlp  outp 0 20k
Clp  outp 0 10p
Rln  outn 0 20k
Cln  outn 0 10p
.control
set num_threads=1
save i(vdda) i(vddd) v(in)
tran 10n 20u
let ia = abs(i(vdda))
let id = abs(i(vddd))
meas tran iaavg avg ia from=15u to=20u
meas tran idavg avg id from=15u to=20u
meas tran vin find v(in) at=20u
let i_ua = (iaavg + idavg)*1e6
let ia_ua = iaavg*1e6
let id_ua = idavg*1e6
echo "ia_ua = $&ia_ua"
echo "id_ua = $&id_ua"
echo "i_ua = $&i_ua"
.endc
.end
