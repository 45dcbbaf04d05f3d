* oshin_seq_cosim: the wake-up sequencer (rtl/oshin_seq.sv) in XSPICE d_cosim, run by Icarus
* through ivlng.so, between 1.2 V analog nets. It loads oshin_seq_cosim.vvp from the folder
* ngspice runs in: run benches/seq_build.sh with that folder first. The deck must define
* .param vddd (signoff gives each corner's: 1.2 / 1.08 / 1.32 V).
* Ports: clk en ready (inputs, 0 / vddd) and pwr_en csa_rst out_clamp (outputs, 0 / vddd).
* One input vector and one output vector, in the Verilog module's port order.
* Every XSPICE delay is set (each defaults to 1 ns):
*   A-to-D: threshold vddd/2, 10 ps (the comparison, no logic delay);
*   d_cosim: 100 ps output delay (a flop's clock-to-output in this process, roughly);
*   D-to-A: 0 / vddd, 100 ps edges, vddd/2 for an unknown level (none after the build's
*   long-standby initial state). The two holds leave d_cosim inverted (held = vddd at the
*   operating point, where XSPICE digital nodes are 0) and are inverted back by behavioural
*   sources after ordinary bridges: an inverted dac_bridge (out_low = vddd, out_high = 0)
*   stopped the transient with "timestep too small" at each of its edges (doc/failures.md).
.subckt oshin_seq_cosim clk en ready pwr_en csa_rst out_clamp
aseq_ad [clk en ready] [clk_d en_d ready_d] seq_ad
aseq_vl [clk_d en_d ready_d] [pwr_en_d csa_rst_nd out_clamp_nd] seq_vl
aseq_da [pwr_en_d] [pwr_en] seq_da
aseq_dn [csa_rst_nd out_clamp_nd] [csa_rst_na out_clamp_na] seq_da
Brst csa_rst 0 V = {vddd} - v(csa_rst_na)
Bclp out_clamp 0 V = {vddd} - v(out_clamp_na)
.model seq_ad adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_vl d_cosim simulation="ivlng" sim_args=["oshin_seq_cosim.vvp"] delay=100p
.model seq_da dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p
.ends oshin_seq_cosim
