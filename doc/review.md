# Review table: the plan's faults DR1 to DR8, release 0.1's R1 to R9, the second review's cases

Each fault found by the plan's design review (design review of the plan, its table), by the
review of release 0.1 (the same document, its second table) and by the project's second review
of the plan (doc/design_review.rst, cases 1 to 3) is listed with the test or run that answers it
and its present figure; the tables after them hold what releases 0.3 and 0.4 found and the
review of release 0.3 (G1 to G7). Figures come
from the whole sign-off run of release 0.3 on a clean clone (`.ci/run`: `signoff run signoff/oshin.toml`, the README's results table, and
`signoff run signoff/csa_core.toml`) unless another command is named. "Worst" is over tt,
slow_cold and fast_hot. The channel runs on csa_core's extracted layout (capacitance only) and
the other blocks' schematics.

| id | fault | answered by | present figure | state |
|---|---|---|---|---|
| DR1 | se_int's amplifier and the replica, as scaled copies of the CSA amplifier, would oscillate at loop factors of 0.5 and 1 | stab_se (row stability_se) and the project's row stability_rep (stab_rep), every corner | se_int 63.5 deg worst (slow_cold); replica 62.8 deg worst (fast_hot); limit 45 | met |
| DR2 | vref through an RC filter: common-mode current drop, signal-dependent vref, slow wake | no filter in the vref path: vrefb is the replica's matched PMOS follower (cells/rt_bias.sch); the undershoot and wake benches at every corner; the fd_int common-mode current table in doc/shaper.md | undershoot 0.0021 % worst (fast_hot); wake baseline 0.0033 % FS worst (tt); common-mode current 33 to 56 uA a side (doc/shaper.md, by a scratch deck of the block's first cut) | met; 56.2 uA at fast_hot is 1 uA over the plan's 55 uA budget (a budget, not a limit) |
| DR3 | too little current in the CSA cascode branch and follower: poles near the crossover | stab_csa (row stability_csa), every corner | 56.5 deg worst (slow_cold), 59.6 at tt (design target 60) in the channel; 56.7 / 59.7 on the extracted core alone (signoff/csa_core.toml) | met |
| DR4 | the NMOS folding-node sink's 1/f noise had no budget | the noise bench (row enc) at every corner; gm_sink/gm_in = 0.11 with rppd degeneration and 2300 um^2 of sink area against the rule's 484 um^2 (doc/csa_core.md); the per-device contribution table at fast_hot and tt, doc/noise_split.md (the noise_split bench, remade for release 0.3) | ENC 0.643 fC worst (fast_hot), limit 1.0, integrated from 1 Hz; the bias cell, 0.374 fC in release 0.2, is 0.12 fC since se_int's bias line is filtered (release 0.3; doc/shaper.md), 3.4 % of the noise power | met (stretch 0.72 fC met at every corner) |
| DR5 | the output followers stay on in standby into their 20 kOhm loads | sf_buf's power-down (gate to vdda, current source off); the standby bench with both loads, the detector leakage and, since release 0.3, the routed sequencer with its clock running (second review, case 3) | 2.28 uA at fast_hot: 0.077 uA from the channel (the larger of the runs with 50 nA and zero leakage, R9), 2.20 uA from the sequencer; limit 10 | met |
| DR6 | no power-on reset: a vdda ramp with en high, random flops at power-up, ls_up with vddd absent | ready from bias through ls_down: vdda above about 2.7 V with hysteresis and the reference current up and settled (release 0.2, R6); the sequencer clears its count while en or ready is low (tb/run.sh: 2000 random register states); ls_up defaults low with vddd absent (doc/logic.md); startup after a ramp (startup.t_ramp_us); the ramp benches (rows wake_ramp10, wake_ramp100, wake_ramp1000) | sequencer bench 0 failures; start-up 0.53 us worst; baseline 10 us after a vdda ramp: 0.0007 % FS worst after 10 us, 0.22 % after 100 us, 0.072 % after 1 ms | met |
| DR7 | CSA output at the input level leaves the folding node without headroom: INL at slow_cold | the tap lifts the CSA output above `in` (0.27 V in this cut, which is what vdda - 0.3 V leaves at fast_hot); the headroom table at slow_cold in doc/csa_core.md; the inl bench at every corner | INL 0.029 % FS worst (slow_cold); limit 1 | met |
| DR8 | "baseline shift under rate" read as the pile-up mean | the specification's definition (quiet gaps, no event for 2 us); the rate bench on the real-number model fitted at each corner (benches/rate.py, doc/model.md): 20,000 Poisson events of 100 fC at 350 kHz from a fixed seed, the mean-current response from transistor runs at 50 and 85 nA, the pile-up mean beside it | baseline shift 0.0014 / 0.0021 / 0.0011 % FS (stretch row rate_baseline, limit 0.5); pile-up mean 1.20 / 1.43 / 0.99 % FS (tt / slow_cold / fast_hot) | met |

