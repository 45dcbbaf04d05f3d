* oshin_channel: the oshin-shaper readout channel, the level above the leaf cells
* (architecture, Signal path; Blocks and ports). Hand-written; the leaf cells are the xschem
* schematics in cells/, netlisted into build/cells/ and supplied by the benches' runner.
*
* Ports: in            detector input (positive charge in)
*        outp outn     differential output, each to drive 10 pF || 20 kOhm
*        pwr_en csa_rst out_clamp   1.2 V logic from the sequencer (oshin_seq)
*        ready         1.2 V logic to the sequencer: vdda above its power-on threshold and the
*                      bias reference current up
*        vdda vddd vssa             3.3 V analog, 1.2 V logic, ground
*
* Polarity: positive charge into in gives a negative step at the CSA output, a positive pulse
* at se and outp - outn > 0.
.subckt oshin_channel in outp outn pwr_en csa_rst out_clamp ready vdda vddd vssa
* 1.2 V -> 3.3 V control lines; with vddd absent ls_up gives 0, so pwr_en_a = 0 holds the
* whole channel in standby whatever the other two lines do (design review DR6).
Xlsen  pwr_en    pwr_en_a  vddd vdda vssa ls_up
Xlsrst csa_rst   rst_a     vddd vdda vssa ls_up
Xlsclp out_clamp clamp_a   vddd vdda vssa ls_up
Xlsrdy ready_a   ready     vdda vddd vssa ls_down
* bias: the 10 uA lines, vocm and ready; ready is high once vdda is above its power-on
* threshold (about 2.7 V rising, 2.56 V falling) and the reference current is up and settled,
* so on a vdda ramp with en high the sequencer holds the reset and the clamps until then
* (doc/logic.md, Power-on)
Xbias  vdda vssa pwr_en_a ib_csa ib_rt ib_se ib_fd ib_sfp ib_sfn vocm ready_a bias
* replica: vg_rt for the R_T gates, vrefb for fd_int's reference network. vrefb twice: the
* follower's source (vrefb_f) joins the loop's sense node here; benches/stab_rep.spice opens
* the pair with its probe (no probe in the cell, review R5)
Xrt    vdda vssa pwr_en_a ib_rt vg_rt vrefb vrefb rt_bias
* CSA core (drawn: layout/csa_core.tcl) with C1 (Miller: from the folded cascode's output x to
* in), R_T1, the tap, the reset switch and the pole-zero network C2 || R_T2 on the follower's
* output csa_out; in (the detector, C1, R_T1 and the reset switch) and ing (the input device's
* gates) are joined here: the CSA loop (benches/stab_csa.spice opens it). nb is the ib_csa line
* (the gate of csa_bias's ib diode, feeding the tap sink).
Xcsa   in in csa_out pz vg_rt csa_rstb csa_vb1 csa_nbf csa_nbc csa_pbc csa_pbf csa_pbs
+      ib_csa csa_act vdda vssa csa_core
* its bias: mirrors and filters, the rst inverter and the standby logic (the saturation flag
* of release 0.1 is retired: bias's power-on condition holds ready, review R6)
Xcsab  ib_csa rst_a csa_rstb csa_vb1 csa_nbf csa_nbc csa_pbc csa_pbf csa_pbs csa_act
+      vdda vssa csa_bias
* shaper: CR (C2 R_s) - RC (se_int) - RC^2 (fd_int)
* Each amplifier's loop is closed here: se_int's follower output (se_f) joins se, fd_int's
* output-stage drains (oap, oan) join outp_i and outn_i; benches/stab_se.spice and
* stab_fd.spice open those pairs with their probes (no probe in the cells, review R5).
* The clamp: se_int shorts C_i1; fd_int shorts outp_i to outn_i, the two virtual grounds and
* the two first-stage outputs to each other, so its common-mode loop keeps running (R1).
Xse    pz se se clamp_a ib_se vdda vssa se_int
Xfd    se vrefb outp_i outn_i outp_i outn_i vocm clamp_a ib_fd vdda vssa fd_int
* output followers, outside the fd_int loop
Xsfp   outp_i outp pwr_en_a ib_sfp vdda vssa sf_buf
Xsfn   outn_i outn pwr_en_a ib_sfn vdda vssa sf_buf
.ends oshin_channel
