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
figures". The tables between the `datasheet:` markers and the curves are made from that run by
`python3 doc/datasheet.py` (a committed script); the README's results table comes from the
same run (`doc/results_table.py`).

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
the differential output swings by up to about 0.8 V for a microsecond or two (wake-up curve
below): a system ignores the outputs until out_clamp's release (6.6 to 6.8 us after en).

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
| figure | limit | bench | unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| enc | <= 1 | noise | fC rms | 0.6041 | 0.5438 | 0.643 |
| peaking | 200 to 300 | pulse | ns | 245.6 | 294 | 202 |
| undershoot | <= 1 | undershoot | % of peak | 0 | 0 | 0.002107 |
| inl | <= 1 | inl | % of full scale | 0.02398 | 0.02857 | 0.01476 |
| wake_baseline | <= 1 | wake | % of full scale | 0.003266 | 0.003221 | 0.002092 |
| wake_gain | <= 1 | wake | % | 0.0302 | 0.02605 | 0.05068 |
| power | <= 25 | power | mW | 20.78 | - | - |
| standby | <= 10 | standby | uA | - | - | 2.278 |
| stability_csa | >= 45 | stab_csa | deg | 59.56 | 56.46 | 62.83 |
| stability_se | >= 45 | stab_se | deg | 66.28 | 63.49 | 68.88 |
| stability_dm | >= 45 | stab_fd | deg | 56.06 | 60.24 | 53.07 |
| stability_cm | >= 45 | stab_fd | deg | 65.65 | 65.58 | 66.77 |
| startup | <= 10 | startup | us | 0.4753 | 0.5346 | 0.4131 |
| model_peak | <= 3 | model | % | 0.2134 | 0.2092 | 0.2659 |
| seq_bench | <= 0 | seq_tb |  | 0 | - | - |
| seq_setup | >= 0 | seq_flow | ns | 48.25 | - | - |
| seq_hold | >= 0 | seq_flow | ns | 0.1326 | - | - |
| seq_drc | <= 0 | seq_flow |  | 0 | - | - |
| enc_stretch | <= 0.72 (stretch) | noise | fC rms | 0.6041 | 0.5438 | 0.643 |
| rate_baseline | <= 0.5 (stretch) | rate | % of full scale | 0.001364 | 0.002145 | 0.001052 |
| stability_rep | >= 45 | stab_rep | deg | 64.79 | 66.2 | 62.8 |
| apd_shot_noise | 0.99 to 1.01 | apd_noise |  | 1 | 1 | 1 |
| wake_csa_settled | <= 100 | wake | mV | 8.765 | 12 | 5.896 |
| wake_ramp10 | <= 1 | ramp10 | % of full scale | 0.0006809 | 0.000712 | 0.0005452 |
| wake_ramp100 | <= 1 | ramp100 | % of full scale | 0.1386 | 0.02874 | 0.2183 |
| wake_ramp1000 | <= 1 | ramp1000 | % of full scale | 0.07151 | 0.0353 | 0.06673 |
| clamp_release | <= 5 | clamp | % of full scale | 1.149 | 1.443 | 0.9491 |
| clamp_vrefb | <= 1 | clamp | % | 0.007694 | 0.006138 | 0.008842 |
| clamp_vg_rt | <= 1 | clamp | % | 0.06359 | 0.0703 | 0.06407 |
| psrr_enc | <= 0.1 | psrr | fC rms | 0.008676 | 0.00834 | 0.008854 |
| psrr_step | <= 1 | psrr | % of full scale | 0.02623 | 0.0277 | 0.02432 |
| power_corners | <= 25 (stretch) | power | mW | 20.78 | 14.03 | 30 |
| model_tpeak | <= 2.5 | model | ns | 0.09895 | 0.1671 | 0.3027 |
| model_shape | <= 1 | model | % of peak | 0.166 | 0.1617 | 0.2402 |
| small-charge gain (10 fC) | (not a row) | noise | mV/fC | 1.029 | 0.9393 | 1.145 |
| full scale A(1 pC) | (not a row) | inl | mV | 1028 | 932.8 | 1145 |
| ENC from 0.1 Hz | (not a row) | noise | fC rms | 0.6088 | 0.5487 | 0.6472 |
| CSA loop unity-gain frequency | (not a row) | stab_csa | MHz | 33.04 | 36.66 | 29.94 |
| ready after en (wake) | (not a row) | wake | us | 0.5399 | 0.5832 | 0.4476 |
| csa_rst release after en | (not a row) | wake | us | 4.651 | 4.751 | 4.551 |
| out_clamp release after en | (not a row) | wake | us | 6.651 | 6.751 | 6.551 |

