* fixture_active: the channel enabled and settled, the detector attached, both outputs
* loaded with 10 pF || 20 kOhm (specification, Definitions: Output). A deck that includes it
* sets .param qsig (charge) and tsig (its start) first. Control lines are held by sources at
* their active levels: pwr_en = 1, csa_rst = 0, out_clamp = 0.
.include ../spice/oshin_channel.spice
.include apd.spice
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven  pwr_en 0 {vddd}
Vrst csa_rst 0 0
Vclp out_clamp 0 0
Xdet in 0 apd qsig={qsig} tsig={tsig}
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
Rlp  outp 0 20k
Clp  outp 0 10p
Rln  outn 0 20k
Cln  outn 0 10p
