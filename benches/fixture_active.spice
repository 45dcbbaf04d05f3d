* fixture_active: the channel enabled and settled, the detector attached, both outputs
* loaded with 10 pF || 20 kOhm (specification, Definitions: Output). A deck that includes it
* sets .param qsig (charge) and tsig (its start) first. pwr_en = 1 and out_clamp = 0 are held
* by sources. csa_rst starts high and falls at 0.2 us: the operating point is taken with the
* CSA reset closed (a strong DC loop; the open loop's operating point is hard to find, see
* doc/failures.md), and the transient opens it, as the sequencer does. The nodesets are only
* the operating point's first guess (the CSA input sits near vdd - 0.65 V; the control
* lines at their levels at t = 0).
.include ../spice/oshin_channel.spice
.include apd.spice
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven  pwr_en 0 {vddd}
Vrst csa_rst 0 PWL(0 {vddd} 0.2u {vddd} 0.21u 0)
Vclp out_clamp 0 0
Xdet in vdda apd qsig={qsig} tsig={tsig}
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
Rlp  outp 0 20k
Clp  outp 0 10p
Rln  outn 0 20k
Cln  outn 0 10p
.nodeset v(in)={vdd-0.65} v(xch.csa_out)={vdd-0.5}
.nodeset v(xch.pwr_en_a)={vdd} v(xch.rst_a)={vdd} v(xch.clamp_a)=0
