* oshin_seq_cosim, oshin_seq_cosim_d: the wake-up sequencer (rtl/oshin_seq.sv) in XSPICE d_cosim, run by Icarus
* through ivlng.so, between 1.2 V analog nets. It loads oshin_seq_cosim.vvp from the folder
* ngspice runs in: run benches/seq_build.sh with that folder first. The deck must define
* .param vddd (signoff gives each corner's: 1.2 / 1.08 / 1.32 V).
* Ports: clk en ready (inputs, 0 / vddd) and pwr_en csa_rst out_clamp (outputs, 0 / vddd).
* oshin_seq_cosim_d is the same with a digital clock port clk_d, fed by oshin_clk10 (below):
* the clock never becomes an analog waveform, so its edges put no breakpoints into the analog
* solution (an analog 10 MHz PULSE source with 0.2 ns edges cut every step near each edge to
* tens of picoseconds: about 12 timepoints a clock edge, most of a 1 ms ramp run's time).
* The D-to-A edges are 1 ns: with the clock digital the solver arrives at a bridge's edge with
* a step of nanoseconds, and a 100 ps edge there stopped the wake deck with "timestep too
* small" on ls_up's input inverter (xch.xlsen.ab) at pwr_en's rise; 1 ns is still short
* against the 100 ns clock and the level shifters' 1-5 ns.
* One input vector and one output vector, in the Verilog module's port order.
* Every XSPICE delay is set (each defaults to 1 ns):
*   A-to-D: threshold vddd/2, 10 ps (the comparison, no logic delay);
*   d_cosim: 100 ps output delay (a flop's clock-to-output in this process, roughly);
*   D-to-A: 0 / vddd, 1 ns edges, vddd/2 for an unknown level (none after the build's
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
+ input_load=1f t_rise=1n t_fall=1n
.ends oshin_seq_cosim

.subckt oshin_seq_cosim_d clk_d en ready pwr_en csa_rst out_clamp
aseq_ad [en ready] [en_d ready_d] seq_ad
aseq_vl [clk_d en_d ready_d] [pwr_en_d csa_rst_nd out_clamp_nd] seq_vl
aseq_da [pwr_en_d] [pwr_en] seq_da
aseq_dn [csa_rst_nd out_clamp_nd] [csa_rst_na out_clamp_na] seq_da
Brst csa_rst 0 V = {vddd} - v(csa_rst_na)
Bclp out_clamp 0 V = {vddd} - v(out_clamp_na)
.model seq_ad adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_vl d_cosim simulation="ivlng" sim_args=["oshin_seq_cosim.vvp"] delay=100p
.model seq_da dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=1n t_fall=1n
.ends oshin_seq_cosim_d

* oshin_clk10: the 10 MHz clock source as a digital node: first rising edge at 50 ns, then
* every 100 ns, falling edges half-way (as PULSE(0 vddd 50n 0.2n 0.2n 49.8n 100n) crosses
* vddd/2); d_osc with a constant control input and a flat frequency table; 100 ps edge delays.
.subckt oshin_clk10 clk_d
Vcn cn 0 0
aosc cn clk_d clk10
.model clk10 d_osc cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p
.ends oshin_clk10
