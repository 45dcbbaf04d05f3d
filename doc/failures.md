# Design failures

Each entry: what failed, its cause, its fix. Newest last within each block.

## bias and start-up
- **Start-up figure of 6.8 us at tt, 10 us at slow_cold.** The start-up bench first read the
  terminal current of an ib line (through a 0 V source into a diode load). That current crept by
  about 1 % for tens of microseconds while every node voltage and the devices' channel current
  had settled by 1.5 us, and it moved again when an unrelated supply in the same run settled.
  Cause: the terminal current includes a slow component of the device model that is not the
  reference current. Fix: the bench reads the channel current (ids) of the reference diode MN1,
  which is what the specification's row names: 0.46 us at tt.
- **Scratch runs loaded the wrong kit's OSDI models.** Cause: the shell's PDK variable names
  another kit by default, and the kit's .spiceinit builds its OSDI paths from it. Fix: the
  Makefile sets PDK to ihp-sg13g2 itself; scratch runs export it.

## se_int, fd_int, sf_buf (first cut)
- **A single-stage fd_int gave only 12 dB of differential loop gain.** Cause: the resistor
  networks (about 33 kOhm, fixed by the 30 to 55 uA common-mode current budget) load a one-stage
  amplifier's output. Fix: a two-stage Miller amplifier, 44 dB.
- **The input T-network needed C_x near 79 pF a side.** Cause: R_in near 4 kOhm is pinned by the
  same current budget. Fix: a multiple-feedback section with C1 between the two sides, 7.25 pF.
- **Output common mode 80 mV above vocm.** Cause: the fixed output sink was sized away from the
  CMFB pair's balance point. Fix: a 300 uA fixed sink and a wider CMFB pair: within 5 mV at tt.
  The CMFB loop gain is still only 12 to 13 dB (open item).
- **A false 2.6 % undershoot in a scratch chain.** Cause: the CSA stand-in decayed while R_T2
  hung from a static tap; the real tap carries the signal. Fix: an ideal step stand-in.
- **Stability benches: a vector name failed after two operating points, and `meas` printed
  extra `name = value` lines.** Cause: ngspice numbers plots across analysis types, and every
  `meas` prints its result. Fix: the benches keep the current plot's name, and find crossings
  with a loop, printing only the figures.

## oshin_seq, d_cosim, level shifters
- **vvp crashed** on a variable declared with an initialiser inside a loop of an automatic
  function (Icarus 13). Fix: declare first, then assign.
- **The holds were released at the DC operating point.** Cause: XSPICE digital nodes are 0 at
  the operating point, which put csa_rst and out_clamp at 0 V. Fix: the d_cosim wrapper sends the
  holds inverted and the bridges invert them back, so the operating point holds them.
- **A missing .vvp is silent in ngspice** ("Unable to open input file", "mismatched XSPICE
  ... input counts"; exit 0, the bridges keep their DC levels). Fix: the wake bench checks the
  build's exit status, scans the log for those lines, and requires the csa_rst edge measure.
- **ls_up's vddd-absent default drew 240 nA** with one 0.3/50 PMOS pull-down. Cause: that
  device conducts whenever the output is high. Fix: a chain of ten long PMOS with a diode half:
  13.8 nA at fast_hot while vddd is present and the output high; a three-device chain did not
  reach the default at slow_cold.
- **Two tool tests used cuts that do not truncate by the tools' definition** (a 0.8 % tail at
  12 tau; a CR-RC^3 spectrum cut at 10 fc loses only 2e-5 of its power). Fix: cuts that do.

## The channel joined (release 0.1 integration)
- **A differential baseline of -101 mV.** se sat 15 mV below vrefb, and fd_int multiplies that
  by 7. Cause: se_int's input device ran at 0.25 uA/um, the CSA's and the replica's at
  0.20 uA/um, so its virtual ground sat lower. Fix: se_int's input device has the CSA's finger
  width (25 um) and density (1250u/0.5u at 250 uA): 1.2 mV of baseline at tt.
- **A false operating point: `in` at 0.45 V and no output pulse.** The operating point with
  the CSA reset open failed (gmin and source stepping), and ngspice's fallback transient
  operating point left the CSA's 100 um gate-filter devices uncharged. Which deck failed
  depended on the order of its lines. Cause: the open loop's DC point hangs on R_T1 and on
  gigaohm filter devices. Fix: the benches take the operating point with the reset closed
  (a strong DC loop, filters bypassed) and open it in the transient, as the sequencer does.
  The noise bench takes its open-reset operating point from the transient's settled end.
- **Mismatch samples failed their operating point on ls_up's nodes.** Cause: the ten long
  PMOS of ls_up's vddd-absent default hold their nodes with picoamperes. Fix: rshunt = 1 TOhm on
  every node (a few pA), and initial guesses for the control lines.
- **"Timestep too small" at the reset release.** It happened with method=gear in every bench,
  and with the default method in mismatch samples at a 5 ns maximum step. Fix: the default
  method, trtol = 1 and a 3 ns maximum step in the undershoot bench. After the saturation flag
  was added, one mismatch sample of 30 stopped again at the same edge (node xch.xlsrst.ab); it
  runs through at 2 ns and at 1 ns: the undershoot bench now steps at most 1 ns. The cause in
  ls_up's input inverter is not found (open). Found in release 0.4: ls_up's default chain on x,
  not its input inverter (see "Temperature between the corners").
- **The wake run stopped at each hold's release.** Cause: the inverted dac_bridge
  (out_low = vddd, out_high = 0) used for the two holds; the plain bridge of pwr_en never
  failed. Fix: plain bridges, and behavioural sources that invert the holds back.