## Review of release 0.1: R1 to R9

| id | fault | answered by | present figure | state |
|---|---|---|---|---|
| R1 | fd_int's clamp shorted each output to its own input node: the pair starved, vrefb and vg_rt sagged, the output swung to -1.8 V at the clamp's release | fd_int clamps differentially: outp_i to outn_i, the virtual grounds to each other, the first-stage outputs to each other (cells/fd_int.sch, doc/shaper.md); the clamp bench, rows clamp_release, clamp_vrefb, clamp_vg_rt at every corner | excursion after the release 1.44 % FS worst (slow_cold), limit 5; vrefb within 0.009 %, vg_rt within 0.070 % while held, limit 1 (release 0.1's clamp: 179 %, 5.6 %, 19 % at tt in the same deck) | met |
| R2 | the inl bench took its baseline with the reset closed and searched its peak across the reset's release; inl_fit.py printed a figure for nine equal amplitudes | baseline the mean of the last microsecond before the charge, peak after its start (benches/inl.spice); inl_fit.py refuses a set that does not rise with the charge or whose A(1 pC)/A(10 fC) is not within 10 % of 100; tool tests test_inl_fit_* (tools/tests/test_tools.py, `make check`) | INL 0.029 % FS worst (slow_cold); full scale 1028.0 mV at tt; the flat, non-rising and compressed sets give no figure | met |
| R3 | the startup bench printed t_us = 3.54 with the bias enable tied low | the bench prints no figure unless both settled reference currents are within 10 % of their design value and every measure ran; the planted fault tests/faults/bias_enable_low.patch ([[fault]] in signoff/oshin.toml) | start-up 0.53 us worst; the faults check passed: with the patch the startup row has no value at any corner ("no line 't_us = number'") | met |
| R4 | noise on vdda entered as input charge: the detector returned to ground while the input device's source is on vdda | the detector model's 280 pF returns to vdda (benches/apd.spice, every channel bench); the psrr bench: the ENC that 10 nV/rtHz on vdda adds, and the output error after a 1 mV vdda step (rows psrr_enc, psrr_step) | 0.0089 fC worst (fast_hot), limit 0.1; 0.028 % FS worst (slow_cold), limit 1 | met |
| R5 | ideal elements (loop-break sources, wire-load capacitors) in product cells | loop breaks are port pairs joined by spice/oshin_channel.spice and opened by the stability benches (csa_core fo/out, since release 0.4 in/ing, se_int se_f/se, fd_int oap,oan/outp_i,outn_i, rt_bias vrefb_f/vrefb); csa_core, drawn, holds no ideal element, and its extraction replaces the estimated wire loads; the undrawn cells' estimated wire loads (fd_int Cwp/Cwn, rt_bias Cwf) are marked to leave when drawn | csa_core: lvs passed (signoff/csa_core.toml); stability rows printed from the benches' probes: CSA 56.5, se_int 63.5, fd_int DM 53.1 and CM 65.6, replica 62.8 deg worst | met |
| R6 | ready rose at vdda = 1.08 V; after a 10 us ramp with en high the reset fell with `in` far from its level (1.0 % FS, the clamp still held at the measurement) | bias's ready needs vdda above its threshold (rising 2.71 / 2.71 / 2.74 V, falling 2.56 / 2.56 / 2.59 V) and the reference current up and settled (cells/bias.sch, doc/logic.md); the closed reset brings `in` to its level before the release; csa_core's saturation flag retired | baseline 10 us after the ramp's end: 0.0007 % FS worst after 10 us, 0.22 % after 100 us, 0.072 % after 1 ms (rows wake_ramp10/100/1000); `in` within 3.0 mV of its level at the reset's release | met |
| R7 | the wake bench's references were not settled (the CSA 19.9 mV off, the reference pulse 1.8 us after the reset's release) | the settled references come from a run 200 us after enable (release 0.4: a run from the enabled, settled operating point, which the deck checks; benches/wake.py) | wake baseline 0.0033 % FS, gain 0.051 %, CSA 12.0 mV from its settled level, worst | met |
| R8 | the ENC's lower band edge (10 Hz, chosen by the bench) cut a growing 1/f tail | the noise bench integrates from 1 Hz (the specification) and prints the figure from 0.1 Hz beside it (enc_0p1hz_fc, not a row) | 0.6041 / 0.5438 / 0.6430 fC from 1 Hz; 0.6088 / 0.5487 / 0.6472 fC from 0.1 Hz | met (stretch 0.72 met) |
| R9 | the standby figure netted out the detector leakage flowing back into vdda | the standby bench runs with the leakage at 50 nA and at zero, each supply by magnitude, takes the larger, and adds the routed sequencer's vddd current (release 0.3) | 2.28 uA at fast_hot (0.077 uA from the channel with zero leakage, 0.035 uA with 50 nA; 2.20 uA from the sequencer); limit 10 | met |

