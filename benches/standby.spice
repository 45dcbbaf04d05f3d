* standby: current from both supplies with enable low (specification, Definitions: Standby
* current), with both output loads and the detector attached. Every control line is at its
* standby level (pwr_en = 0, csa_rst = 1, out_clamp = 1, as the sequencer holds them).
* Two runs, each from the long-standby operating point, averaging the last 5 us of 20 us: the
* detector leakage at 50 nA, then at zero. Each supply's current is taken by magnitude, and the
* figure is the larger of the two runs (review of release 0.1, R9: with the leakage on, most of
* it flows from `in`, parked above its level, through a junction into vdda and would net out
* the channel's own draw; the zero-leakage run shows that draw).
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
* run 1: leakage 50 nA
tran 10n 20u
let ia = abs(i(vdda))
let id = abs(i(vddd))
meas tran ia1 avg ia from=15u to=20u
meas tran id1 avg id from=15u to=20u
meas tran vin1 find v(in) at=20u
* run 2: leakage 0 (a new plot: its measures are undefined until they run)
alter @i.xdet.ileak[dc] = 0
tran 10n 20u
let ia = abs(i(vdda))
let id = abs(i(vddd))
meas tran ia2 avg ia from=15u to=20u
meas tran id2 avg id from=15u to=20u
meas tran vin2 find v(in) at=20u
let i1_ua = (tran1.ia1 + tran1.id1)*1e6
let i0_ua = (ia2 + id2)*1e6
let ia_ua = max(tran1.ia1, ia2)*1e6
let id_ua = max(tran1.id1, id2)*1e6
let i_ua = max(i1_ua, i0_ua)
let vin_leak = tran1.vin1
let vin_zero = vin2
echo "i_leak_ua = $&i1_ua"
echo "i_zero_ua = $&i0_ua"
echo "ia_ua = $&ia_ua"
echo "id_ua = $&id_ua"
echo "vin_leak = $&vin_leak"
echo "vin_zero = $&vin_zero"
echo "i_ua = $&i_ua"
.endc
.end
