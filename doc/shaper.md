# Shaper: se_int, fd_int, sf_buf, rt_bias's vrefb (release 0.2)

CR-RC^3 with four near-equal time constants after the CSA's pole-zero network. The RC values sit
about 6 % below tau0 = 82 ns so that the amplifier delays bring the peaking time to 247 ns at tt.
Figures below come from the stab benches (`signoff sim signoff/oshin.toml stab_se|stab_fd --corner C`)
and from a scratch chain deck (ideal CSA stand-in: a voltage step behind C2 = 24 pF, R_T2 =
533 kOhm to a tap at the CSA input potential; vrefb an ideal source at se's DC level; both sf_buf
into 10 pF || 20 kOhm). The channel benches (pulse, undershoot, inl, noise) are the lead's and
were not run here.

## Time constants and gains

| stage | element | value | time constant |
|---|---|---|---|
| se_int differentiator | C2 (csa_core, 24 pF) x R_s (7 rppd units 1 x 1.445 um, 3.09 kOhm) | | tau_d = 74 ns |
| se_int integrator | R_i1 (38 rppd units 1 x 1.505 um, 17.35 kOhm) \|\| C_i1 (MIM 50.99 um, 3.91 pF) | gain R_i1/R_s = 5.6 | tau_1 = 67.8 ns |
| fd_int MFB low-pass | R1 4.13 k (18 units 2 x 1.505 um), R2 9.93 k (22 units 1 x 1.485 um), R3 28.9 k (126 units 2 x 1.505 um), C2 1.27 pF, C1 6.48 pF across the sides (13.0 pF a side for DM) | gain R3/R1 = 126/18 = 7 | two real poles, tau_2 = tau_3 = 68.7 ns (C2 (R2 + R3 + R2 R3/R1) = 2 tau, 2 C1 C2 R2 R3 = tau^2) |
| sf_buf | PMOS follower | 0.983 | pole 84 MHz |

Values at tt (release 0.4; R from benches/shaper_rc.py's units, run /work/runs/shaper/rc_units, and
C from the same tool's cap_cmim at tt, runs /work/runs/shaper/cap_51.24, cap_29.01, cap_65.67).
The resistors are strings of short units and the three integrator capacitors are 8.4 % smaller
in area than in release 0.3: section "Peaking time over five corners" below. tau_d is left at
74 ns (C2 belongs to csa_core), so the four time constants are no longer equal.

Release 0.2's figures (four equal time constants near 77 ns):
DC gain product 5.5 x 7 x 0.983 = 37.8; with the CR-RC^3 factor 0.224 and 125 mV per pC the
differential peak is 1.008 V for 1 pC at tt (full scale kept at 1.0 V).

Release 0.2, measured on a scratch chain (cell netlists from `make netlists`):

| corner | vocm | tpeak (100 fC) | peak 1 pC | peak 100 fC | undershoot 1 pC | outp_i max / outn_i min at 1 pC |
|---|---|---|---|---|---|---|
| tt | 1.20 V | 247.7 ns | 1.008 V | 100.7 mV | 0.0002 % | 1.72 / 0.69 V |
| slow_cold | 1.09 V | 286.3 ns | 0.941 V | 94.1 mV | 0.00001 % | 1.52 / 0.57 V |
| fast_hot | 1.31 V | 211.0 ns (1 pC) | 1.084 V | not run | 0.002 % | 1.93 / 0.83 V |

The gain spread over corners comes largely from the stand-in: its C2 is ideal, so tau_d follows
rppd alone while the other three follow rppd x MIM. With the real C2 (MIM) all four move together.

## Peaking time over five corners (release 0.4)

The peaking-time row (specification: 250 ns within 20 %, 200 to 300 ns) holds at all five
corners of the locked limits: tt, slow_cold (ss, 3.0 V, -30 C), fast_hot (ff, 3.6 V, 70 C),
slow_hot (ss, 3.0 V, 70 C) and fast_cold (ff, 3.6 V, -30 C). The window is a ratio of 1.5
between its ends, so what counts is the spread of the shaper's R x C over the corners, then
where its middle sits.

### Where the spread comes from

Every shaping time constant is an rppd resistor times a MIM capacitor (tau_d takes csa_core's
C2, also a MIM). The kit's models (resistors_mod.lib, cornerRES.lib, cornerCAP.lib):

- rppd = a body, rsh x L / W with rsh 234 / 260 / 286 Ohm/sq at bcs / typ / wcs (+-10 %),
  tc1 +170 ppm/K, tc2 +0.4 ppm/K^2; and two end contacts, about 35 Ohm um / W each, tc1rc
  -950 ppm/K, with no process corner (rzspec is the same in every section). The contacts' share
  of a unit of length L is 2 rc / (2 rc + rsh L): it depends on L alone, not on W.
- cap_cmim: +-10 % (bcs / wcs), no temperature coefficient.

From process alone a resistor whose contacts are negligible spreads R x C by
(1.1 x 1.1) / (0.9 x 0.9) = 1.494. The slow process corner meets the hot end (slow_hot) and
the fast one the cold end (fast_cold), so a positive temperature coefficient adds to it: the
release 0.3 resistors were single bars (R3 2 x 223.49 um, contacts 0.1 %, +164 to +165 ppm/K;
R_s 1 x 11.74 um, contacts 2.3 %, +137 to +142 ppm/K) and spread R x C by 1.508 (R_s) to 1.518 (R3),
wider than the window (benches/shaper_rc.py, run /work/runs/shaper/rc1). The pulse bench
gave 317.25 ns at slow_hot and 211.81 ns at fast_cold, a ratio of 1.498, with release 0.3's
resistors and capacitors and this release's csa_core (runs /work/runs/shaper/p0_slow_hot and
p0_fast_cold).