## The second review of the plan: cases 1 to 3 (doc/design_review.rst)

| id | fault | answered by | present figure | state |
|---|---|---|---|---|
| case 1 | a reset switch across C1 would empty C1, leaving the CSA far from its operating point at 10 us | the reset switch runs from the tap to `in`, so C1 keeps its charge (cells/csa_core.sch); the project's row wake_csa_settled (wake bench, every corner) | CSA output 12.0 mV worst from its settled level 10 us after enable (slow_cold), limit 100 | met |
| case 2 | a supply ramp with enable high releases the reset too early | bias's ready (vdda above its threshold, the reference settled) clears the sequencer's count; the project's rows wake_ramp10, wake_ramp100, wake_ramp1000 | baseline 10 us after the ramp's end 0.0007 / 0.22 / 0.072 % FS worst, limit 1 | met |
| case 3 | the standby row left out the sequencer's vddd current | the routed sequencer (`make flow`) as SPICE in the standby bench with the clock running and en low; a clock gate for the resting flops; [[rebuilt]] compares the committed netlist with a fresh build | 2.28 uA at fast_hot, 2.20 uA of it the sequencer's; limit 10; the project's budget line for the sequencer 2.5 uA (doc/logic.md) | met |

## Found in release 0.3

| id | finding | answered by | present figure | state |
|---|---|---|---|---|
| F1 | the CSA loop's phase margin falls with the detector capacitance: the compensation is sized for 280 pF | release 0.4: see G1 below (Miller compensation; the datasheet's detector range 0 to 400 pF) | 56.6 deg worst at 0 pF, rising with Cdet (schematic) | answered by G1 |
| F2 | active power above the tt row's 25 mW at fast_hot (3.6 V) | the project's stretch row power_corners (power bench at every corner), in the datasheet | 20.8 / 14.0 / 30.0 mW; the specification's row (tt) 20.8 mW, limit 25 | stretch missed at fast_hot; the row at tt met |
| F3 | offset_mismatch missed in a CI run after se_int's bias-line filter (three devices ahead of the others) moved every later device's mismatch draw: -7.16 / +7.20 % FS | matching sizes in se_int (sink mirror at 4 um length) and fd_int (pair 240u/1u, loads and second stage at 1 um, MFB resistors 2 um wide); doc/shaper.md, doc/failures.md (Output offset) | -4.38 / +5.74 % FS (3 sigma about the mean of 30 samples), limit 6; fd_int's margins fell to 53.1 deg DM, 65.6 deg CM worst | met, thin |


## Review of release 0.3: G1 to G7