- **In standby `in` sat at 1.45 V, and the reset could not bring it to 2.65 V before its
  release.** Cause: rt_bias pulled vg_rt to vssa in standby, which turned R_T1 and R_T2 fully on
  and tied `in` through pz to se_int's unbiased follower. Fix: vg_rt goes to vdda in standby, so
  the leakage parks `in` above vdda as planned, and the CSA pulls it down at wake-up: settled by
  3 us.
- **Peaking time 300.3 ns at slow_cold** (206.3 at fast_hot, 250.8 at tt). Cause: centred at
  251 ns, not the plan's 247 ns. Fix: the shaper's capacitors and R_s scaled by 0.985:
  247.5 / 296.4 / 203.6 ns.
- **Bench snags.** ngspice has no `sum()`; vectors made by `let` stay in the plot where they
  were made, so they are lost after the next transient (the INL points now go to a file);
  plot numbers run across analysis types (the noise spectrum is the plot made just before the
  integrated one); a PWL source keeps its t = 0 value in an operating point.

## Channel: supply ramp with en high
- **A vdda ramp with en high left the CSA saturated for about 0.5 ms.** Measured by the wake
  bench at tt: 10 us after a 10 us or a 100 us ramp the baseline was 30 % of full scale off and
  the CSA output 335 mV off, the same figures for both ramps. Cause: the bias raised ready at
  vdda 0.7 to 1.1 V (not near 2 V); csa_rst fell 40 clocks later with `in` at 0.5 V (10 us ramp)
  or 0.09 V (100 us), because the reset switch barely conducts while vdda is low, and then only
  R_T1 (about 1.1 uA at the rail) and the 50 nA leakage charged the 288 pF: the output sat at
  its upper rail, x at vdda, and both ramps were measured in that same state. Fix: csa_core's
  flag `sat` (x at vdda while `in` is not parked high: two comparators and a NOR, 1.3 uA, off in
  standby) holds bias's ready low (ready = NOR(xrd, csa_sat)), so the sequencer keeps the reset
  closed and re-runs until `in` is at its level: at tt 1.02 % / 3.6 mV (10 us ramp, out_clamp
  still held at the measure), 0.002 % / 4.7 mV (100 us), 0.0003 % / 15.1 mV (1 ms), wake-up
  unchanged (doc/csa_core.md, Saturation flag).
- **The 1 ms ramp deck stopped with "timestep too small"** on xch.xlsen.x about 20 ns after an
  out_clamp release near vdda = 3.15 V (at 957.6 us with a 20 ns step limit, 947.97 us with
  10 ns). Cause not found: the saved nodes show no oscillation up to the stop, and with gear
  integration the same deck runs through. Fix: the ramp decks use gear (the 10 us and 100 us
  figures are the same as with the trapezoidal rule to five digits). Open: the cause. Release
  0.4: most likely ls_up's default chain (see "Temperature between the corners"); the stop does
  not come back with either ls_up today, so gear stays.

## Shaper: release 0.2 repairs (review R1, R4, R5)
- **fd_int's clamp starved its own input pair (review R1).** Shorting each output to its own
  virtual ground put the pair's gates at the output common mode (about 1.2 V): the NMOS pair
  starved, vrefb sagged to 2.50 V and vg_rt to 0.88 V while the clamp was held, and at release
  the differential output swung to -1.82 V (clamp bench at tt: 179 % of full scale). Cause: a
  single-ended clamp forces the common mode of a fully differential stage. Fix: a
  differential clamp (outputs to each other, virtual grounds to each other, first-stage outputs
  to each other): 1.01 / 1.37 / 0.82 % of full scale at tt / slow_cold / fast_hot, vrefb and
  vg_rt within 0.02 % and 0.11 %.
- **The psrr bench's AC operating point failed at slow_cold** ("Transient op failed, timestep
  too small", node xch.xcsa.vb1), twice: after one transient that ended 1.5 us after a 1 pC
  charge, and after a settled 4 us transient like the noise bench's, both with vdda written as
  one PWL source carrying the step. With vdda a DC source and the step a PWL source in series
  (0 V at DC) the same deck finds the operating point at once at every corner. Cause not found
  (the PWL supply is the only difference). Fix: the series step source.