### What the resistor geometry does

A series string of short units, each its own device, raises the contacts' share. At about
170 / (170 + 950) = 15.2 % the contacts' -950 ppm/K cancels the body's +170 ppm/K; and as the
contacts do not move with the res corner, the process spread of R shrinks as well, to
+-10 % x (1 - share). Units of width 1 um, R x C against tt at the five corners and the
temperature coefficient between -30 and 70 C at each res corner (benches/shaper_rc.py, run
/work/runs/shaper/rc_scan; the share depends on L only, so 2 um units behave alike):

| unit L (um) | contacts at tt | TC wcs / bcs (ppm/K) | R x C spread, max / min |
|---|---|---|---|
| 0.5 (the kit's shortest: Rppd.e, SalBlock 0.5 um) | 35.3 % | -202 / -252 | 1.4222 |
| 0.8 | 25.4 % | -98 / -140 | 1.4349 |
| 1.0 | 21.4 % | -57 / -94 | 1.4401 |
| 1.2 | 18.5 % | -26 / -60 | 1.4439 |
| 1.5 | 15.4 % | +6 / -23 | 1.4495 |
| 2.0 | 12.0 % | +42 / +18 | 1.4621 |
| 3.0 | 8.3 % | +80 / +62 | 1.4791 |
| 5.0 | 5.2 % | +112 / +101 | 1.4939 |

The units chosen (run /work/runs/shaper/rc_units): R_s 7 x (1 x 1.445 um), contacts 15.9 %;
R_i1 38 x (1 x 1.505 um), 15.3 %; fd_int's R2n/p 22 x (1 x 1.485 um), 15.5 %; R1n/p 18 and
R3n/p 126 of one unit 2 x 1.505 um, 15.3 %, so that the gain R3/R1 is 7 by count. Each
resistor keeps its release 0.3 value within 0.1 % (R_s 3088 Ohm, R_i1 17.35 k, R1 4.131 k, R2
9.933 k, R3 28.92 k at tt). TC of the units: +1 to +8 ppm/K at wcs, -21 to -29 ppm/K at bcs;
R x C spread 1.4481 to 1.4498.

### Where the middle sits

With the spread fixed, the capacitors set the middle. The three integrator capacitors (C_i1,
fd_int's C2n/p and C1; not csa_core's C2, so tau_d stays 74 ns) were scaled in area by
x = (500 - tpeak(slow_hot) - tpeak(fast_cold)) / slope. With an estimated slope of 3.30 ns
per % of area, x = -8.54 % (p1 to p2 below); the sum of the two extremes then moved 3.36 ns per
%, and a further +0.15 % put it at 499.97 ns (p3): -8.4 % of area in all.

### Results

Pulse bench on the schematic, `signoff sim signoff/oshin.toml pulse --corner C --schematic
--samples 0 -j 2 --out DIR` (tpeak of the 100 fC pulse; gain from the same pulse):

| design | tt | slow_cold | fast_hot | slow_hot | fast_cold | slow_hot / fast_cold |
|---|---|---|---|---|---|---|
| release 0.3 resistors and capacitors (/work/runs/shaper/p0_C) | 261.77 | 312.37 | 215.02 | 317.25 | 211.81 | 1.498 |
| unit strings, capacitors as before (/work/runs/shaper/p1_C) | 261.65 | 310.91 | 216.43 | 311.75 | 216.44 | 1.440 |
| capacitors -8.54 % (/work/runs/shaper/p2_C) | | | | 294.79 | 204.71 | 1.440 |
| capacitors -8.4 %, the design (/work/runs/shaper/p3_C) | 247.68 | 294.24 | 204.92 | 295.07 | 204.90 | 1.440 |
| capacitors -8.4 %, csa_core with C2T (C2 +1.8 %) and Ra 1.0 kOhm (/work/runs/lead/pk0) | 249.30 | | | 296.91 | 206.31 | 1.439 |
| capacitors -9.3 % (C_i1 50.99 um, C2n/p 28.87 um, C1 65.35 um), the design (/work/runs/lead/pk1) | 247.80 | 294.29 | 205.05 | 295.13 | 205.07 | 1.439 |
| gain, mV/fC, the design (pk1: 100 fC pulse's peak / 100) | 1.0693 | 0.9710 | 1.1838 | 0.9698 | 1.1905 | |

All rows with this release's csa_core (Miller compensated). csa_core's pole-zero trim C2T makes
C2 1.8 % larger and with it tau_d (Rs C2): +1.6 ns at slow_hot, so the capacitors moved a further
-1.0 % (pk0 to pk1). The margin is now 4.9 ns at slow_hot and 5.1 ns at fast_cold (1.7 % and 2.5 %
of the figure). Slow_hot and
slow_cold, and fast_hot and fast_cold, now differ by under 1 ns: the temperature no longer
spreads the peaking time. The tempsweep bench at tt (`signoff sim signoff/oshin.toml tempsweep
--corner tt --schematic --samples 0 -j 2`, run /work/runs/shaper/tempsweep_tt) gives 247.99 to
248.30 ns from -30 to 70 C at 3.0 V and 246.92 to 247.36 ns at 3.6 V (+12 ppm/K and
+18 ppm/K), against the window's 200 to 300 ns.

The peaking time spreads a little less than R x C (1.440 against 1.449): the amplifiers' own
delays do not scale with rppd and MIM.

The capacitors' cut shortens three of the four time constants by 8 % while tau_d stays, so
the CR-RC^3 peak factor rises: the gain at tt went from 0.988 to 1.051 mV/fC (p0_tt, p3_tt), and
to 1.171 mV/fC at fast_cold (full scale 1.17 V). Other rows after the change, each from its own
command at the named corner (`signoff sim signoff/oshin.toml BENCH --corner C --schematic
--samples 0 -j 2`, run /work/runs/shaper/BENCH_C):

| figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| stab_se.pm_deg | 67.74 | 64.92 | 70.30 | 70.22 | 64.33 |
| stab_fd.pm_dm_deg | 57.71 | 61.76 | 54.84 | 60.23 | 55.29 |
| stab_fd.pm_cm_deg | 65.33 | 65.30 | 66.33 | 70.58 | 60.07 |
| noise.enc_fc (fC rms) | 0.6321 | | 0.6722 | | |
| noise.enc_fc before (release 0.3 shaper, run /work/runs/shaper/noise0_C) | 0.6281 | | 0.6681 | | |
| inl.inl_pct (% FS) | | | 0.117 | | 0.025 |
| inl.fs_mv (mV) | | | 1163.9 | | 1172.8 |
| undershoot.pct (nominal, no mismatch samples) | 0 | | | | |
| undershoot bench, 30 mismatch samples (run /work/runs/shaper/undershoot_mm_tt): undershoot_mismatch worst % of peak | 0 | | | | |
| the same: offset_mismatch, mean -/+ 3 sigma (% FS, row +-6) | -3.53 / +4.31 | | | | |
| the same: gain_mismatch, sigma/mean (row 0.01) | 0.0031 | | | | |

Blank cells were not run. The ENC rose by 0.6 % with the shorter integrators (the same CSA in
both runs) and stays under the stretch row's 0.72 fC; the tempsweep bench's ENC at tt is 0.564
to 0.682 fC from -30 to 70 C. The undershoot bench's mismatch rows were run at tt only (30 samples, `signoff sim
signoff/oshin.toml undershoot --corner tt --schematic -j 2`).

### The best achievable

- From the kit's models the R x C spread can be narrowed further by shorter units: at the
  shortest unit (0.5 um, contacts 35 %) it is 1.4222 against 1.4495 at the chosen 1.5 um,
  which would move each end about 1 % further inside. That rests on a model statement, that
  the contacts carry no process corner, and it gives up the flat temperature behaviour
  (-200 to -250 ppm/K), with three times the units (about 870 for the shaper). Not taken: the
  row is met with 4.9 ns at both ends, and the near-zero temperature coefficient keeps the
  peaking time flat between the corners as well.
- No resistor geometry takes the MIM's +-10 % away: a ratio of 1.222 is the floor of R x C;
  the rppd body's +-10 % on the rest of R (1 - share) and the amplifiers' delays come on top.
- Mismatch between the sides and between the units is not in these figures (the corners are
  nominal, `--samples 0`).

## se_int

PMOS common-source input (W = 1000 um in 100 fingers of 10 um, L = 0.5 um, 250 uA, gm/ID 15,
gm 3.9 mS), PMOS cascode, NMOS sink (x25 of ib), 5.4 pF on the high-impedance node, the project's
PMOS follower (40/0.45, ng = 4, 200 uA, body to source). The virtual ground sits at
vdda - Vsg: 2.64 V at tt, 2.22 V at slow_cold, 3.05 V at fast_hot (the stand-in tap, a diode copy
of the input device at 250 uA, sits within 4 mV of it). Clamp: a PMOS switch across C_i1 driven
by an inverter (se and the virtual ground sit 0.3 to 0.8 V below vdda, out of an NMOS switch's
reach at fast_hot). Current about 0.49 mA. Open-loop gain about 55 dB.

Loop break (release 0.2, review R5): the follower output `se_f` and `se` (R_i1 || C_i1, the
clamp switch and the output to fd_int) are separate ports; spice/oshin_channel.spice joins
them, and benches/stab_se.spice opens the pair with its probe (Vlp, 0 V, se_f to se; Ilp, 0 A
into se). The cell holds no ideal element.

| corner | stab_se.pm_deg (release 0.2, probe in the bench) |
|---|---|
| tt | 65.8 |
| slow_cold | 63.1 |
| fast_hot | 68.3 |

### Bias-line filter (release 0.3, issue 7 part 4)

The ib_se line reached the output more strongly than any other bias line: Mn1 mirrors it 25
times into the input branch, where a current noise i acts as a voltage i/gm(M1) at the virtual
ground, and the output sees that with se_int's noise gain (1 + Z_i1/(R_s + 1/sC2): 1 at low
frequency, about 6.5 in the shaper's band) times fd_int's 7. The bias core's noise, the line's
output device MO3 and se_int's own diode Mnb all came in this way (doc/noise_split.md, Reading).
The sink mirror's gates (Mn1, Mn2, Mn3) now take ib through an RC, node `ibf`:

| device | size | why |
|---|---|---|
| R_f | rppd 0.5/190 um, about 100 kOhm | carries no DC current (gates only): no mirror error; at a given pole a smaller R adds less noise of its own; 200 kOhm first, see below |
| C_f | cap_cmim 73 x 73 um, about 8 pF, to vssa | pole at 200 kHz (tau 0.8 us); to vssa, the mirror's source rail, so no supply coupling into the gates |
| Mbp | NMOS 1/0.45 um, ib to ibf, gate `clamp` | shorts R_f while the clamp is held (from enable until 2 us after the CSA reset's release): ibf follows ib during the wake-up, so the filter does not slow it |

Why a pole at 100 to 200 kHz and not lower: below about 100 kHz the bias core's noise moves
se_int's virtual ground and the replica's vrefb (whose sink takes ib_rt) alike, both at the CSA
input's current density, and fd_int takes their difference; a lower pole filters se_int's share
away and leaves the replica's uncancelled. Ideal RC between ib and the three gates, noise_split
run by hand on a copy of the netlist at fast_hot (scratch, not sign-off figures): 1.6 kHz
(10 MOhm, 10 pF) 0.669 fC, 50 kHz (200 k, 16 pF) 0.656, 100 kHz (200 k, 8 pF) 0.654, 300 kHz (200 k, 2.7 pF)
0.657; at 100 kHz, 400 k / 4 pF 0.656 and 800 k / 2 pF 0.661. The same 1.6 kHz RC on csa_bias's
mirror gates as well gave 0.666, on rt_bias's as well 0.652: those lines were left unfiltered
(little gain; rt_bias has no hold line for a bypass, and a new port would change the benches
that instantiate it).

The first cut had R_f = 200 kOhm (rppd 0.5/380 um, pole 100 kHz): ENC 0.6167 / 0.5579 / 0.6529
fC at tt / slow_cold / fast_hot, every other bench listed below met, but in the undershoot
bench's 30 mismatch samples at tt one (seed 16) found no operating point ("Transient op failed,
timestep too small" after gmin and source stepping), so the three mismatch rows had no figure.
The same deck found its point with the mirror gates back on ib or with R_f at 100 kOhm (the
same mismatch draws), and with R_f an ideal 200 kOhm or C_f left out (which may shift the draws
of the devices after them); a plain `op` of the failing deck converged: the point is hard to find,
not absent (scratch copies of the sample's deck, transient cut to 0.3 us). R_f is now
100 kOhm (pole 200 kHz): the operating points of all 30 samples' decks (transients cut to
0.3 us) were found with it, and the noise is a little lower (0.6146 / 0.6514 fC at tt / fast_hot).

With the filter, each bench from its own command at the named corner
(`signoff sim signoff/oshin.toml BENCH --corner C`), against release 0.2's CI run:

| figure | tt | slow_cold | fast_hot | release 0.2 (tt / slow_cold / fast_hot) |
|---|---|---|---|---|
| noise.enc_fc (fC rms) | 0.6146 | 0.5555 | 0.6514 | 0.7216 / 0.6589 / 0.7503 |
| pulse.tpeak_ns | 246.49 | 295.20 | 202.63 | 247.2 / 296.0 / 203.2 |
| pulse.gain_mv_fc | 1.0166 | 0.9223 | 1.1333 | |
| wake.baseline_pct (% FS) | 0.0017 | 0.0019 | 0.0007 | 0.0007 / 0.0016 / 0.0005 |
| wake.gain_pct | 0.0280 | 0.0280 | 0.0295 | 0.0224 / 0.0269 / 0.0574 |
| wake.csa_settle_mv | 8.77 | 12.00 | 5.90 | 8.77 / 12.0 / 5.90 |
| clamp.release_pct (% FS) | 0.894 | 1.313 | 0.642 | 1.012 / 1.368 / 0.818 |
| ramp10.baseline_pct (% FS) | 0.0003 | | | 0.00007 / 0.0010 / 0.0004 |
| stab_se.pm_deg | 66.09 | 63.46 | 68.54 | 66.09 / 63.34 / 68.66 |
| psrr.enc_fc (fC rms) | 0.0087 | 0.0083 | 0.0089 | 0.0083 / 0.0080 / 0.0085 |
| psrr.step_pct (% FS) | 0.026 | 0.027 | 0.024 | 0.024 / 0.025 / 0.022 |

Blank cells were not run with the present R_f. With the first cut's 200 kOhm (pole 100 kHz;
above) the wake baseline read 0.0137 / 0.0139 / 0.0105 % FS and the 10 us ramp 0.0042 / 0.0068
/ 0.0021 % FS (5 to 60 times release 0.2's, still far inside the 1 % limit). The bypass opens at the clamp's release, 3.3
to 3.5 us before the wake measure: with the filter's time constant halved (1.6 to 0.8 us) the
wake baseline fell about eight times, as exp(-3.4 us / tau) does, so what is left at 10 us is
most likely the filter still settling from the bypass's release. The peaking time moved 0.6 to
0.8 ns shorter and the noise bench's small-charge gain 0.25 % lower at tt (1.0206 to 1.0182
mV/fC). A likely cause, not checked: in the band the mirror gates now sit behind C_f (about
10 kOhm at 2 MHz) instead of Mnb's 1/gm, so Mn1's gate follows x a little through its
gate-drain capacitance. fast_hot keeps 2.6 ns above the 200 ns limit.

Mismatch (undershoot bench at tt, `--samples 10`, not the rows' 30 for lack of time): undershoot
0.043 % of peak worst, gain spread sigma/mean 0.0020, differential offset at rest -3.23 to
+5.46 % FS, sigma 2.75 % FS, mean -/+ 3 sigma beyond the offset_mismatch row's +-6 % (-7.68 /
+8.82). The filter does not move the offset: on the same draws (samples 1 to 4), operating
points with the mirror gates on ibf and on ib differ by 1.4 uV at the differential output. The
three added devices change the draws of the devices after them: sample 1's operating point
gives 5.49 mV with them (gates on ibf or on ib) and 7.03 mV with release 0.2's se_int, so these
samples are other chips than release 0.2's, whose 30 already came within 0.24 % FS of the limit
(Output offset at rest, below). Scratch operating points of the bench's sample decks.

## fd_int

Two-stage Miller amplifier: NMOS input pair (60/0.5 first, 240/1 since release 0.3, 100 uA each, gm 1.4 mS) with PMOS loads that
are diode-connected for common mode through 2 x 100 kOhm; PMOS common-source output stage (x3,
320 uA) against a fixed NMOS sink (300 uA) and a CMFB-controlled sink; Miller 1.95 pF with
510 Ohm. A single folded-cascode stage was tried first: the 33 kOhm networks load its output and
the DM loop gain was 12 dB. CMFB: resistive sense
(2 x 100 kOhm with 0.5 pF), PMOS pair (vocm on a gate only), 60 uA tail; the controlled sinks are
x2 of its diode. Current about 0.93 mA plus the network current. Clamp: see "Output clamp"
below.

Polarity: se -> R1n -> mn -> R2n -> vgn on the side of outn_i; se rising gives outp_i - outn_i
rising (checked in the chain deck: positive peak for a negative CSA step).

Loop break (release 0.2, review R5): the output-stage drains `oap`, `oan` and the outputs
`outp_i`, `outn_i` (the MFB networks, the CMFB sense, the clamp switch, the wire loads) are
separate ports; spice/oshin_channel.spice joins them, and benches/stab_fd.spice opens both
pairs with its probes (Vlpp/Vlpn 0 V, Ilpp/Ilpn 0 A), driven in antiphase for the DM loop and in
phase for the CM loop (both the CMFB and the networks). The estimated wire loads Cwp and Cwn
(100 fF each, ideal) are marked in the schematic as estimates that leave the cell when it is
drawn.

| corner | pm_dm_deg | pm_cm_deg | (release 0.1 first cut: DM crossover, DM loop gain at 1 kHz, CM crossover, CM loop gain at 1 kHz) |
|---|---|---|---|
| tt | 80.8 | 92.0 | 99 MHz, 44.0 dB, 3.7 MHz, 12.9 dB |
| slow_cold | 85.8 | 91.1 | 102 MHz, 45.6 dB, 3.5 MHz, 13.3 dB |
| fast_hot | 76.6 | 94.5 | 99 MHz, 42.5 dB, 3.6 MHz, 11.8 dB |

The phase margins are from `signoff sim signoff/oshin.toml stab_fd --corner C` after the
release 0.2 changes; the other columns are the first cut's and were not remade.

### Output clamp (release 0.2, review R1)

Release 0.1 shorted each output to its own virtual ground (across C2p, C2n). The input pair's
gates then sat at the output common mode, vocm (about 1.2 V), where the NMOS pair starves
(tail 1.65 nA against 208 uA); the output stage ran open, the outputs fell, the reference
network drew vrefb down to 2.50 V and vg_rt with it to 0.88 V, and at release the differential
output swung to -1.82 V (tt). The clamp is now differential, three switches driven by
`clamp` and its inverter:

- Mswo (NMOS 4/0.45) outp_i to outn_i: zero differential output; the outputs sit at vocm, where
  an NMOS has Vgs >= 1.6 V;
- Mswg (PMOS 4/0.45, gate clb) vgp to vgn: zero differential input; the virtual grounds sit at
  2.1 to 2.8 V, out of an NMOS's reach at slow_cold;
- Mswa (PMOS 4/0.45) o1p to o1n: the first stage held balanced, so its offset cannot drive the
  output stage against the output short and nothing is left to recover at release.

Every common-mode path is untouched: the CMFB keeps the outputs at vocm, the networks keep the
virtual grounds at their normal level, and the pair its normal input common mode. C1 (between
mp and mn) is not shorted: it keeps the steady difference that an offset between se and vrefb
sets.

Clamp bench (`signoff sim signoff/oshin.toml clamp --corner C`, 32-43 s a corner): the
channel with csa_rst and out_clamp held at the operating point, csa_rst released at 0.2 us and
out_clamp at 2.2 us (2 us apart, as the sequencer's counts), 1 pC at 9 us for full scale.

| corner | full scale (1 pC) | clamp.release_pct (limit 5) | clamp.vrefb_pct (limit 1) | clamp.vg_rt_pct (limit 1) |
|---|---|---|---|---|
| tt | 1016.1 mV | 1.01 | 0.012 | 0.095 |
| slow_cold | 921.5 mV | 1.37 | 0.010 | 0.102 |
| fast_hot | 1131.8 mV | 0.82 | 0.014 | 0.096 |

(release 0.1's clamp in the same bench at tt: 179 %, vrefb 5.6 %, vg_rt 19 %.)

Held against released (scratch copy of the clamp deck at tt with more nodes saved, means over
1-2 us and 8-9 us): virtual ground vgp 2.466 / 2.467 V, output common mode 1.1759 / 1.1760 V,
pair tail current 208.24 / 208.24 uA: the pair keeps its operating point while clamped.

What is left at release (fast_hot, from the bench's waveform): the output steps from 0 (clamped)
to the channel's settled offset, -5.2 mV, and overshoots to -14.5 mV at 0.14 us before settling
by 0.8 us. A scratch run of the same deck at fast_hot with se_int's clamp tied off gave
0.46 % instead of 0.82 %: se_int's clamp release (switch charge onto its virtual ground,
multiplied by fd_int's gain of 7) makes about half of what is left. se_int's clamp is harmless
otherwise: it shorts C_i1 inside se_int's own loop, which keeps running as a unity follower, so
se stays at its virtual ground and no reference moves (the vrefb and vg_rt figures above are
taken with both clamps held).

### Common-mode DC current of the networks

(vrefb - vocm)/(R1 + R3), R1 + R3 = 33.1 kOhm, sourced by the se and vrefb followers and sunk by
the outputs (operating point of the chain deck, vrefb = se's level):

| corner | vrefb (= se) | vocm | output CM | current a side (op) |
|---|---|---|---|---|
| tt | 2.637 V | 1.20 V | 1.195 V | 43.8 uA |
| slow_cold | 2.220 V | 1.09 V | 1.033 V | 33.0 uA |
| fast_hot | 3.045 V | 1.31 V | 1.366 V | 56.2 uA |

At fast_hot the current is 1 uA above the 55 uA budget; with vrefb at 2.0 V at slow_cold (the
architecture's level, lower than this stand-in's 2.22 V) it would be about 28 uA.

## sf_buf

PMOS follower W = 400 um (40 fingers), L = 0.4 um, body tied to its source (own n-well), drain to
vssa; current source 0.6 mA (x30 PMOS mirror of 20 uA), Vdsat 0.21 V; gain 0.983, Vsg 0.75 V at
tt (0.86 V at slow_cold, 0.64 V at fast_hot). Standby (pwr_en_a low): an NMOS series switch opens
between `in` and the follower gate, a PMOS takes the gate to vdda and another takes the
current-source gate to vdda. The series switch keeps the pull-up from feeding fd_int's networks
(vdda through R3 and R1 into vrefb would be about 100 uA). Measured standby at fast_hot (scratch
transient, 20 us, ib = 0): 5.7 nA in the 20 kOhm load.

### vocm window at slow_cold (3.0 V, -30 C)

| limit | from | output CM bound | vocm bound (CMFB error -57 mV) |
|---|---|---|---|
| low | fd_int output sink: outn_i min = CM - 0.56 V >= Vdsat 0.25 V + 0.05 V | >= 0.86 V | >= 0.92 V |
| high | sf_buf current source: vdda - (CM + 0.56 + Vsg 0.86) >= Vdsat 0.18 + 0.05 V | <= 1.35 V | <= 1.40 V |

Window 0.92 to 1.40 V for vocm at slow_cold. Chosen: vocm = 0.364 x vdda (1.20 V at tt, 1.09 V
at slow_cold, 1.31 V at fast_hot), a divider of vdda as the bias block builds it. The 0.56 V is
the full-scale swing (0.5 V) plus the 60 mV offset allowance.

Wake bench at tt after these changes (`signoff sim signoff/oshin.toml wake --corner tt`):
baseline 0.00075 %, gain 0.011 %, CSA settled 11.8 mV, ramp1000 0.32 %. ramp10 and ramp100 read
11.3 % and 12.5 %, with the CSA output 2.0 and 2.2 V off: the same 116 mV baseline comes out of
the ramp10 deck with release 0.1's shaper cells, and with the detector returned to ground
(release 0.1's bench) the ramp10 deck gives -0.12 mV with these cells against -9.1 mV with
release 0.1's (its clamp was still held at the measure, review R6). Scratch runs of the wake
bench's ramp10 deck; the cause of the miss lies upstream of the shaper (the detector's return
to vdda during a supply ramp). It was closed by bias's power-on condition (doc/logic.md): in
release 0.2's CI run the ramp rows read 0.001 % FS worst after 10 us, 0.22 % after 100 us.

## Output offset at rest (release 0.2, mismatch)

The project's row offset_mismatch bounds the differential output at rest over 30 fixed-seed
mismatch samples at tt (mean -/+ 3 sigma within the architecture's 60 mV, 6 % of full scale).
With fd_int's first-cut pair (60u/0.5u) the undershoot bench's samples gave sigma 2.66 % FS
(3 sigma 8 %, schematic). A scratch deck that prints inner differences split it: se - vrefb
(sigma 1.3 mV) reaches the output times about 7, fd_int's own input offset (sigma 3.3 mV)
times its noise gain 1 + R3/R1 = 8. The pair went to 120u/1u (four times the area, same W/L;
stability and peaking re-checked at three corners). In release 0.2's CI run (extracted core):
mean -/+ 3 sigma = -5.56 / +5.76 % FS, met with little margin; the same scratch deck on 30
samples then gave sigma 19 mV at the output, with se - vrefb sigma 1.6 mV and fd_int's input
offset sigma 1.8 mV, about equal shares. Next levers, not taken in this release: the matching of
se_int's input device and sink against the replica's (se - vrefb), fd_int's PMOS loads (made
larger as well, they left the CMFB loop gain with no 0 dB crossing in stab_fd), and the 1 um
wide rppd of the MFB networks, whose ratio mismatch multiplies the common-mode current.

### Release 0.3: sizes for matching

After the bias-line filter (se_int, above) the draws moved and 10 samples of the undershoot bench
read -7.68 / +8.82 % FS. The split, from scratch decks of the bench's own sample decks (the
same cells and seeds, `op` only, or a transient to 2 us and the bench's own 1.5-2 us mean):

- Output change per 1 mV in series with one gate, at the nominal operating point: fd_int's
  pair 7.8 mV, its loads 5.9 mV, se_int's M1 7.5, the replica's Mr1 6.9, se_int's Mnb and Mn1
  2.7 each, bias's MO2/MO3 (ib_rt, ib_se) 1.3-1.5, rt_bias's Mib and Ms 0.5-0.6. Per 1 % on one
  resistor: fd_int's R1 or R3 12.3-12.7 mV (the common-mode current times R3 is 1.28 V), R2, se_int's
  R_s and R_i1 nothing, rt_bias's Rr/Rs 3.1-3.8.
- Per cell (mismatch left on in the named cells only, 30 seeds, `op`): fd_int 14.4 mV sigma,
  se_int + rt_bias + bias 8.3, sf_buf 3.7, csa_core + csa_bias 0.7.
- rppd sigma(R)/R in the kit's mismatch model (40 resistors a size, `op`): 1/15.75 um 0.44 %,
  1/111.9 um 0.17 %, 2/31.67 um 0.25 %, 2/223.5 um 0.08 %.

Changes (same W/L wherever a device carries a set current, so the operating point stays):

| device | release 0.2 | release 0.3 | why |
|---|---|---|---|
| se_int Mnb, Mn1, Mn2, Mn3 | L 2u (4u, 100u, 4u, 8u) | L 4u, W x2 (8u, 200u, 8u, 16u) | Mnb's threshold against Mn1 was the largest share of se - vrefb; four times the area at the same W/L halves it. W alone x4 (400u/2u for Mn1) raised gm/ID and the output change per mV from 2.7 to 4.6: hardly any gain |
| fd_int Mnp, Mnn | 120u/1u | 240u/1u | input offset times 8 |
| fd_int Mlp, Mln | 100u/0.5u | 200u/1u | threshold and the 3 nm length draw (0.6 % of current at 0.5 um) |
| fd_int Moa, Mob | 300u/0.5u | 600u/1u | stay x3 of the loads at the loads' L |
| fd_int R1p/n, R3p/n | 1 um wide | 2 um wide (31.67 um, 223.49 um; the head resistance rz/w recomputed) | ratio mismatch times 1.28 V |

Scratch figures on the bench's 30 seeds (same normalised draws before and after: no device was
added or removed): `op` sigma of the differential output 24.3 mV (release 0.3 start) -> 19.9 (se_int
sink, pair, resistors) -> 17.3 mV (and the loads). With the transient to 2 us (the bench's window):
mean 7.0 mV, sigma 17.3 mV, mean -/+ 3 sigma -45.0 / +58.9 mV, -4.4 / +5.7 % of the nominal 1 pC
full scale (pulse bench at tt, 1.027 mV/fC). The undershoot bench itself (30 samples) was not run
on this design here (about 50 minutes with two processes). Left: se - vrefb (sigma 1.56 mV, times 7)
now leads, set by M1 and Mr1 at L = 0.5 um (their length is the CSA input device's, for the
current density), bias's MO2/MO3 (4u/2u, 1.6 mV threshold sigma each) and sf_buf (3.7 mV); and
the nominal offset at rest, +6.4 mV at tt (pulse bench's vbase; release 0.2: 1.1 mV), not
investigated.

With these sizes, each bench from its own command at the named corner
(`signoff sim signoff/oshin.toml BENCH --corner C`; the column before is the bias-line filter's
table above):

| figure | tt | slow_cold | fast_hot | before (tt / slow_cold / fast_hot) |
|---|---|---|---|---|
| noise.enc_fc (fC rms) | 0.6041 | 0.5438 | 0.6430 | 0.6146 / 0.5555 / 0.6514 |
| pulse.tpeak_ns | 245.63 | 293.96 | 202.02 | 246.49 / 295.20 / 202.63 |
| pulse.gain_mv_fc | 1.0269 | 0.9321 | 1.1447 | 1.0166 / 0.9223 / 1.1333 |
| pulse.vbase (mV, nominal offset at rest) | 6.41 | 10.44 | 2.64 | |
| stab_se.pm_deg | 66.32 | 63.52 | 68.92 | 66.09 / 63.46 / 68.54 |
| stab_fd.pm_dm_deg | 56.06 | 60.24 | 53.07 (CI) | 80.8 / 85.8 / 76.6 |
| stab_fd.pm_cm_deg | 65.65 | 65.58 | 66.77 (CI) | 92.0 / 91.1 / 94.5 |
| stab_rep.pm_deg | 64.79 | 66.20 | 62.80 | 64.8 / 66.2 / 62.8 |
| wake.baseline_pct (% FS) | 0.0033 | | 0.0021 | 0.0017 / 0.0019 / 0.0007 |
| wake.gain_pct | 0.0302 | | 0.0507 | 0.0280 / 0.0280 / 0.0295 |
| wake.csa_settle_mv | 8.77 | | 5.90 | 8.77 / 12.00 / 5.90 |
| clamp.release_pct (% FS) | 1.149 | | 0.949 | 0.894 / 1.313 / 0.642 |
| clamp.vrefb_pct / vg_rt_pct | 0.0077 / 0.064 | | 0.0088 / 0.064 | |
| power.p_mw | 20.78 | | | |

Blank cells were not run. stab_rep's replica is unchanged (its figures equal release 0.2's).
The fast_hot stab_fd figures marked (CI) are release 0.3's CI run's. The single-bench run
first written here gave 77.27 / 94.37 deg, equal to release 0.2's figures to the digit; why
was not found (a run on a stale netlist would explain it, not checked). The CI run's 53.07 /
66.77 deg, on a clean clone, stand. The pair and the
longer loads took 24 to 27 deg of fd_int's DM margin and 26 to 28 of its CM margin at every
corner (still above 45), not analysed further: the next cut of fd_int should win it back.

## rt_bias's loop break (release 0.2, review R5)

The replica follower's source `vrefb_f` and `vrefb` (the replica input, the R_T diodes, the
output to fd_int) are separate ports of rt_bias; spice/oshin_channel.spice joins them and
benches/stab_rep.spice opens the pair with its probe (Vlp, Ilp in the bench). stab_rep.pm_deg:
64.8 (tt), 66.2 (slow_cold), 62.8 (fast_hot) deg; crossover 19.5 / 20.2 / 19.6 MHz. The
estimated wire load Cwf (0.1 pF) stays marked as such.

## Supply rejection (release 0.2, review R4)

The detector's 280 pF returns to vdda (the input device's source rail), as in every channel
bench. Bench psrr (`signoff sim signoff/oshin.toml psrr --corner C`, about 62 s a corner): the
vdda-to-differential-output transfer from .ac with the reset open, times 10 nV/rtHz, integrated
from 1 Hz over the small-charge gain (benches/psrr_enc.py); and a 1 mV vdda step (1 ns edge) in
a transient, the largest differential error against the baseline before it over the next 34 us,
in % of the 1 pC peak measured in the same run.

| corner | |H| at 1 MHz | psrr.enc_fc (limit 0.1 fC) | psrr.step_pct (limit 1 % FS) | full scale |
|---|---|---|---|---|
| tt | 2.86 V/V | 0.042 | 0.198 | 1016.1 mV |
| slow_cold | 2.67 V/V | 0.038 | 0.198 | 921.5 mV |
| fast_hot | 2.96 V/V | 0.046 | 0.199 | 1131.8 mV |

|H| peaks near 1 MHz (the shaper's band) and falls to 0.012 V/V at 1 kHz; both rows are met
with the present circuit, so the reference paths were not changed. Above 1 GHz the transfer
keeps a feed-through residue falling only as about f^-0.4 in the models (8e-6 V/V at 1 GHz);
it carries under 1e-7 of the mean square up to 100 GHz, which psrr_enc.py checks on the data
(tools/enc.py's end check extrapolates that slope to infinity and refuses it).

## Open

- CMFB loop gain only 12-13 dB: the output common mode misses vocm by -57 mV (slow_cold) to
  +56 mV (fast_hot). Inside the window, but a second gain stage in the CMFB (or control of the
  stage-1 loads) would tighten it.
- The MFB networks' R1 and R3 are 2 um wide since release 0.3 (Output offset at rest, above);
  R2 and the CMFB sense stay 1 um wide (they carry no DC current).
- The stand-in C2 is ideal; the corner gain spread above should shrink with the real csa_core.
- se_int and fd_int are still drawn one device to a grid cell with a label on every pin; the
  shaper's resistor strings (release 0.4) are drawn as meanders of units joined by wires, but
  the cells are not yet drawn as readable circuits (stages wired, signal left to right).
- After the strings and the capacitors' cut (release 0.4), these were not run: clamp, wake,
  psrr, power, the model bench, enc_cdet, the mismatch rows away from tt, and any bench on the
  extracted csa_core (all the figures of the section above are on the schematic); the gain is
  6 % higher than before (1.051 mV/fC at tt).
