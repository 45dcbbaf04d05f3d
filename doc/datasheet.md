# oshin-shaper datasheet (release 0.4)

oshin-shaper is a one-channel analog readout for avalanche photodiodes (APDs) on scintillators,
on IHP SG13G2 (sg13_hv devices for the 3.3 V analog part, the kit's 1.2 V standard cells for the
logic). A charge-sensitive amplifier (CSA) takes a 280 pF APD with 50 nA leakage (any detector from 0
to 400 pF holds its loop); pole-zero
cancellation by matched transistor resistors (R_T1 x C1 = R_T2 x C2) feeds a CR-RC^3 shaper of
250 ns peaking time; source followers drive a differential output of about 1 mV/fC (full scale
at 1 pC in the table below) into 10 pF || 20 kOhm each; a sequencer wakes the channel from power-down in
10 us.

Every figure below comes from one run: the CI run of this release on a clean clone
(`.ci/run`, which runs `signoff run signoff/oshin.toml`), named in the section "Source of the
figures". The tables and figures between the `datasheet:` markers and the curves are made
from that run by `python3 doc/datasheet.py` (a committed script); the README's results table
comes from the same run (`doc/results_table.py`).

## Block diagram

```
 APD          +------------------------- csa_core (drawn) ------------------------+
 0 to 400 pF  | PMOS input (20 units), folded cascode to x, PMOS follower to out;  |
 to vdda, ---in->| C1 = 8 pF from x (Miller); feedback R_T1 (MOS units) and reset;  |--pz--> se_int --> fd_int ==> sf_buf x2 --> outp, outn
 50 nA        | C2 (+ trim C2T) || R_T2 from out (pole-zero)                       |        (RC)      (RC^2)
              +--------------------------------------------------------------------+
   csa_bias (core's mirrors, reset inverter), bias (10 uA lines, vocm, ready), rt_bias (vg_rt, vrefb)

 en, clk (1.2 V) --> oshin_seq --> level shifters --> pwr_en, csa_rst, out_clamp (3.3 V side)
                     ^-- ready (vdda up, reference settled) <-- level shifter <-- bias
```

## Pins

| pin | kind | level | function |
|---|---|---|---|
| in | analog input | ~vdda - 0.65 V | detector input; positive charge into `in` gives a positive outp - outn |
| outp, outn | analog outputs | ~1.9 V common mode | differential output; each drives up to 10 pF in parallel with 20 kOhm to ground; common mode at rest 1.885 / 1.858 / 1.918 V (tt / slow_cold / fast_hot, the model bench's vcm) |
| en | logic input | vddd | enable: high runs the channel, low puts it into standby; asynchronous (synchronised inside) |
| clk | logic input | vddd | 10 MHz clock of the sequencer; keep it running in standby (it sees en rise) |
| vdda | supply | 3.0 to 3.6 V | analog supply; also the detector's AC return |
| vddd | supply | 1.08 to 1.32 V | logic supply: sequencer and level shifters' low side |
| vssa | ground | 0 V | common ground of both supplies |

Inside the IP (not pins): pwr_en, csa_rst and out_clamp from the sequencer through the level
shifters; ready from the bias through a level shifter to the sequencer.

## Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| vdda | 3.0 | 3.3 | 3.6 V | |
| vddd | 1.08 | 1.2 | 1.32 V | |
| temperature | -30 | 27 | 70 C | |
| detector capacitance | 0 | 280 | 400 pF | the CSA loop holds from no detector (wafer probe, an unpopulated channel, an open bond) to 400 pF; the noise and peaking rows are specified at 280 pF ("Detector capacitance") |
| detector leakage | 0 | 50 | 85 nA | 85 nA: 50 nA with 350 kHz of 100 fC events (mean 35 nA) |
| clock | | 10 | MHz | the wake-up times scale with its period |
| output load, each | | 10 pF with 20 kOhm | | in parallel, to ground |

The five corners of every table (specification, Definitions: Corners): tt (typical models,
3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V, -30 C), fast_hot (ff, 3.6 V, 1.32 V, 70 C),
slow_hot (ss, 3.0 V, 1.08 V, 70 C) and fast_cold (ff, 3.6 V, 1.32 V, -30 C). Between the corners
the tempsweep bench runs the pulse and the noise at tt from -30 to 70 C at 3.0 and 3.6 V (rows
peaking_temp and enc_temp). Mismatch: 30 fixed-seed samples at
tt.

## Application notes

**Detector return.** Return the APD's AC path (its bias filter capacitor) to vdda, the rail the
CSA's PMOS input device is referenced to (review of release 0.1, R4). Returned to ground, every
millivolt of vdda noise appears across the 280 pF as input charge. The detector's bias supply
provides its leakage and signal current; neither flows through vdda.

**Supply decoupling.** With the detector on vdda, 10 nV/rtHz of white noise on vdda adds the
psrr_enc figure below (a fraction of a percent of the ENC) and a 1 mV vdda step moves the output
by the psrr_step figure. Decouple vdda at the detector's return and at the channel with the
same low-inductance capacitor bank; keep vddd's switching current (the sequencer's clock) off
vdda.