- **tools/enc.py refused the vdda transfer** ("the density has not fallen at the top end",
  density squared ~ f^-0.86 at 1 GHz). Cause: a feed-through residue above 1 GHz (8e-6 V/V,
  falling as about f^-0.4 up to 100 GHz) whose slope, extrapolated to infinity, never converges,
  though it carries under 1e-7 of the mean square. Fix: the bench runs the AC to 100 GHz and its
  post (benches/psrr_enc.py, enc.py's segment integrals) checks on the data that the part above
  1 GHz stays under 1e-3.

## csa_core layout (release 0.2)
- **C1/C2 units came out 30 x 30 um.** The kit's cap_cmim generator clamps w and l to its
  defaults' wmax/lmax of 30 um (a message on stderr, no error). Cause: the generator's limits,
  not the rules (MIM.g allows 5625 um2). Fix: the script passes `wmax 75 lmax 75`.
- **V1.c and V1.c1 at every gate tap (264 edges).** A via1 painted on the generator's Metal1
  gate bar (0.20 um tall, drawn with viagate 0) has 0.005 um of Metal1 around its 0.19 um cut;
  the rule wants 0.01. Fix: the generator's own gate vias (viagate 100), each Metal2 pad
  lengthened away from the stripes and joined by a Metal2 bar (M2.d), one via2 to the gate strap.
- **M2.b inside every long-L device (475 edges).** With viagate 100, the gate pads of the
  L 2.5 and L 1 um devices come within 0.15 um of the Metal2 on full-length source and drain
  stripes. Fix: via coverage 80 % on sources and drains (60 % on the 0.5 um wide Mxu).
- **Mxu's source, drain and gate merged on Metal2.** Its Metal2 stubs (0.6 um tall) reached the
  generator's bottom gate pad, which is wider than the 0.45 um gate. Cause: stubs drawn taller
  than the 0.35 um stripe. Fix: stubs 0.23 um tall, centred on the stripe (KLayout's M2.a/M2.b
  showed it before LVS did).
- **V1.a/V1.b on the resistor terminals.** A via stack started on Metal1 of an rppd head, where
  the generator already has via1: overlapping cuts. Fix: stacks from Metal2 there.
- **A 10 us vdda ramp with en high left the CSA saturated low** (found with the split
  channel, not caused by it). Measured at tt by a copy of the wake bench's ramp10 deck with more
  nodes saved: 10 us after the ramp the differential output is 0.117 V (about 11.5 % of full
  scale) off and the CSA output at 0.95 V against 2.944 V settled; the same on csa_core's
  schematic and on its extraction. Cause: the detector's AC return is now vdda (review R4): the
  280 pF couples the ramp (0.33 V/us, about 92 uA) into `in`, which rises with vdda above its
  level (2.74 V at 10 us), so the output rails low; `sat` flags only saturation high, ready
  rises at 4 us and the reset opens at 8 us with `in` about 90 mV high, which R_T1 (about
  0.4 uA) takes tens of microseconds to remove. With the detector returned to ground (release
  0.1's bench) the same deck gives 9.1 mV (0.9 % of full scale), sat high from 5 to 14 us, as
  in release 0.1. Fix: bias's power-on condition (see "Power-on and wake" below): ready now
  rises only once vdda is above about 2.7 V and the reference has settled, so the reset is
  held until after the ramp and brings `in` to its level first (ramp10 at tt: `in` 0.007 mV
  off at the release, baseline 7e-5 % of full scale). `sat` was then retired.

## Power-on and wake (release 0.2: bias ready, wake and ramp benches)
- **ready rose at vdda = 1.08 V** (review of release 0.1, R6). Cause: ready tested only that a
  reference current existed (MR2 against the weak MR1), which it does from about 1 V. Fix: ready
  = NOR(xrd, cmp_b): the current check and a vdda comparator (an rppd divider tap against nb,
  MN1's Vgs at the reference current, 1.04-1.07 V at every corner) with hysteresis; ready first
  rises at vdda 2.70-2.74 V and falls at 2.56-2.60 V.
- **The first comparator let ready rise at vdda 0.65-0.87 V** (scratch ramp, every corner).
  Cause: at that supply no device decides; the NOR's inputs xrd and cmp_b floated low (xrd held
  at 0 by a new delay capacitor to vssa). Fix: the delay capacitor CRD and a small CCB go from
  vdda to xrd and cmp_b, so both follow a vdda ramp and hold ready low until the bias drives
  them; a weak pull-up MGW on cmp_b.
- **After enable, ready rose 0.1 us after en with the reference current 69 % above its settled
  value** (tt; +63 % fast_hot): the beta multiplier overshoots in start-up and MR2 pulls xrd down
  at once. Fix: CRD (1.2 pF) on xrd: ready rises 0.33-0.45 us after en with the current 1.8 to
  2.6 % above its settled value (startup bench).
- **The startup bench passed with a dead bias** (R3: enable tied low, 6e-16 A, t_us = 3.54 from
  crossings of noise). Fix: the bench prints no figure unless both settled currents lie within
  10 % of the design value at the corner and every crossing measure ran; the fault
  bias_enable_low (tests/faults/) plants the dead bias.
- **The wake bench's references were not settled** (R7: the settled CSA output 19.9 mV off, the
  reference pulse 1.8 us after the reset opened). Fix: the settled deck runs 200 us after
  enable (reset open from 0.2 us) before its baseline, CSA and `in` levels and its pulse.
  (Release 0.4: the 200 us took 5.6 minutes a run, four runs a corner; the settled deck now
  starts from the open-reset operating point, found from the closed-reset one, and checks
  that its baseline does not move: doc/logic.md.)
- **The 1 ms ramp took 24 minutes a corner.** Cause: the analog 10 MHz PULSE clock; each 0.2 ns
  edge is a breakpoint that cuts the step to picoseconds (about 12 timepoints an edge). Fix: a
  digital clock (d_osc) straight into d_cosim, and one bench per ramp.
- **With the digital clock the wake deck stopped with "timestep too small"** at pwr_en's rise
  (150 ns, xch.xlsen.ab), with gear as well. Cause: the solver met the D-to-A bridge's 100 ps
  edge with a step of nanoseconds. Fix: 1 ns D-to-A edges.
- **"time reversal ... in Icarus Shim VPI!" in the ramp decks.** Cause: d_cosim cannot abandon
  a step; when the solver rejects a step that ended on a clock edge the sequencer had already
  run, the Icarus shim is asked to go back. Seen at pwr_en's rise (150 ns) when the chip started
  discharged at t = 0 with en high (100 us and 1 ms ramps, tt), and at the clock edge after the
  clamp's release (97.35 us) in the 100 us ramp at slow_cold with 50 ns and with 10 ns steps.
  Fix: en rises at 0.5 us and vdda ramps from 1 us, after the 1.2 V side's start from zero; the
  10 us and 100 us ramp decks step at most 2 ns, the 1 ms ramp 10 ns. The bench still fails on
  the message.

## Integration of release 0.2 (lead)
- **Differential output offset at rest: 3 sigma of 8 % of full scale** (30 mismatch samples at
  tt, schematic; the architecture's budget is 60 mV, 6 %). Cause: fd_int's input pair
  (60u/0.5u), whose offset reaches the output times the noise gain 1 + R3/R1 = 8; a scratch
  deck split the output offset (sigma 25 mV) into se - vrefb (1.3 mV sigma, x 7) and the pair's
  own (3.3 mV sigma, x 8). Fix: the pair at four times the area (120u/1u, same W/L): sigma
  11 mV in 12 scratch samples. With the PMOS loads enlarged as well, stab_fd found no 0 dB
  crossing of the CMFB loop gain (no margin printed), so the loads stay as they were. Row
  offset_mismatch.
- **Peaking time 298.3 ns at slow_cold** (249.1 at tt, 204.8 at fast_hot) on the extracted core
  with the wider fd_int pair: 0.6 % of margin. Fix: R_s, C_i1 and fd_int's capacitors scaled by
  0.991: 247.2 / 296.0 / 203.2 ns.
- **The channel's benches ran four to five times slower on the extracted core** (pulse 102 s
  against 22 s at tt): Magic extracts each of csa_core's 902 MOS fingers as a device of its own.
  A netlist with all parallel fingers joined (one input device of 400 fingers) ran as fast but
  read 0.870 fC at tt against 0.714 for Magic's netlist: the kit's model gives a device a white
  noise that does not fall as 1/ng when fingers are joined. Fix: layout/merge_fingers.py joins
  parallel fingers into devices of 20, the schematic's unit: 0.7225 fC (Magic's netlist 0.7137)
  and the same pulse within 0.01 ns, 21 s for the noise bench; signoff/oshin.toml names it as
  csa_core's extracted netlist.
