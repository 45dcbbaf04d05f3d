# Real-number model of the channel (release 0.3)

`model/oshin_channel.sv` is a SystemVerilog real-number model of the whole channel, from the
current into `in` to `outp` and `outn`, with the control lines that the sequencer drives. Its
parameters are fitted at each corner from transistor runs of the channel (csa_core extracted,
the other cells from their schematics) by the command benches `model` and `rate`
(`benches/model_fit.py`, shared by both). It runs in Verilator (the benches) and in Icarus, and
both give the same waveform to the last bit (`make model`; the test
`test_verilator_equals_icarus_with_noise`, noise on).

## Ports

| port | direction | meaning |
|---|---|---|
| `i_in` | input real | current into `in` (A), detector leakage included; a charge Q within one step is `i_in = Q/DT` |
| `pwr_en`, `csa_rst`, `out_clamp` | input logic | the sequencer's lines (rtl/oshin_seq.sv), high active |
| `ready` | output logic | to the sequencer: the bias is up |
| `outp`, `outn` | output real | each output (V), as loaded by 10 pF and 20 kOhm |

Module parameter `DT_NS` (1 ns): the model's fixed step. Plusargs: `+oshin_params=FILE` (the
parameter file, required), `+oshin_noise=0|1` (default 1).

## Equations

Each block of the channel is one short block of the model (`step_chain` and the output stage
in `model/oshin_channel.sv`). x is the CSA output against its level at the leakage i_leak0.