**Power-up and wake.** vdda may rise with en already high (the ramp rows: 10 us to 1 ms ramps
with vddd present); with vddd absent the level shifters give the standby state (doc/logic.md;
a vddd ramp with vdda present is not simulated). The channel stays in standby while en is low. On en high, the
sequencer raises pwr_en after two clocks; the bias comes up and raises ready once vdda is above
its power-on threshold (about 2.7 V rising, 2.56 V falling) and the reference current has
settled; 40 clocks after that the CSA reset opens, 60 clocks after it the output clamps open,
and 10 us after en the baseline and the gain are within 1 % (the wake rows). A vdda drop below
the threshold drops ready and re-runs the sequence (rows wake_ramp10/100/1000). Events arriving
before the clamps open are lost. While the channel powers up, before the clamps have taken hold,
the differential output swings by up to about <!-- datasheet:wake_swing -->1.1 V (slow_hot)<!-- /datasheet:wake_swing --> for a microsecond or two (wake-up
curve below): a system ignores the outputs until out_clamp's release (6.6 to 6.8 us after en).

**Clock.** 10 MHz, 1.2 V, from the system; its jitter does not reach the analog path (the
sequencer only times the releases). In standby it keeps running: its current is part of the
standby figure.

**Rate.** The channel is DC-coupled from input to output (R_T2 passes the CSA's DC level): the
mean input current moves the output by the "output shift per mean input current" of the model
table (0.35 mV/nA at tt). At 350 kHz of 100 fC events the baseline seen in quiet gaps and the
pile-up mean are given under "Model and rate".

## Electrical characteristics

Rows of the specification and the project's rows, and further figures that the benches print,
from the run named below; "bench" is the sign-off bench that made each. Rows with one corner
are run at that corner only.

<!-- datasheet:characteristics -->
| figure | limit | bench | unit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|---|
| enc | <= 1 | noise | fC rms | 0.6233 | 0.5655 | 0.6601 | 0.6785 | 0.5517 |
| peaking | 200 to 300 | pulse | ns | 248.1 | 294.6 | 205.3 | 295.5 | 205.3 |
| undershoot | <= 1 | undershoot | % of peak | 0.01407 | 0.01168 | 0.0003264 | 0.007285 | 0.01584 |
| inl | <= 1 | inl | % of full scale | 0.02032 | 0.01749 | 0.05965 | 0.01661 | 0.01701 |
| wake_baseline | <= 1 | wake | % of full scale | 0.005195 | 0.007099 | 0.00183 | 0.007526 | 0.005473 |
| wake_gain | <= 1 | wake | % | 0.002209 | 0.006369 | 0.01613 | 0.0007525 | 0.0008148 |
| power | <= 25 | power | mW | 20.79 | - | - | - | - |
| standby | <= 10 | standby | uA | - | - | 2.292 | - | - |
| stability_csa | >= 45 | stab_csa | deg | 87.77 | 87.79 | 87.75 | 87.93 | 87.54 |
| stability_se | >= 45 | stab_se | deg | 67.91 | 65.08 | 70.49 | 70.38 | 64.52 |
| stability_dm | >= 45 | stab_fd | deg | 57.9 | 61.92 | 55.04 | 60.4 | 55.49 |
| stability_cm | >= 45 | stab_fd | deg | 65.3 | 65.27 | 66.29 | 70.54 | 60.04 |
| startup | <= 10 | startup | us | 0.4753 | 0.5346 | 0.4131 | 0.5828 | 0.3762 |
| model_peak | <= 3 | model | % | 0.2058 | 0.2121 | 0.2086 | 0.1639 | 0.1994 |
| seq_bench | <= 0 | seq_tb |  | 0 | - | - | - | - |
| seq_setup | >= 0 | seq_flow | ns | 48.25 | - | - | - | - |
| seq_hold | >= 0 | seq_flow | ns | 0.1326 | - | - | - | - |
| seq_drc | <= 0 | seq_flow |  | 0 | - | - | - | - |
| enc_stretch | <= 0.72 (stretch) | noise | fC rms | 0.6233 | 0.5655 | 0.6601 | 0.6785 | 0.5517 |
| rate_baseline | <= 0.5 (stretch) | rate | % of full scale | 0.004232 | 0.006405 | 0.0006611 | 0.004425 | 0.003846 |
| noise_split_sum | -1 to 1 | noise_split | % | - | - | -0.03 | - | - |
| ls_up_default | <= 100 | ls_up | mV | 3.592 | 3.733 | 6.308 | 4.384 | 3.021 |
| stability_csa_0pf | >= 45 | stab_csa | deg | 53.2 | 51.31 | 53.66 | 54.38 | 51.18 |
| stability_csa_sweep | >= 45 | stab_csa | deg | 53.2 | 51.31 | 53.66 | 54.38 | 51.18 |
| stability_csa_reset | >= 45 | stab_csa | deg | 53.41 | 51.6 | 53.69 | 54.6 | 51.37 |
| csa_open_input | <= 1 | open_input | mV | 0.1572 | 0.09964 | 0.2346 | 0.1025 | 0.2371 |
| stability_rep | >= 45 | stab_rep | deg | 60.65 | 62.28 | 58.4 | 63.98 | 56.17 |
| apd_shot_noise | 0.99 to 1.01 | apd_noise |  | 1 | 1 | 1 | 1 | 1 |
| wake_csa_settled | <= 100 | wake | mV | 8.631 | 11.88 | 5.827 | 12.54 | 5.406 |
| wake_ramp10 | <= 1 | ramp10 | % of full scale | 0.002202 | 0.00413 | 0.0006158 | 0.004053 | 0.00278 |
| wake_ramp100 | <= 1 | ramp100 | % of full scale | 0.1358 | 0.03008 | 0.2141 | 0.0007031 | 0.3385 |
| wake_ramp1000 | <= 1 | ramp1000 | % of full scale | 0.06981 | 0.03512 | 0.06562 | 0.001334 | 0.05042 |
| clamp_release | <= 5 | clamp | % of full scale | 1.131 | 1.392 | 0.9624 | 1.385 | 0.9396 |
| clamp_vrefb | <= 1 | clamp | % | 0.01426 | 0.01165 | 0.01604 | 0.01076 | 0.01867 |
| clamp_vg_rt | <= 1 | clamp | % | 0.06235 | 0.07183 | 0.05942 | 0.06998 | 0.06269 |
| psrr_enc | <= 0.1 | psrr | fC rms | 0.01395 | 0.01336 | 0.01435 | 0.01356 | 0.01417 |
| psrr_step | <= 1 | psrr | % of full scale | 0.04356 | 0.04549 | 0.04087 | 0.04631 | 0.04023 |
| power_corners | <= 25 (stretch) | power | mW | 20.79 | 14.04 | 30.15 | 18.37 | 22.98 |
| model_tpeak | <= 2.5 | model | ns | 1.01 | 0.9685 | 0.9739 | 1.019 | 0.9382 |
| model_shape | <= 1 | model | % of peak | 0.3841 | 0.3985 | 0.3455 | 0.3781 | 0.3795 |
| small-charge gain (10 fC) | (not a row) | noise | mV/fC | 1.068 | 0.9732 | 1.182 | 0.9719 | 1.188 |
| full scale A(1 pC) | (not a row) | inl | mV | 1071 | 972.7 | 1188 | 971.3 | 1193 |
| ENC from 0.1 Hz | (not a row) | noise | fC rms | 0.6275 | 0.5699 | 0.664 | 0.6844 | 0.5545 |
| CSA loop unity-gain frequency | (not a row) | stab_csa | MHz | 9.916 | 11.09 | 9.107 | 8.868 | 11.47 |
| ready after en (wake) | (not a row) | wake | us | 0.5399 | 0.5832 | 0.4476 | 0.6154 | 0.4359 |
| csa_rst release after en | (not a row) | wake | us | 4.651 | 4.751 | 4.551 | 4.751 | 4.551 |
| out_clamp release after en | (not a row) | wake | us | 6.651 | 6.751 | 6.551 | 6.751 | 6.551 |

| mismatch figure | samples | mean | sigma | min | max | row |
|---|---|---|---|---|---|---|
| offset_mismatch (% of full scale) | tt, 3sigma of 30 samples | | | | | -3.741, 4.792 |
| gain_mismatch (sigma/mean) | tt, sigma/mean of 30 samples | | | | | 0.002885 |
| undershoot (% of peak) | 30 at tt | 0.01402 | 0.009148 | 0 | 0.02988 | undershoot bench |
| output offset (% of FS) | 30 at tt | 0.5255 | 1.422 | -2.276 | 3.625 | undershoot bench |
| full scale A(1 pC) (mV) | 30 at tt | 1072 | 3.094 | 1066 | 1080 | undershoot bench |
<!-- /datasheet:characteristics -->

## Detector capacitance

ENC at -20 C against the detector capacitance (enc_cdet bench: tt, 3.3 V, 50 nA leakage; at each
capacitance the 10 fC gain and the .noise spectrum, integrated from 1 Hz as the ENC row) beside
the prototype's measured line at the same temperature, ENC = (2486 +- 72) e- + (6.5 +- 0.8)
e-/pF x Cdet ("Development of a charge-sensitive preamplifier for the readout of avalanche
photodiodes", chapter 8, section 8.3.3, equation 8.6; 1 fC = 6241.5 e-). -20 C is the
calorimeter's operating temperature and the prototype's line was measured there; the ratio is
this channel's ENC over that line. Beside it, the CSA loop's phase margin (stab_csa bench: the
row's double injection at each capacitance) at every corner, with the detector at 0 to 400 pF.
The CSA's loop factor C1/(C1 + Cin) grows as Cdet falls, and with it the loop's crossover;
since release 0.4 the CSA is compensated for the highest loop factor, with no detector (C1
returns from the dominant-pole node, so the follower is outside the loop; doc/csa_core.md,
"Compensation for any detector"), and the margin is least at 0 pF and rises with Cdet (rows
stability_csa_0pf and stability_csa_sweep; csa_open_input: no limit cycle with no detector and
the reset open). The channel is specified for any detector from 0 to 400 pF. The enc_cdet bench
stops, and prints no figure, at the first capacitance whose pulse or spectrum fails its checks.

<!-- datasheet:cdet -->
| Cdet (pF) | ENC -20 C (fC) | ENC -20 C (e-) | prototype (e-) | ratio | PM tt (deg) | PM slow_cold (deg) | PM fast_hot (deg) | PM slow_hot (deg) | PM fast_cold (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.378 | 2362 | 2486 | 0.95 | 53.2 | 51.3 | 53.7 | 54.4 | 51.2 |
| 25 | - | - | - | - | 74.8 | 74.7 | 74.7 | 75.7 | 73.4 |
| 50 | 0.389 | 2426 | 2811 | 0.863 | 80.4 | 80.4 | 80.3 | 81 | 79.5 |
| 100 | 0.412 | 2572 | 3136 | 0.82 | 84.5 | 84.5 | 84.4 | 84.8 | 83.9 |
| 150 | 0.446 | 2786 | 3461 | 0.805 | 86.1 | 86.1 | 86.1 | 86.3 | 85.7 |
| 200 | 0.489 | 3053 | 3786 | 0.807 | 87 | 87 | 87 | 87.2 | 86.7 |
| 250 | 0.538 | 3359 | 4111 | 0.817 | 87.5 | 87.5 | 87.5 | 87.7 | 87.3 |
| 280 | 0.57 | 3557 | 4306 | 0.826 | - | - | - | - | - |
| 300 | 0.592 | 3694 | 4436 | 0.833 | 87.9 | 87.9 | 87.9 | 88.1 | 87.7 |
| 350 | 0.649 | 4048 | 4761 | 0.85 | 88.2 | 88.2 | 88.2 | 88.3 | 88 |
| 400 | 0.708 | 4416 | 5086 | 0.868 | 88.4 | 88.4 | 88.4 | 88.5 | 88.2 |
<!-- /datasheet:cdet -->

![ENC at -20 C beside the prototype's line, and the CSA loop's phase margin, against detector capacitance](cdet.png)

## Curves

![Pulse shapes over charge and corners](pulses.png)

![Output noise density](noise.png)

![INL residuals](inl.png)

![Wake-up from standby](wake.png)

![csa_core layout](csa_core_layout.png)

## Model and rate

`model/oshin_channel.sv` is a real-number SystemVerilog model of the channel (doc/model.md: its
equations and parameters). At each corner the model bench fits its parameters from transistor
runs of the channel (pulses of 10 and 700 fC, the leakage at 50 and 85 nA, the .noise run) and
compares model and transistors on eight other charges from 2 fC to 1 pC; the rate bench runs
the fitted model with Poisson arrivals of 100 fC at 350 kHz (fixed seed) and gives the baseline
in quiet gaps (no event in the 2 us before) against the output without events, and beside it
the pile-up mean that arriving events see (design review DR8). The rate bench runs at tt,
slow_cold and fast_hot; its events: see the table.

<!-- datasheet:model -->
| figure | bench | unit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| peak amplitude, worst test charge | model | % | 0.2058 | 0.2121 | 0.2086 | 0.1639 | 0.1994 |
| peaking-time difference, worst | model | ns | 1.01 | 0.9685 | 0.9739 | 1.019 | 0.9382 |
| rms shape difference, worst | model | % of peak | 0.3841 | 0.3985 | 0.3455 | 0.3781 | 0.3795 |
| fitted C1 | model | pF | 8.16 | 9.02 | 7.336 | 9.029 | 7.298 |
| fitted R_T1 (incremental) | model | kOhm | 596.9 | 671.6 | 530.2 | 670 | 521.5 |
| fitted pole-zero error eps | model | % | 0.5194 | 0.6099 | -0.1088 | 0.4204 | 0.6398 |
| fitted shaper time constant | model | ns | 79.28 | 106.1 | 67.97 | 103.7 | 69 |
| output shift per mean input current | model | mV/nA | 0.3508 | 0.3801 | 0.3214 | 0.3806 | 0.3219 |
| rate: baseline shift in quiet gaps | rate | % of FS | 0.004232 | 0.006405 | 0.0006611 | 0.004425 | 0.003846 |
| rate: pile-up mean seen by events | rate | % of FS | 1.149 | 1.363 | 0.9587 | 1.366 | 0.957 |
| rate: mean output shift | rate | % of FS | 1.15 | 1.372 | 0.949 | 1.375 | 0.9474 |
| rate: events simulated | rate |  | 2e+04 | 2e+04 | 2e+04 | 2e+04 | 2e+04 |
<!-- /datasheet:model -->

![Model against transistors at 1 pC](model.png)

## Logic

The sequencer (`rtl/oshin_seq.sv`, with the clock gate `rtl/oshin_cg.sv`) is synthesised,
placed and routed by OpenROAD-flow-scripts on the kit's standard cells (`make flow`,
`flow/config.mk`; doc/logic.md). seq_flow and seq_tb have no process corner (their figures stand
in the tt column): the slacks come from the kit's slow and fast Liberty libraries, the DRC from
the kit's KLayout deck (main, extra and antenna rules; the chip-level density rules are left
out, doc/logic.md says why), and seq_tb runs the RTL and the routed gate netlist. The standby
figure is bound at fast_hot: the routed netlist as SPICE with the 10 MHz clock running and en
low, beside the channel's transistors.

<!-- datasheet:logic -->
| figure | bench | unit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| setup slack, slow library | seq_flow | ns | 48.25 | - | - | - | - |
| hold slack, fast library | seq_flow | ns | 0.1326 | - | - | - | - |
| DRC violations, routed block | seq_flow |  | 0 | - | - | - | - |
| sequencer bench failures (RTL and gates) | seq_tb |  | 0 | - | - | - | - |
| standby: sequencer's vddd current | standby | uA | - | - | 2.201 | - | - |
| standby: channel's own (larger run) | standby | uA | - | - | 0.0904 | - | - |
| standby: total (row) | standby | uA | - | - | 2.292 | - | - |
<!-- /datasheet:logic -->

## Source of the figures

<!-- datasheet:source -->
`signoff run signoff/oshin.toml` in `.ci/run` on a clean clone at commit 6344630, its report written 2026-12-24 15:47 UTC: SIGNOFF PASS (only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending).
<!-- /datasheet:source -->

The drawn core's own sign-off (`signoff run signoff/csa_core.toml`, the same CI run) and the
README's results table come from the same run. Made by `python3 doc/datasheet.py RUN` with RUN
that run's `build/signoff/oshin` folder.