- **noise_split stopped on the split channel** ("not inside a block of the channel"). Cause: it
  read the channel's Xcsa line without its continuation line, and named csa_core's devices by
  their schematic names, which the extraction does not keep. Fix: continuation lines joined;
  the input device and R_T units told by their gate nets (in, vg_rt).

## Model (release 0.3: real-number model, model and rate benches)
- **The fitted pole-zero error read +0.62 % at tt while the transistors' undershoot is 0.** The
  model first stepped every section for an input held over the 1 ns step; after the CSA the
  inputs move within the step, and the pole-zero network's z lagged x by about DT/(2 tau_d)
  (0.66 %), which the fit took into eps. Fix: the sections after the CSA take their input as
  moving linearly over the step (first-order hold, exact for such an input): eps -0.03 % at tt.
- **C1 read 1.3 % low in the fit's own test** (pulses made by the model's equations). Cause: the
  fit took the CSA step against the level before the charge, but the CSA still relaxes from the
  reset's release (tau_f) under the step. Fix: the trend of the last 0.5 us before the charge
  is carried on under the step (a line): C1 within 0.2 %.
- **Icarus 13 stopped on a `case` over a string** (the parameter names; "%cmp/u operand width
  mismatch"), while Verilator ran it. Fix: an if-else chain of string comparisons.

## Sequencer flow (release 0.3)
- **29 hold delay cells in a 10 MHz block.** Cause: the SDC's 0.5 ns clock uncertainty applied
  to hold as well as setup, so every flop-to-flop path of the fast corner missed by about
  0.37 ns. Fix: the uncertainty is for setup only (a period's jitter does not move a same-edge
  hold check); the flow's HOLD_SLACK_MARGIN of 0.1 ns stays. No hold cell was then needed
  before the clock tree changed (three after it, on the paths into the gated flops).
- **The sequencer drew 5.41 uA from vddd in standby at tt** (clock running, en low), with the
  clock gate already stopping 8 of the 12 flops. Cause: the clock tree on the free branch: buf_4
  buffers and two delay buffers that CTS added to balance the free and the gated branch, about
  60 % of the current (OpenSTA's report_power on the routed block agreed with the SPICE run
  within 10 %). Fix: the tree from sg13g2_buf_1 with no latency balancing and no dummy loads
  (CTS_ARGS in flow/config.mk); the hold paths that this leaves are repaired by delay cells in
  the data paths, which do not switch in standby.
- **The gate-level bench failed 1 750 696 checks from an all-X start.** Cause: the clock gate's
  enable is computed from the flops it gates, so an X there keeps their clock X for ever; no
  real state does this (the RTL trials from random states, and at rest the gate's enable is a
  decided 0). Fix: the bench holds every flop's reset pin low for the first nanosecond
  (gates_init.vh, written by tb/run.sh from the netlist), then treats the history as unknown.
- **The standby bench took 11 minutes at tt** with the sequencer's clock run over 3 us at a
  0.1 ns step limit. Fix: 1.6 us without a step limit (the clock's edges are breakpoints), the
  current averaged over the last ten periods: 3 minutes.
- **The sequencer's standby current read twice too high with the trapezoidal rule** (2.59 uA at
  slow_cold, above the 2.20 uA at fast_hot). Cause: trapezoidal integration left 1 to 2 uA of
  supply current in every quiet half-period, where the nodes sit at the rails, at 0.2 ns steps
  too; Gear gives 1.5 nA there (leakage) and 1.34 uA in all. Fix: run 3 of the standby bench
  integrates with Gear (runs 1 and 2, with no clock, keep the default).

## Bias filtering (release 0.3, issue 7 part 4)
- **The stretch row enc_stretch (0.72 fC) missed at tt and fast_hot** (release 0.2: 0.7216 /
  0.6589 / 0.7503 fC), the bias cell 26-29 % of the noise power. Cause: the ib_se line, which
  se_int's sink Mn1 mirrors 25 times into its input branch; its noise (the bias core, the output
  device MO3, se_int's diode Mnb) acts at se_int's virtual ground and reaches the output with
  se_int's in-band gain times fd_int's 7. The other lines carry far less (the per-output split in
  doc/noise_split.md). Fix: an RC on the mirror's gates in se_int (rppd and MIM 8 pF), bypassed
  while `clamp` is high: met at every corner at the first attempt (below).
- **A low filter pole did worse than a moderate one** (scratch, ideal RC at fast_hot): 1.6 kHz
  gave 0.669 fC, 100 kHz 0.654. Cause: below about 100 kHz the bias core's noise moves se_int's
  virtual ground and the replica's vrefb alike and cancels in fd_int; a low pole removes se_int's
  share and leaves the replica's. Fix: the pole at 100 to 200 kHz, with a small R (at a given
  pole R_f's own noise grows with R: 800 k / 2 pF gave 0.661).
- **With R_f = 200 kOhm (pole 100 kHz) one mismatch sample of 30 found no operating point**
  (undershoot bench at tt, seed 16: "Transient op failed, timestep too small" after gmin and
  source stepping), so undershoot_mismatch, offset_mismatch and gain_mismatch had no figure;
  the noise rows read 0.6167 / 0.5579 / 0.6529 fC. Cause: a hard-to-find operating point, not a
  missing one (a plain `op` of the deck converged; with the mirror gates back on ib, or R_f at
  100 kOhm, the same draws converged). Fix: R_f = 100 kOhm (pole 200 kHz): the operating points
  of all 30 samples' decks were found (transients cut to 0.3 us); ENC 0.6146 / 0.5555 / 0.6514 fC
  (noise bench, tt / slow_cold / fast_hot).
- **offset_mismatch read -7.68 / +8.82 % FS (mean -/+ 3 sigma, limit +-6) on 10 samples** (undershoot
  bench at tt, `--samples 10`; the row takes 30, not run for lack of time). Cause: not the filter
  (on the same draws it moves the differential output by 1.4 uV); the three added devices shift
  the mismatch draws of the devices after them, so the samples are other chips, and the row had
  0.24 % FS of margin in release 0.2. Not fixed: the levers are in doc/shaper.md (Output offset
  at rest); open.

## Output offset (release 0.3)
Row offset_mismatch (mean -/+ 3 sigma of the differential output at rest, 30 samples at tt,
limit +-6 % FS; aim +-4.5 %). Figures from scratch decks made of the undershoot bench's own
sample decks (same cells, seeds and fixture): `op`, or a transient to 2 us with the bench's
1.5-2 us mean. The undershoot bench itself was not run on these designs.
- **Start: `op` sigma 24.3 mV on the 30 seeds** (about 2.4 % FS, 3 sigma 7.2 %). Cause: per-cell
  runs split it into fd_int 14.4 mV (its input pair and loads, times 8, and the MFB resistors'
  ratio times the 1.28 V that the common-mode current makes across R3), se - vrefb 8.3 mV
  (se_int's diode Mnb against Mn1 the largest share), sf_buf 3.7 mV.
- **Attempt 1: se_int's sink mirror W x4 at L 2u** (Mn1 400u/2u): Mnb's output change per mV
  rose from 2.7 to 4.6 mV (gm/ID up), so the halved threshold sigma gained almost nothing (the
  se_int/rt_bias/bias share read 12.9 mV on other draws). Cause: in moderate inversion a wider
  mirror has more gm/ID. Fix: W and L x2 (same W/L, Mnb 8u/4u ... Mn1 200u/4u), together with
  fd_int's pair 240u/1u and R1/R3 2 um wide: `op` sigma 19.9 mV on the same normalised draws;
  transient at rest mean 5.4, sigma 19.9 mV: -5.3 / +6.4 % FS, still a miss.
- **Attempt 2: fd_int's loads 200u/1u and stage 2 600u/1u** (same W/L, x3 kept): sigma 17.3 mV,
  mean 7.0 mV, -4.4 / +5.7 % FS (transient at rest): inside +-6 %, short of the +-4.5 % aim on the
  positive side. stab_fd's margins fell (tt 56.1 / 65.6 deg DM / CM, from 80.8 / 92.0; slow_cold
  60.2 / 65.6; fast_hot 53.1 / 66.8 in release 0.3's CI run), all above 45. What is left: se - vrefb (M1 and Mr1 keep the
  CSA input device's L = 0.5 um; bias's MO2/MO3 are 4u/2u), sf_buf, and the nominal offset at
  rest, +6.4 mV at tt (release 0.2: 1.1 mV), not investigated. Release 0.3's CI run (the
  undershoot bench, 30 samples): -4.38 / +5.74 % FS, met, with 0.26 % FS of margin.