| block | equation |
|---|---|
| CSA | C1 dx/dt = -(i_in - i_leak0) - x / R_T1, tau_f = R_T1 C1: a charge Q steps x by -Q/C1, which decays with tau_f; a mean current I moves the CSA's level by -R_T1 I |
| pole-zero network | p = (1 + eps)(x - z) + (tau_d/tau_f) z, tau_d dz/dt = x - z; that is p = (tau_d/tau_f)(1 + s tau_pz)/(1 + s tau_d) x with tau_pz = (1 + eps) tau_f (the architecture's eps = tau_pz/tau_f - 1) |
| se_int | tau_1 dy1/dt = -p + vd0/gain - y1 (inverting; the output's offset enters here, so it goes and comes back through the integrators with the clamp) |
| fd_int | tau_2 dy2/dt = y1 - y2, tau_3 dy3/dt = y2 - y3 (two real poles) |
| amplifiers | tau_a dya/dt = y3 - ya: the amplifiers' and followers' bandwidth as one real pole |
| output stage | vd = gain ya + k2 (gain ya - vd0)^2; outp, outn = vcm +- vd/2, each held within [out_min, out_max] |
| control | pwr_en low: standby, outputs 0 V (the loads' ground), ready low, the chain at rest; ready rises t_ready after pwr_en (the bias start-up); until then the reset and clamp hold; csa_rst high: the reset carries the input current, x = R_T1 i_leak0 (its zero-current level), a charge is lost; out_clamp high: the integrators shorted, y1 = y2 = y3 = ya = 0 and vd = 0 |
| noise | white current at the input: a normal charge of sigma_q rms each step, from a xorshift64* generator and Box-Muller written in the model (seed `noise_seed`), so both simulators draw the same stream; sigma_q = enc x max(h) / sqrt(sum h^2), h the model's own impulse response per charge on its grid, so that rms output / (peak per charge) = enc |

DC: the output moves with a mean input current I by gain x tau_d x I / C1, which the fit makes
equal to the transistors' shift (`dc_shift_mv_na`); a charge Q gives a pulse whose area is the
same gain x tau_d x Q / C1, of which a tail with tau_f carries -eps of it.

Steps: the CSA is solved exactly for a current held over the 1 ns step; each later section for
an input that moves linearly over the step (first-order hold): with a held input the pole-zero
network alone was off by DT/(2 tau_d), 0.7 % in eps (doc/failures.md, Model).

The model starts at the operating point of the inputs of its first step (settled, as a SPICE
operating point is): enabled means the bias is up; the CSA reset closed or open as csa_rst
says.

## The parameter file

Plain text, one `name value` a line, SI units (F, Ohm, A, s, V), lines starting with `#` are
comments. All 18 names must be there, once each; an unknown name, an unparsed line or a value
out of range stops the model with `$fatal` (test `test_sv_model_refuses_a_missing_parameter`).

| name | meaning | how it is set |
|---|---|---|
| c1 | CSA feedback capacitance C1 (F) | the CSA step at 700 fC |
| r_t1 | R_T1's incremental resistance (Ohm) | CSA level at 50 and 85 nA |
| i_leak0 | leakage at the operating point (A) | 50 nA, the detector's |
| eps | pole-zero error tau_pz/tau_f - 1 | fit |
| tau_d, tau_1, tau_2, tau_3 | differentiator C2 R_s, se_int, fd_int's two poles (s); tau_3 = tau_2 | fit |
| tau_a | amplifiers' and followers' bandwidth (s) | fit |
| gain | DC gain from the CSA output to vd (V/V) | from the DC shift: gain = k_dc C1 / tau_d |
| k2 | output stage's second-order term (1/V) | fit |
| vd0, vcm | differential output and common mode at rest, 50 nA (V) | leak run |
| out_min, out_max | each output's limits (V) | the rails 0 and vdd (not reached by the transistor runs) |
| t_ready | pwr_en to ready (s) | the start-up run (below) |
| enc | ENC (C rms) | the fit deck's .noise run, as the noise bench (below) |
| noise_seed | the noise generator's seed | 1 |

`model/params/tt.txt`, `slow_cold.txt`, `fast_hot.txt` are copies of the files that the
model bench wrote at each corner (generated; each file names its command).

## How the parameters are fitted (benches/model_fit.py)

One ngspice run a corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in the bench's run
folder: the channel of `benches/fixture_active.spice` (the operating point with the CSA reset
closed, the reset opened at 0.2 us as the sequencer does it, the 280 pF / 50 nA detector on
vdda, 10 pF || 20 kOhm on each output).

1. Pulses: a 1 ns current pulse at 2 us, run to 5 us (at most 2 ns a step): the fitting
   charges 10 and 700 fC (and in the `model` bench the test charges).
2. Leak run: no charge; 35 nA more into `in` from 40 us (the mean signal current of
   350 kHz x 100 fC), to 80 us. The CSA output and outp - outn averaged over 38-40 us and
   78-80 us (each 8 tau_f after its change): r_t1 = -(CSA level at 85 nA - at 50 nA)/35 nA and
   k_dc = (vd at 85 nA - vd at 50 nA)/35 nA. This is the model's response to the mean input
   current: from transistor runs at two leakages.
3. C1: the CSA's drop 100-300 ns after the 700 fC charge, against its trend before the charge
   (it still relaxes from the reset's release), extrapolated back to the charge with tau_f.
4. gain = k_dc C1 / tau_d, so the model's DC shift is the transistors'.
5. tau_d, tau_1, tau_2 = tau_3, tau_a, eps, k2: least squares (Levenberg-Marquardt, numeric
   Jacobian) of the model's own step equations (a Python copy, the same steps, equal to the SV
   model within 1e-12 V, test `test_sv_model_equals_the_equations`) against both fitting pulses,
   each from its value at the charge, over 1.8-5 us, in units of its peak.

The transient runs carry no noise (the detector's shot noise is a .noise source), and the
model runs with its noise off in every comparison. The output alone does not tell tau_d,
tau_1 and tau_2 apart (the pulse is symmetric in them): the fit finds them equal within
0.01 %, the architecture's four equal time constants.

The noise is sized from the same deck: its .noise run after the leak run (the reset open, as
in the noise bench) integrated by tools/enc.py from 1 Hz to 1 GHz over the 10 fC fitting pulse's
gain, the noise bench's ENC made the same way. Start-up is fitted from the bench's own
start-up run (deck ready.sp, release 0.4; before it, t_ready was copied from the wake bench's
figures): the channel held in standby, pwr_en rising at 0.1 us, t_ready the time from pwr_en's
crossing of vddd/2 to ready's last rise through it (ls_up, the bias start-up and its power-on
condition, ls_down). At tt it gives 0.389 us, slow_hot 0.465 us (`signoff sim
signoff/oshin.toml model --corner slow_hot,tt -j 2`), against the 0.39 us copied before. Woken by the sequencer (`make model`, model/tb_wake.sv with rtl/oshin_seq.sv) the
tt model's ready rises at 0.54 us and the releases fall at 4.65 and 6.65 us, the wake bench's
times.

## Parameters per corner (model bench runs)

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| C1 (pF) | 8.018 | 8.824 | 7.205 |
| R_T1 (kOhm) | 602.2 | 677.3 | 535.0 |
| tau_f = R_T1 C1 (us) | 4.828 | 5.976 | 3.855 |
| eps (%) | -0.028 | -0.048 | -0.054 |
| tau_d / tau_1 / tau_2 = tau_3 (ns) | 76.35 / 76.35 / 76.34 | 91.78 / 91.78 / 91.78 | 61.98 / 61.98 / 61.98 |
| tau_a (ns) | 16.43 | 18.77 | 15.52 |
| gain | 36.804 | 36.692 | 36.987 |
| k2 (1/V) | 0.00299 | 0.00345 | 0.00271 |
| output shift per mean current (mV/nA) | 0.3504 | 0.3817 | 0.3182 |
| vd0 (mV) / vcm (V) | 1.16 / 1.927 | 8.42 / 1.889 | -5.24 / 1.971 |
| out_min / out_max (V) | 0 / 3.3 | 0 / 3 | 0 / 3.6 |
| t_ready (us) | 0.39 | 0.43 | 0.30 |
| enc (fC) | 0.7216 | 0.6588 | 0.7503 |
| fit residual, rms (% of peak) | 0.083 | 0.081 | 0.119 |

From the model bench's runs (`signoff sim signoff/oshin.toml model --corner C --out
build/signoff/mf_C`) on release 0.3's circuit before se_int's bias-line filter and the matching
sizes of se_int and fd_int: the fit's figures that the bench prints. The committed
model/params/C.txt are copies of the parameter files of release 0.3's CI run (the model bench
at each corner), and the datasheet's model table (doc/datasheet.md) gives that run's figures.

## Figures

`model`: the model against the transistors on the test charges 2, 5, 20, 50, 100, 200, 500
and 1000 fC (none a fitting charge), each with the transistor bench's stimulus (reset released
at 0.2 us, charge at 2 us); A = maximum after the charge's start - baseline (the mean of the last
100 ns before it). peak_err_pct is the largest |A_model/A_transistor - 1| (row model_peak, at
most 3 %); tpeak_diff_ns the largest peaking-time difference (project row model_tpeak, at most
2.5 ns, 1 % of 250 ns); shape_rms_pct the largest rms difference of the two pulses from the
charge's start to where the transistor pulse falls below 1 % of its peak, in % of its peak
(project row model_shape, at most 1 %). Command: `signoff sim signoff/oshin.toml model
--corner C --out build/signoff/mf_C`.

| figure (row, limit) | tt | slow_cold | fast_hot |
|---|---|---|---|
| peak_err_pct (model_peak, <= 3 %) | 0.210 | 0.185 | 0.277 |
| tpeak_diff_ns (model_tpeak, <= 2.5 ns) | 0.204 | 0.249 | 0.306 |
| shape_rms_pct (model_shape, <= 1 % of peak) | 0.150 | 0.138 | 0.236 |
| worst charge: peak / tpeak / shape | 1 pC / 2-5 fC / 1 pC | 1 pC / 2 fC / 1 pC | 1 pC / 2 fC / 5 fC |
| transistor peaking time at 100 fC (ns) | 247.16 | 295.96 | 203.21 |

Each run writes model_compare.md into its folder (every charge: both amplitudes, both peaking
times, the shape difference). A run takes 2.2-2.5 minutes a corner on this machine (10 pulse
transients and the leak run; the fit and the model runs take about 15 s of it).

The error grows with the charge (tt: +0.05 % at 2 fC, +0.21 % at 1 pC): the transistors' A/Q
rises by 0.15 % from 10 fC to 1 pC, and the fitted k2 (set by the shape as much as by the two
amplitudes) gives the model twice that. The peaking time of the model is one value for every
charge; the transistors' moves by 0.07 (tt) to 0.49 ns (fast_hot) over the range.

`rate`: on the model (noise on), Poisson arrivals of 100 fC at 350 kHz mean from a fixed seed
(7), 20 000 events counted after 100 us (20 tau_f), the detector's 50 nA beneath them. A second
copy of the model with the same parameter file and the same noise seed runs without events: the
output with no events. baseline_shift_pct is the magnitude of the mean of the difference over the
quiet gaps (no event in the preceding 2 us), in % of the model's full scale (A at 1 pC; the
sign is printed beside it, positive at every corner); pileup_pct the
mean of the difference at the step before each arrival (the level that arriving events see,
design review DR8); mean_shift_pct its time average. Command: `signoff sim
signoff/oshin.toml rate --corner C --out build/signoff/rf_C`.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| baseline_shift_pct (row rate_baseline, stretch, <= 0.5 % FS) | 0.00024 | 0.00053 | 0.00034 |
| its standard error (% FS) | 1.6e-06 | 3.6e-06 | 2.3e-06 |
| pileup_pct (% FS) | 1.204 | 1.438 | 0.991 |
| its standard error (% FS) | 0.025 | 0.027 | 0.022 |
| mean_shift_pct, the time average (% FS) | 1.204 | 1.447 | 0.981 |
| quiet_fraction (share of time in quiet gaps) | 0.495 | 0.495 | 0.495 |
| full scale on the model, A(1 pC) (mV) | 1022.8 | 927.2 | 1140.1 |
| output shift per mean current, transistors (mV/nA) | 0.3504 | 0.3817 | 0.3182 |

A run takes about 1.6 minutes a corner (two pulse transients and the leak run; the two model
copies run 57 ms of signal in Verilator in about 25 s).

Length: the bench fails if the standard error of the quiet-gap mean (20 batch means of 1000
events) is above 0.01 % FS, a fiftieth of the row's 0.5 %. 20 000 events (57 ms of signal) leave
it some thousand times below that; the noise is the same in both copies and cancels, so what is
left is the Poisson history of the slow tails. The pile-up's standard error is larger (each
arrival sees the last pulses' random overlap).

Why the quiet gaps stay near the baseline: the mean output under rate is the rate times the
pulse area (1.0 to 1.4 % FS), and a pulse's area equals the DC shift per mean current. After
2 us a pulse has left only its tau_f tail, -eps of its area; with the fitted eps (-0.03 to
-0.05 %) and e^(-2 us/tau_f) of the tail still to come, 0.0002 to 0.0005 % FS. That the
transistors' DC shift per nA and their pulse's area agree within 0.05 % is what the fitted eps
says: gain is set from the DC shift, and the pulse's amplitude then fixes 1 + eps (the matched
R_T units on one tap are meant to give that). A pole-zero error of the 14 % that the
architecture allows would leave about 0.11 % FS in the quiet gaps at tt.

## What the model leaves out

- R_T1's nonlinearity: the CSA is linear with R_T1's incremental resistance between 50 and
  85 nA; the decay of a large step (slower at 125 mV, doc/csa_core.md) is not modelled.
- The CSA's own closed-loop response (a 9 % overshoot of its output in the first tens of ns)
  and the amplifiers' individual poles and slewing: one real pole tau_a stands for them.
- Output limits: the rails. The transistor runs stop at 1 pC, within the outputs' swing; the
  CSA's and the output followers' limits (overload above a few pC) are not fitted.
- Mismatch: the model is one corner's typical channel; the offset's spread
  (offset_mismatch) and gain spread (gain_mismatch) are not in it.
- Supply: vdda and vddd are not ports; supply rejection (the psrr bench) is not modelled.
- Noise: white current at the input sized to the ENC; the spectrum of the real noise (series
  white and 1/f) is not kept, only its total at the output.
- Power-up: the bias start-up is a delay; the CSA input's recharge through the reset, the
  reset's charge injection, the clamp's release excursion (clamp bench) and vdda ramps are not
  modelled. Standby current is not a model figure.