| mismatch figure | samples | mean | sigma | min | max | row |
|---|---|---|---|---|---|---|
| offset_mismatch (% of full scale) | tt, 3sigma of 30 samples | | | | | -4.379, 5.738 |
| gain_mismatch (sigma/mean) | tt, sigma/mean of 30 samples | | | | | 0.002077 |
| undershoot (% of peak) | 30 at tt | 0.003164 | 0.008435 | 0 | 0.03656 | undershoot bench |
| output offset (% of FS) | 30 at tt | 0.6793 | 1.686 | -2.544 | 3.823 | undershoot bench |
| full scale A(1 pC) (mV) | 30 at tt | 1027 | 2.132 | 1020 | 1030 | undershoot bench |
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
| Cdet (pF) | ENC tt (fC) | ENC slow_cold (fC) | ENC fast_hot (fC) | PM tt (deg) | PM slow_cold (deg) | PM fast_hot (deg) |
|---|---|---|---|---|---|---|
| 0 | (0.317) | (0.477) | (0.292) | -23.5 | -25.4 | -21.3 |
| 25 | - | - | - | 2.78 | -0.024 | 5.91 |
| 50 | (0.396) | (0.375) | (0.4) | 16.9 | 13.7 | 20.5 |
| 100 | (0.424) | (0.397) | (0.433) | 33.8 | 30.3 | 37.8 |
| 150 | (0.463) | (0.429) | 0.48 | 44.4 | 40.8 | 48.3 |
| 200 | 0.512 | 0.468 | 0.537 | 51.6 | 48.2 | 55.4 |
| 250 | 0.568 | 0.514 | 0.602 | 57 | 53.8 | 60.4 |
| 300 | 0.629 | 0.564 | 0.672 | 61.1 | 58 | 64.2 |
| 350 | 0.694 | 0.618 | 0.745 | 64.2 | 61.4 | 67.1 |
| 400 | 0.761 | 0.674 | 0.822 | 66.8 | 64.2 | 69.4 |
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
| figure | bench | unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| peak amplitude, worst test charge | model | % | 0.2134 | 0.2092 | 0.2659 |
| peaking-time difference, worst | model | ns | 0.09895 | 0.1671 | 0.3027 |
| rms shape difference, worst | model | % of peak | 0.166 | 0.1617 | 0.2402 |
| fitted C1 | model | pF | 8.018 | 8.824 | 7.205 |
| fitted R_T1 (incremental) | model | kOhm | 602.2 | 677.3 | 535 |
| fitted pole-zero error eps | model | % | -0.161 | -0.1952 | -0.1689 |
| fitted shaper time constant | model | ns | 75.9 | 91.17 | 61.65 |
| output shift per mean input current | model | mV/nA | 0.3513 | 0.3826 | 0.3191 |
| rate: baseline shift in quiet gaps | rate | % of FS | 0.001364 | 0.002145 | 0.001052 |
| rate: pile-up mean seen by events | rate | % of FS | 1.199 | 1.431 | 0.9867 |
| rate: mean output shift | rate | % of FS | 1.199 | 1.439 | 0.9769 |
| rate: events simulated | rate |  | 2e+04 | 2e+04 | 2e+04 |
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
| figure | bench | unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| setup slack, slow library | seq_flow | ns | 48.25 | - | - |
| hold slack, fast library | seq_flow | ns | 0.1326 | - | - |
| DRC violations, routed block | seq_flow |  | 0 | - | - |
| sequencer bench failures (RTL and gates) | seq_tb |  | 0 | - | - |
| standby: sequencer's vddd current | standby | uA | - | - | 2.201 |
| standby: channel's own (larger run) | standby | uA | - | - | 0.07618 |
| standby: total (row) | standby | uA | - | - | 2.278 |
<!-- /datasheet:logic -->

## Source of the figures

<!-- datasheet:source -->
`signoff run signoff/oshin.toml` in `.ci/run` on a clean clone at commit 904ba86, its report written 2026-12-23 06:59 UTC: SIGNOFF PASS (only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending).
<!-- /datasheet:source -->

The drawn core's own sign-off (`signoff run signoff/csa_core.toml`, the same CI run) and the
README's results table come from the same run. Made by `python3 doc/datasheet.py RUN` with RUN
that run's `build/signoff/oshin` folder.