## Integration of release 0.3 (lead)
- **The first clean-clone CI run stopped in `make check`**: the model's wake test
  (tools/tests/test_model_fit.py, and `make model`) compiled rtl/oshin_seq.sv alone, which now
  instantiates the clock gate rtl/oshin_cg.sv (merged from the sequencer's branch after the
  model's). Fix: both compile rtl/oshin_cg.sv too.
- **offset_mismatch missed in the second CI run**: -7.16 / +7.20 % FS (3 sigma of 30 samples, limit
  6), after se_int's bias-line filter had added three devices ahead of the others in the
  netlist, so every later device drew another mismatch value (the filter itself moves the
  offset by 1.4 uV on equal draws; release 0.2's figure, -5.56 / +5.76, had 0.24 % FS of margin).
  Fix: the matching sizes of se_int and fd_int ("Output offset (release 0.3)" above).
- **The model's noise was sized from a copied ENC** (release 0.2's CI figures, written into
  benches/model_fit.py), which se_int's bias-line filter then made 15 % too high. Fix: the fit
  deck runs the noise bench's .noise itself and integrates it with tools/enc.py over the 10 fC
  fitting pulse's gain.
- **The CSA loop has no phase margin with a small detector**, seen when the datasheet's curves
  were first made: with the stab_csa bench's double injection at 0 to 400 pF, the margin is under
  45 deg below about 150 pF (tt) and negative below about 25 pF; the ENC bench's 10 fC gain at
  0 pF read 20 % high (ringing). Not fixed in this release (the compensation is in the drawn
  core): the datasheet bounds the detector capacitance to 200-400 pF (doc/review.md, F1).

## Five corners and run time (release 0.4)
- **noise_split ran nothing for a release.** When the noise bench gained its detector-capacitance
  loops (release 0.3's datasheet data), benches/noise.spice held ten .noise commands and
  noise_split, which includes that deck and repeats its one .noise, stopped at every corner
  ("holds 2 noise commands, expected one"). Cause: the bench had no row, so its failure judged
  nothing and CI passed; doc/noise_split.md was not remade. Fix: the capacitance sweep moved to
  a bench of its own (enc_cdet), and noise_split has a row (noise_split_sum: its split adds up
  to the noise bench's ENC within 1 %, at fast_hot): -0.03 % at fast_hot (`signoff sim
  signoff/oshin.toml noise_split --corner fast_hot` with the sweep moved out).
- **startup, model and rate printed no figure at slow_hot and fast_cold.** Cause: each held a
  table of the three old corners: the start-up bench's design reference current picked by the
  supply alone (slow_hot, 3.0 V, was judged against slow_cold's 7.8 uA and settles at 10.0 uA),
  the model's ready time copied per corner from a document. Fix: the design value picked by
  supply and temperature (five entries, doc in the deck), and the model's t_ready fitted from
  its own start-up run (doc/model.md).
- **The wake benches' settled reference took 5.6 minutes a run**, four runs a corner (200 us of
  transient from the closed reset). Fix: the run starts from the enabled, settled operating
  point (the open-reset operating point found from the closed-reset one) and checks that its
  baseline does not move: 36 s, the same figures (doc/logic.md).

## Temperature between the corners (release 0.4, review of release 0.3 G3)
- **Every transient of the noise bench stopped at tt and -20 C**, inside the operating range
  (`signoff sim signoff/oshin.toml noise --corner tt --at temp=-20`): "timestep too small" at
  224.78 ns, 15 ns after the reset release, step cut from 1.8 ns to 2.5e-21 s. The node ngspice
  named changed from run to run of the same deck (xch.xlsrst.ab, `in`, xch.xlsen.x, all at
  224.78 ns): it is the first node in its order that fails the convergence test, not the seat.
  Cause: ls_up's vddd-absent chain (five 0.3/10 diode PMOS and five 0.3/10 switch PMOS in
  series) hung on the latch node x. The kit's hv PMOS model is quasi-static (the NQS form only
  with rfmode=1): the charge of a 10 um channel (16 fF of oxide a device) moves to its terminals
  at once, shared between them, where silicon needs the channel's transit time (about 10 ns at
  this length). At the reset release x rose from 0 to 3.3 V in about 2 ns; as it passed the
  joint w4 (2.34 V) the last switch device Mpw5 turned round and its channel filled, taking its
  share from w4, which has about 0.2 fF of junction of its own: w4 fell to -5.18 V while Mpw5's
  channel current into it was +0.46 uA, then recovered in 5 ns, and the refilling of Mpw4's
  channel threw w3 to 0.33 V, and so along the chain. The stop came with w3 moving 0.7 V/ns into
  Mpw3's source-drain reversal (copies of the bench's run.sp cut at 0.26 us, every node and
  the chain devices' ids and capacitances saved). The same -5 V swing happens at 27 C (-5.04 V) and with gear
  integration (-5.16 V): whether Newton then fails is a matter of the step sequence. Two such
  devices alone, the far end held and a 1 ns edge on x, throw the joint to -9.2 V with the
  kit's model and to 2.27 V (from 2.37) with its NQS form. With the chain removed, or 10 fF on
  every joint, the noise bench's first transient at -20 C runs through the reset release
  (scratch copies cut at 0.26 us). Fix: the chain drives a node of its own, d, which Mdl
  holds at vssa while vddd is present, and which pulls xb low through Mnd when vddd is absent
  (cells/ls_up.sch; doc/logic.md): d and the chain are static in use, every chain node within
  0.004 mV over the first 0.26 us of the noise bench's transient at -20 and 27 C (the same
  scratch copies). The noise bench at tt and -20 C runs through: ENC 0.5538 fC (the command
  above). Its price: the chain's nA flow with y low as well (all three shifters in standby):
  `signoff sim signoff/oshin.toml standby --corner fast_hot` reads 2.291 uA, the channel's own
  0.0899 uA (release 0.3: 2.279 and 0.0770).
- **The undershoot bench's 1 ns step limit and the ramp decks' gear** were answers to stops of
  the same signature. A copy of the undershoot deck cut at 0.6 us (its own fixture and charge),
  run at tt and -20 C with the old ls_up, stopped at 224.78 ns (node `in`) with a 2 ns maximum
  step and ran through with 1, 3 and 5 ns: a step limit only moves the lottery. With the new
  ls_up the same copy runs through at 2 ns at -30, -20 and 0 C (`signoff sim` of scratch
  configurations beside signoff/oshin.toml). Fix: the undershoot bench steps at most 3 ns
  again: at tt fs_mv 1028.07 against 1027.99 mV at 1 ns, offset_pct 0.62540 against 0.62544,
  undershoot 0 in both, 2.6 against 6.2 minutes; the 30 mismatch samples at tt all run through
  at 3 ns (worst undershoot 0.031 %, 32 minutes on two cores). ls_up's three added devices
  (Mdl, Mnd, Cd) stand ahead of every other block in the channel's netlist, so every later device
  draws another mismatch value (as in release 0.3, F3): on those samples offset_pct reads
  -3.86 / +4.78 % FS (mean -/+ 3 sigma, limit 6; release 0.3 -4.38 / +5.74) and the gain spread
  0.00201 (sigma/mean, limit 0.01), other chips rather than a change of the design. The 1 ms ramp deck runs
  through with the trapezoidal rule at tt with the new ls_up (baseline 0.0715 % FS, 25.6
  minutes for the bench) and, today, with the old one too (23.3 minutes), and the committed
  gear deck reads the same figures in 26.1 minutes (`signoff sim signoff/oshin.toml ramp1000
  --corner tt`): no run shows its stop any more, and the trapezoidal rule saves nothing, so the
  ramp decks keep gear.

## CSA compensation for any detector (release 0.4; review of release 0.3, G1)
- **With no detector and the reset open the CSA settled into an 86 MHz limit cycle** (0.47 V
  peak to peak at out, review of release 0.3; margin -23.5 deg at 0 pF, under 45 deg below
  150-200 pF). Cause: one shunt pole (Cc 3 pF from x to vssa) with C1 returned from the
  follower's output: the crossover gm1 C1 / (2 pi Cc (C1 + Cin)) moves with the loop factor,
  1/38 at 280 pF, 0.41 with the input device alone (Cin ~11 pF), past the follower's pole
  (~106 MHz in the loop, loaded by C1 in series with Cin) and the folding node's (450 MHz). The
  noise bench's 0.001 pF transient ran in the same cycle (13 min at tt, schematic). Fix: Miller
  compensation (C1 from x, the follower out of the loop) and Cc 5.0 pF in series with
  Rc 100 Ohm (a zero at 320 MHz); doc/csa_core.md, "Compensation for any detector".
- **Miller compensation alone bought the 0 pF margin with speed at 280 pF.** Cc 8 pF held 53 deg
  at 0 pF but left 8.2 MHz of crossover at 280 pF (scratch, release 0.3's extraction with C1
  moved); a C1 split between x and out (34.7 deg at 0 pF, Cc 5 pF) and a lag in C1's branch
  (Rz 400 Ohm || 8 pF: +4 deg) did worse or little. Cause: at 0 pF the excess phase of the
  folding node, d1 and C1's feedthrough (gm1/C1) is 50 deg at 190 MHz. Fix: the series Rc,
  whose zero gives 14 deg back at the 0 pF crossover and nothing to the 280 pF loop (PM 87 deg).
- **ENC 0.76 fC at tt with the follower outside the loop** (0.60 fC before; scratch run of the
  noise bench). Cause: the follower's source Mfs mirrors Mrs2 sixty times, unfiltered; inside
  the loop its noise at out was divided by the loop gain, outside it reaches C2 and the shaper
  (about 13 nV/rtHz at out in 0.3-2 MHz). Fix: csa_bias filters pbs (Mff 0.3/100 u in triode,
  Cgf 200/10 u, bypass Mbf while rst is high), as nbf and pbf: 0.617 fC (scratch), row figures
  in doc/csa_core.md.
- **The undershoot bench at fast_hot stopped on its tail: 0.206 % of the peak off the baseline
  at 62 us.** Cause: in the channel at fast_hot ib_csa is 35 % above nominal, out sat 0.20 V
  under vdda and the follower's source Mfs was in triode (Vsd 0.196 V, Vdsat 0.243 V): the
  follower's gain was 0.85, and outside the loop that gain sets the pole-zero match
  (tau_f = C1 R_T1 / A_f, C2 R_T2 unchanged), a 15 % error. The leakage's move from the reset
  switch to R_T1 after the reset opens (tau_f) was no longer cancelled and the baseline still
  crept at the pulse. An ideal follower in the same deck left no creep. Fix: Ra 1.5 kOhm (was
  2.5): out 0.12 V lower, gain 0.976 at fast_hot (channel), 0.980 at tt (20 kHz); x has 0.44 V of
  room left at slow_cold (0.57 V before). It also takes the load cascode Mpc out of triode at fast_hot.
- **With out 0.12 V lower the open-input bench found no operating point at fast_cold** (gmin
  and source stepping failed, NaN). Cause: the benches' nodeset for csa_out (vdd - 0.38 V) was
  release 0.3's level. Fix: vdd - 0.5 V in every deck that sets it.
- **The stability sweep kept the previous point's value on a failed measure** (review G5).
  Fix: each point computes its margin from its own two runs, a run that makes no new plot or a
  point without a falling crossing stops the deck with no figure and exit 1. On the way:
  `if $curplot eq $before` in ngspice's control language reads both words as vector names
  (warnings, no comparison); `strcmp` compares strings.

## csa_core layout (release 0.4)
- **`make extracted` failed in CI: "the port ing has no label on a drawn shape of the top
  cell".** Cause: layout/csa_core.tcl was still release 0.3's drawing (ports in out fo ...; C1's
  plates on out and in; Cc 44.7 um without Rc; R_T units of 1/13 u) after cells/csa_core.sch took
  Miller compensation and the new ports. Fix: the cell redrawn for the schematic (doc/csa_core.md,
  "Layout"): LVS, DRC and the stability rows pass at five corners (/work/runs/layout/core).
- **Joined in units of 20, the extracted R_T2 would have been one device.** layout/merge_fingers.py
  joined every group of four or more parallel fingers, in the netlist's order, into devices of at
  most 20: the six R_T2 units (same gate, bulk, length and nets) became one device of six fingers
  with one mismatch draw, against the schematic's six, and M1c's 4 x 50 and Ms's 4 x 23 drawn
  fingers were cut across their drawn parts (10 and 5 devices). Cause: a cut by count knows
  nothing of what was drawn. Fix: the layout script writes its MOS instances beside the GDS and
  merge_fingers joins each group's fingers into one device per drawn instance, found through the
  schematic's device of the same nets (48 devices: R_T2 six, R_T1 two, the dummies two); tests in
  tools/tests/test_merge_fingers.py.

## Peaking time over five corners (release 0.4)
Each figure from `signoff sim signoff/oshin.toml pulse --corner C --schematic --samples 0 -j 2`
(runs /work/runs/shaper/pN_C); the analysis is in doc/shaper.md, Peaking time over five corners.
- **317.25 ns at slow_hot and 312.37 ns at slow_cold** (211.81 at fast_cold, 215.02 at
  fast_hot, 261.77 at tt; runs p0_C), with the new corners slow_hot (ss, 3.0 V, 70 C) and
  fast_cold (ff, 3.6 V, -30 C). Cause: the shaper's rppd resistors were single bars whose end
  contacts were 0.1 to 2.3 % of R, so R rose 137 to 165 ppm/K; the slow process corner met the
  hot end and the fast one the cold end, and R x C spread 1.51 to 1.52 over the corners
  (benches/shaper_rc.py, run rc1) against the window's 1.5. Fix (attempt 1): each resistor a
  series string of short units (1 or 2 um wide, 1.445 to 1.505 um long; 7, 38, 18, 22 and 126
  units), contacts 15.3 to 15.9 % of each unit, whose -950 ppm/K cancels the body's +170 ppm/K;
  and the contacts, having no process corner in the kit, narrow the process spread as well.
- **Attempt 1 still missed: 311.75 ns at slow_hot, 310.91 at slow_cold** (216.44 at fast_cold,
  216.43 at fast_hot; runs p1_C). The spread was down to 1.440, but the middle sat at 264 ns.
  Cause: the capacitors still had the values centred for the old spread. Fix (attempt 2): the
  three integrator capacitors (C_i1, fd_int's C2n/p and C1) 8.54 % smaller in area, from
  (500 - 311.75 - 216.44) / 3.30 ns per %.
- **Attempt 2 met the row, 0.5 ns off the middle**: 294.79 ns at slow_hot, 204.71 at fast_cold
  (runs p2_C; sum 499.50 ns). Cause: the slope was 3.36 ns per %, not the estimated 3.30. Fix
  (attempt 3): +0.15 % of area: 295.07 / 204.90 ns, and 247.68 (tt), 294.24 (slow_cold), 204.92
  (fast_hot): 4.9 ns of margin at both ends (runs p3_C).

## Pole-zero match with the follower outside the loop (release 0.4)
- **The model bench stopped at every corner: "the pulse does not fall below 1 % of its peak before
  the run's end"** (`signoff sim signoff/oshin.toml model --corner tt,slow_cold,fast_hot,slow_hot,fast_cold
  --schematic`, run /work/runs/lead/all, on the Miller-compensated CSA). The 2 fC pulse's tail
  sat on a baseline that rose 100 uV in the 3 us after the charge (release 0.3's CSA, the same
  bench at tt, run /work/runs/lead/r03model: 8 uV); the CSA output itself moved alike in both
  (-4 mV in 3 us, the leakage settling through R_T1 after the reset opens at 0.2 us). Cause: C1
  hangs on x, the amplifier's output, while R_T1 and C2 hang on the follower's output, whose gain
  A (below 1) is now outside the loop: the CSA's pole is A/(R_T1 C1), the pole-zero network's zero
  1/(R_T2 C2), so with C2 R_T2 = C1 R_T1 the slow settling passed to the shaper with an error of
  1 - A (the schematic's own note had put it at +1.0 %). Fix: C2 R_T2 = C1 R_T1 / A, by a trim
  capacitor C2T beside C2's twelve units (the unit array and R_T's units kept as they are).
  Drift over the 3 us after the charge (model bench at tt, 2 fC and 20 fC runs solved for the
  baseline): 101.8 uV without a trim, 42.3 uV with C2 1.0 % larger (run /work/runs/lead/pz1),
  -4.6 uV with 1.8 % (run /work/runs/lead/pz2; undershoot 0.0016 %, model rows met): C2T is
  16.94 um square, 0.433 pF, 1.8 % of the twelve units.

## The supply-rejection bench's operating point (release 0.4)
- **psrr_enc 0.0961 fC at slow_cold (limit 0.1), seven times the other corners**, in the
  clean-clone CI run at commit ee61e8e (build/signoff/oshin/spec/psrr/slow_cold; the same bench
  on the schematic: 0.0129 fC). Cause: the AC analysis's operating point (reset open) was not the
  channel's: ngspice applies the deck's nodesets (in at vdd - 0.65 V, the CSA output at
  vdd - 0.5 V) at every operating point, and from them the solver fell into the CSA's second DC
  state (x and out near vssa, R_T1 off, in floating up to 2.89 V), which the transient never
  visits (scratch decks in /work/runs/lead/psop: with the reset closed the point is right; opened
  from it, wrong with the CSA output's nodeset at vdd - 0.5 or vdd - 0.6 V, right at vdd - 0.55 V
  and right with no nodeset). Ra 1.0 kOhm had moved the CSA output 0.06 V lower, away from the
  nodeset. Fix: benches/psrr.spice sets no nodeset on in or the CSA output, and checks the
  reset-open operating point against the transient's settled CSA output (within 0.1 V) before the
  AC and the step run; otherwise it writes nothing and the rows fail. psrr_enc 0.0134-0.0144 fC at
  the five corners on the extracted core (run /work/runs/lead/psrr_e). The noise bench and the
  decks on benches/fixture_active.spice keep the same nodesets and reach their AC and noise
  operating points the same way; in the same CI run their figures show no outlier (ENC 0.552 to
  0.679 fC over the five corners), but no operating-point check was run on them: they get one in
  release 0.4.1.