Figures in this table name their command; the runs were made on the channel as `signoff sim`
gives it (csa_core extracted, the other blocks' schematics).

| id | fault | answered by | present figure | state |
|---|---|---|---|---|
| G1 | no detector, reset open, tt: an 86 MHz limit cycle of 0.47 V at the CSA output; margin -23.5 deg at 0 pF, under 45 deg below 150-200 pF | Miller compensation: C1 from x, the follower out of the loop, Cc 5.0 pF with Rc 100 Ohm from x; pbs filtered in csa_bias; Ra 1.5 kOhm for the follower's headroom (doc/csa_core.md, "Compensation for any detector"; doc/failures.md); rows stability_csa_0pf, stability_csa_sweep, stability_csa_reset (stab_csa bench, 0.001 to 400 pF, every point its own figure, a failed run or a missing crossing gives no figure) and csa_open_input (open_input bench: 0 pF, reset open, 2 us), every corner; csa_core.toml's stability_csa_0pf | release 0.4's CI run on a clean clone at commit 0864938 (`.ci/run`, the README's table), extracted csa_core, five corners: stability_csa_0pf 51.18 deg worst (fast_cold), stability_csa_reset 51.37 deg worst, stability_csa 87.54 deg worst at 280 pF, csa_open_input 0.237 mV worst (limit 1); ENC 0.552-0.678 fC; the drawn core alone (csa_core.toml, same run): SIGNOFF PASS, 0 pF 51.60 deg worst. Earlier figures: schematic 56.6 deg worst at 0 pF | met at five corners, SIGNOFF PASS |
| G3 | at tt and -20 C every transient of the noise bench stopped at the reset release ("timestep too small"; the named node, xch.xlsrst.ab or `in`, is only the first to fail ngspice's test) | cause: ls_up's vddd-absent chain of ten 0.3/10 PMOS hung on the latch node x; the kit's quasi-static model put each 10 um channel's charge on joints of 0.2 fF, which swung to -5 V at every edge of x, and the Newton iteration failed on that wave at some temperatures and step sequences (doc/failures.md, "Temperature between the corners"). Fix: the chain drives a static node d, and Mnd pulls xb low when vddd is absent (cells/ls_up.sch, doc/logic.md). Tests: the tempsweep bench (rows peaking_temp and enc_temp: the pulse and the noise at tt from -30 to 70 C at 3.0 and 3.6 V, twelve points; a point that stops has no figure and fails its rows); the enc_cdet bench (rows enc_cdet and enc_cdet_prototype: ENC from 0 to 400 pF at -20 C beside the prototype's measured line, the datasheet's curve; the sweep stops at a failed point; tools/tests/test_enc_cdet.py); the ls_up bench (row ls_up_default: the standby state with vddd absent) | release 0.4's CI run on a clean clone at commit 0864938 (`.ci/run`, the README's table): tempsweep, twelve points at tt from -30 to 70 C at 3.0 and 3.6 V, all run through: peaking 247.3-248.7 ns, ENC 0.558-0.670 fC; enc_cdet at -20 C from 0 to 400 pF runs through: ENC 0.708 fC worst, 0.950 of the prototype's line worst (enc_cdet_prototype, stretch); ls_up_default 6.3 mV worst at five corners. Earlier: `signoff sim signoff/oshin.toml noise --corner tt --at temp=-20` ran through, ENC 0.5538 fC | met; enc_cdet and enc_cdet_prototype off signoff/pending |
| G7 | the signed corners paired slow with cold and fast with hot, but rppd's resistance rises with temperature: at ff / 3.6 V / -30 C the peaking time was 198.1 ns (limit 200), at ss / 3.0 V / 70 C 298.6 ns; the shaper's R x C spread (1.507) was wider than the window (1.5) | slow_hot and fast_cold in both configurations (the locked limits' five corners), every row run at all five; each shaper resistor a series string of short rppd units whose end contacts are about 15.5 % of the unit, so their -950 ppm/K cancels the body's +170 ppm/K (R x C spread over the kit's corners 1.448-1.450, from 1.508-1.518; benches/shaper_rc.py and its tool test), then the three integrator capacitors 8.4 % smaller to centre the window (doc/shaper.md, "Peaking time over five corners"; three attempts in doc/failures.md) | release 0.4's CI run on a clean clone at commit 0864938 (`.ci/run`, the README's table): peaking 248.1 (tt), 294.6 (slow_cold), 205.3 (fast_hot), 295.5 (slow_hot), 205.3 (fast_cold) ns; tempsweep at tt 247.3-248.7 ns from -30 to 70 C. The shaper's runs on the schematic: /work/runs/shaper/p3_C, and after csa_core's trim C2T /work/runs/lead/pk1 (doc/shaper.md) | met at five corners, SIGNOFF PASS |

## Found in release 0.4

| id | finding | answered by | present figure | state |
|---|---|---|---|---|
| W1 | the datasheet's power-up swing, "about 0.8 V", predated slow_hot | doc/datasheet.py sets it from the wake bench's waveforms, five corners | 1.1 V (slow_hot), CI run at 6344630 | answered |
