# csa_core, csa_bias and rt_bias: design notes (release 0.2: csa_core drawn; release 0.4: its compensation)

Cells: `cells/csa_core.sch` (the drawn core), `cells/csa_bias.sch` (its bias), `cells/rt_bias.sch`.
Layout: `layout/csa_core.tcl` (`make layout`; section "Layout" below). Benches:
`benches/stab_csa.spice` (channel configuration; its sweep logic is tested on a stand-in loop by
`tools/tests/test_stab_sweep.py`), `benches/stab_csa_core.spice` (csa_core's own,
`signoff/csa_core.toml`), `benches/open_input.spice` (no detector, reset open), `benches/stab_rep.spice`. Figures marked "scratch" come from plain ngspice decks outside the
repository (the same netlists, ideal stand-ins for the other blocks); they are not sign-off figures.

## Compensation for any detector (release 0.4; review of release 0.3, G1)

The fault: with no detector (wafer probe, an unpopulated channel, an open APD bond) and the reset
open, the CSA of release 0.3 settled into an 86 MHz limit cycle, 0.47 V peak to peak at `out`
(phase margin -23.5 deg at 0 pF, 2.8 deg at 25 pF, under 45 deg below 150-200 pF). The loop now
holds from 0 to 400 pF at every corner: C1 returns from x, the dominant-pole node (Miller
compensation, the prototype's choice: "Development of a charge-sensitive preamplifier for the
readout of avalanche photodiodes", chapter 7.2.3, where C_f is tied to the node between the
cascode and the follower), so the follower leaves the loop; x is loaded by Cc 5.0 pF in series
with Rc 100 Ohm. csa_bias filters the follower source's gate pbs (it is outside the loop now).
Ra is 1.0 kOhm (release 0.3: 2.5) so that the follower's current source keeps its headroom at
fast_hot and the follower's gain, outside the loop, holds over the corners (section "Pole-zero
match").

### The loop by hand (tt)

Figures from the operating point of the stab_csa bench (280 pF, 50 nA, rst low) and from node
admittances of release 0.3's extraction with C1 moved to x (scratch: each node driven with an AC
current, its neighbours held at AC ground; "extracted" below). Loop broken at the input device's
gates: T = gm1 x (transimpedance from x's current to `in`).

- Input device: gm1 = 20 x 1.626 mS = 32.5 mS. Its gate capacitance is 20 x 0.454 pF = 9.1 pF in
  the kit's post-layout model (pre_layout=0, as in the extracted netlist) and 20 x 0.579 pF =
  11.6 pF in the schematic's (pre_layout=1 adds the wiring estimate to the overlap and fringe
  terms); with `in`'s wiring (1.1 pF to vdda, 0.3 pF to d1 at a gain of -1.5) Cin is about 11 pF.
- Loop factor C1/(C1 + Cin): 0.42 with no detector, 0.027 at 280 pF, 0.019 at 400 pF: 16 and
  22 times apart. A loop with one dominant pole moves its crossover by the same factors; what
  holds at 0 pF holds at every larger Cdet, the margin rising towards 90 deg.
- Release 0.3 (Cc 3.0 pF from x to vssa, C1 from out): T = gm1 C1 / (s Cc' (C1 + Cin)) through
  the follower, Cc' = 3.3 pF with x's parasitics: 42 MHz at 280 pF (33 MHz simulated), 640 MHz
  at 0 pF on paper, where the follower's pole sits in the loop at 5.2 mS / (2 pi 7.8 pF) =
  106 MHz (3.2 pF at `out` plus C1 in series with Cin, 4.6 pF) and the folding node's at
  450 MHz: the crossover runs past both (221 MHz, -24 deg, extracted).
- Miller: with C1 from x to `in` and the load Y_c = s Cc / (1 + s Rc Cc) at x,
  T(s) = gm1 C1 (1 + s Rc Cc) / (s D0 (1 + s tau_p)), D0 = (Cc + Cx)(C1 + Cin) + C1 Cin,
  tau_p = Rc Cc (Cx (C1 + Cin) + C1 Cin) / D0, Cx = 0.7 pF (x's devices and wiring).
  0 pF: D0 = 196 pF^2, one-pole crossover gm1 C1 / (2 pi D0) = 211 MHz (191 MHz simulated,
  extracted); 280 pF: D0 = 4030 pF^2, 10.3 MHz (10.0); 400 pF: 7.3 MHz (7.1).
- Poles beyond it (extracted node admittances): the folding node f, G = 3.78 mS (gm + gmb of
  Mnc), C = 1.33 pF: 452 MHz; d1, 26.1 mS (M1c), 4.47 pF: 929 MHz; C1's feedthrough, a right
  half-plane zero at gm1 / (2 pi C1) = 647 MHz; the lead of Rc: zero 1/(2 pi Rc Cc) = 318 MHz,
  pole 1/(2 pi tau_p) = 617 MHz at 0 pF. The follower's pole (257 MHz, C2 and the tap on `out`)
  is outside the loop.
- Margin at 0 pF at 190 MHz: 90 + (31 - 17) - 23 - 12 - 16 = 53 deg (53.7 simulated, extracted).
  At 280 pF the same terms at 10 MHz cost 3 deg: 87 deg, a first-order loop.

Choices on the way (scratch, tt, release 0.3's extraction with C1's four units moved to x, the
stab_csa bench's deck with the loop broken at the gates; margin at 0 pF / crossover at 280 pF):

| compensation | PM 0 pF (deg) | fc 0 pF (MHz) | fc 280 pF (MHz) |
|---|---|---|---|
| release 0.3: Cc 3 pF, C1 from out | -23.9 | 221 | 33.2 |
| Miller, Cc 3 pF | 35.1 | 207 | 11.8 |
| Miller, Cc 5 pF | 43.9 | 173 | 10.0 |
| Miller, Cc 8 pF | 53.2 | 139 | 8.2 |
| Miller, Cc 6 pF, C1's branch through 400 Ohm parallel 8 pF (a lag) | 51.4 | 127 | 9.2 |
| Miller, Cc 5 pF + Rc 100 Ohm (the design) | 53.7 | 191 | 10.0 |
| Miller, Cc 5 pF + Rc 150 Ohm | 52.7 | 210 | 10.0 |

A shunt Cc holding 45 deg at 0 pF with the follower in the loop would need a faster follower
(its pole is the limit) and Cc near 17 pF for the same 280 pF crossover. C1 split between x and
`out` (2 + 2 units) gave 34.7 deg at 0 pF with Cc 5 pF (schematic). The extracted estimate of
the design at the five corners: 51.9 to 54.7 deg at 0 pF (crossover 173-214 MHz), 87.6 to
87.9 deg at 280 pF (9.0-11.6 MHz). The schematic reads about 5 deg higher at 0 pF (its larger
gate capacitance, above): the margin on the redrawn layout must be read from its extraction.

### Figures (schematic, `--schematic`; the drawn core's are in the section "Layout")

`signoff sim signoff/oshin.toml stab_csa --corner tt,slow_cold,fast_hot,slow_hot,fast_cold --schematic -j 2`,
`signoff sim signoff/csa_core.toml stab_csa --corner (the same) --schematic -j 2` (the same
figures: the same netlists), `signoff sim signoff/oshin.toml open_input --corner (the same) --schematic`:

| figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| pm_deg, 280 pF (row stability_csa) | 87.40 | 87.43 | 87.36 | 87.60 | 87.11 |
| ugf_mhz, 280 pF | 9.78 | 10.95 | 8.98 | 8.76 | 11.30 |
| pm0_deg, 0.001 pF (row stability_csa_0pf) | 58.44 | 57.75 | 58.43 | 59.59 | 56.64 |
| ugf0_mhz, 0.001 pF | 140.2 | 158.5 | 127.1 | 130.5 | 153.4 |
| pm_min_deg, 0.001-400 pF (row stability_csa_sweep) | 58.44 | 57.75 | 58.43 | 59.59 | 56.64 |
| pm_rst_min_deg, reset loop at 0.001, 280, 400 pF (row stability_csa_reset) | 57.81 | 57.40 | 57.41 | 59.19 | 55.69 |
| csa_pp_mv, no detector, reset open (row csa_open_input) | 0.172 | 0.106 | 0.259 | 0.110 | 0.264 |

The margin is least with no detector at every corner and rises with Cdet (tt: 58.4 deg at 0,
74.4 at 25, 83.8 at 100, 87.4 at 280, 88.1 at 400 pF; the bench's log). The open-input
figure is a slow drift after the reset's release (0.1-0.3 mV over 2 us), no oscillation.

The channel's rows at 280 pF (`signoff sim signoff/oshin.toml BENCH --corner ... --schematic`,
`-j 2`, undershoot with `--samples 0`, inl, power and wake at tt only; release 0.3's extracted
figures from the datasheet and the shaper's brief, schematic where marked):

| row | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| peaking, tpeak_ns (200-300) | 261.77 | 312.37 | 215.02 | 317.25 | 211.81 |
| release 0.3, tpeak_ns | 245.6 (245.05 schematic) | 294.0 | 202.0 | 298.65 | 198.08 |
| gain_mv_fc (pulse) | 0.988 | 0.898 | 1.085 | 0.898 | 1.098 |
| enc, enc_fc (<= 1, stretch 0.72) | 0.628 | 0.567 | 0.668 | 0.680 | 0.558 |
| undershoot, pct (<= 1) | 0 | 0 | 0 | 0 | 0 |
| inl, inl_pct (<= 1) | 0.027 | | | | |
| power, p_mw (<= 25) | 20.79 | | | | |
| wake (tt): baseline_pct, gain_pct, csa_settle_mv | 0.006, 0.031, 8.7 | | | | |

The peaking time is 14-19 ns longer: the CSA's closed-loop time constant at 280 pF is now about
1/(2 pi 10 MHz) = 16 ns (release 0.3: 5 ns), plus the follower's 1/gm (210 Ohm) in series with
R_s (tau_d = C2 (R_s + 1/gm_f), 82 to 87 ns). The spread slow_hot / fast_cold is 1.498
(release 0.3: 1.507); slow_cold and slow_hot lie above 300 ns until the shaper's centre moves
down by about 5.5 % (slow_hot to 300 ns puts fast_cold at 200.2 ns: the window is then full, so
the shaper's own spread, review G7, decides the margin; doc/shaper.md says how its capacitors
scale the peaking time).
Release 0.3's ENC at tt on the schematic was 0.614 fC (`signoff sim ... noise --corner tt
--schematic` before the change); the pbs filter keeps the new one within 0.014 fC of it.

### Pole-zero match

C1 is driven by x, C2 and R_T2 (through the tap) by the follower: the CSA's decay is
tau_f = C1 R_T1 / A_f while the zero stays at C2 R_T2, so the pole-zero condition is
C2 R_T2 = C1 R_T1 / A_f; the tap's divider is common to R_T1 and R_T2 and cancels. With
C2 = 3 C1 exactly (release 0.4's first cut), the error 1/A_f - 1 let the leakage's settling after
the reset opens through to the output: the baseline rose 100 uV in 3 us at tt, and the model
bench stopped at every corner (doc/failures.md, "Pole-zero match with the follower outside the
loop"). C2T, a 16.94 um MIM (0.433 pF, 1.8 % of C2's twelve units, drawn beside the array) trims
C2 for A_f. A_f must then hold over the corners: with Ra at 1.5 kOhm, Mfs had 0.10 V over its
Vdsat at fast_hot (gds 105 uS, A_f 0.974) and the baseline still rose 89 uV in 3 us there (run
/work/runs/lead/all2), so Ra is 1.0 kOhm: out sits 0.06-0.07 V lower and A_f holds.

Operating points with Ra 1.0 kOhm (scratch: the model bench's transistor deck, run
/work/runs/lead/ra1, with an `op` and the devices' conductances printed; decks in
/work/runs/lead/op): A_f = gm(Mf) / (gm(Mf) + gds(Mf) + gds(Mfs)).

| corner | in (V) | x (V) | out (V) | gm Mf (mS) | gds Mf (uS) | gds Mfs (uS) | Vsd Mfs / Vdsat (V) | A_f |
|---|---|---|---|---|---|---|---|---|
| tt | 2.650 | 2.036 | 2.772 | 4.841 | 30.9 | 15.0 | 0.528 / 0.205 | 0.9906 |
| slow_cold | 2.247 | 1.519 | 2.346 | 4.303 | 27.3 | 7.8 | 0.654 / 0.165 | 0.9919 |
| fast_hot | 3.041 | 2.532 | 3.187 | 5.514 | 36.6 | 50.5 | 0.413 / 0.243 | 0.9844 |

The baseline's drift over the 3 us after the model bench's charge (2 fC and 20 fC runs solved
for the baseline, run /work/runs/lead/ra1): -10.3 (tt), -12.9 (slow_cold), +26.7 (fast_hot),
-3.6 (slow_hot), -17.7 (fast_cold) uV (release 0.3's CSA, the same bench: +8.4 uV at tt, +16.7 at
fast_hot); the model bench's rows are met at all five corners. The trim's figures are for the
schematic; the extracted core's are in the sign-off run (the README's table).

Headroom at slow_cold with Ra 1.0 kOhm: x 1.519 V against f + Vdsat(Mnc) = 0.942 + 0.167 =
1.109 V (release 0.3's figures for f and Mnc), 0.41 V of room (release 0.3: 0.57 V): 1 pC and the
leakage take 0.156 V, so about 1.6 pC more fit.

### What changed in the circuit (for the layout)

| device or net | release 0.3 | release 0.4 |
|---|---|---|
| C1_1..C1_4 (2.0 pF MIM units) | top plate on out, bottom on in | top plate on in, bottom on x (the bottom plate, the larger parasitic, on the driven node; the netlist's first pin is the top plate) |
| Cc | 44.7 x 44.7 um (3.0 pF) from x to vssa | 57.7 x 57.7 um (5.0 pF) from cz to vssa |
| Rc (new) | | rppd w 10 u, l 3.6 u (100 Ohm), body vssa, from x to cz |
| Ra | rppd w 4 u, l 38 u (2.5 kOhm) | rppd w 4 u, l 22.8 u (1.5 kOhm) at first; then l 15.2 u (1.0 kOhm, `XRa out tap vssa rppd w=4u l=15.2u`): Mfs keeps 0.17 V over its Vdsat at fast_hot (0.10 V with 1.5 kOhm), so the follower's gain, outside the loop, holds 0.984-0.992 and C2T's trim holds at every corner (the schematic's note). Drawn with its bottom contact on the tap track; connections unchanged |
| R_T row | 1/13 u units: D T2 T1 T2 T2 D | 1/26 u units: D T2 T2 T1 T2 T2 T1 T2 T2 D (R_T1 two in parallel, R_T2 six) |
| M1_1..M1_20 gates | on in | on ing, a new port (the level above joins it to in) |
| Mf source, body; Mfs drain | on fo (a port) | on out: the port fo is gone |
| ports | in out fo pz vg_rt rstb vb1 nbf nbc pbc pbf pbs nb act vdda vssa | in ing out pz vg_rt rstb vb1 nbf nbc pbc pbf pbs nb act vdda vssa |
| C2_1..C2_12 (2.0 pF MIM units) | top plate on out, bottom on pz | the same at first; then turned over (issue 11): top plate on pz, bottom on out, the follower's low-impedance output (`XC2_1 pz out cap_cmim`) |
| C2T (new) | | MIM 16.94 x 16.94 um (0.433 pF, 1.8 % of C2's twelve units), drawn left of the C1/C2 array inside the cell's outline (section "Layout"), in C2's orientation (`XC2T pz out cap_cmim`): the trim for the follower's gain A outside the loop, C2 R_T2 = C1 R_T1 / A |

C2's top plates stayed on out in the first redraw, so the bridged top plate of the 16 inner MIM
units split: the centre 2 x 2 (C1) to in, the ring of 12 (C2) to out; C1's bottom plates went to
x. C2 was turned over afterwards (last row above; section "Layout"). x now carries
C1's plates: keep its wiring short (the 0 pF margin counts x's capacitance, 0.7 pF today, in
D0), and keep `ing` (the gate straps) apart from `in` (C1's top plates, R_T1, Mrs) but at the
ports. The section "Layout" says how the drawing does it. csa_bias (schematic
only) gets Mff 0.3/100 u, Mbf 1/0.45 u and Cgf 200/10 u on pbs, and its diode node is `ps`.

## Release 0.2: the split (review R5)

The drawn cell `csa_core` holds the core only: the input array, the input cascode and folding
branch, the second stage (NMOS and PMOS cascodes, load) with its compensation Cc, the follower and
its source, C1, R_T1, the tap (R_a and its sink Ma + R_sa), the reset switch Mrs, R_T2 and C2, and
the standby pull-up Mxu of x (a switch on x; its gate `act` comes from csa_bias). Everything else
moved unchanged into `csa_bias`: the ib diode and every mirror branch, the RC filters of nbf and
pbf with their bypass switches, the cascode-gate bypass capacitors, the rst inverter (csa_core
takes `rstb`), the standby detector and its inverter (`act`), and at first the saturation flag `sat`,
since retired (below).
No ideal element is left in csa_core: the loop-break probes Vlp/Ilp are gone (the loop break is
the port pair `fo`, the follower's output, and `out`, the node of C1, C2 and the divider top;
spice/oshin_channel.spice joins them, benches/stab_csa.spice puts its probe between them), and
the estimated wire loads Cwin (2 pF on in) and Cwf (0.3 pF on f) are replaced by the extraction.

| cell | ports, in order |
|---|---|
| csa_core | in out fo pz vg_rt rstb vb1 nbf nbc pbc pbf pbs nb act vdda vssa (release 0.4: in ing out pz ...; below) |
| csa_bias | ib rst rstb vb1 nbf nbc pbc pbf pbs act vdda vssa |

csa_core's `nb` is the gate of csa_bias's ib diode, i.e. the ib_csa line itself (the tap sink Ma
mirrors it). C1 and C2 are now 4 and 12 equal units of 36.5 x 36.5 um (2.0 pF each: C1 = 8.0 pF,
C2/C1 = 3 exactly) with 20 shorted dummy units; the R_T row has two shorted dummies (all
terminals at vdda). Both appear in the schematic so that LVS matches.

(Retired later in release 0.2, kept here for the record.) In the split the saturation flag
sensed `out` (a core port) in place of the inner node x: x at vdda is
the output at its upper rail, `out` within about 0.04 V of vdda (the follower off, Mfs in
triode). Mdx (20/1 u) has its source at `out` and its gate at vr, the drain of a diode Mdr (2/1 u)
fed 2 x the sink current (Mwr); xs rises once vdda - out < Vsg(Mdr) - Vsg(Mdx): 0.155 V at tt,
0.145 V at slow_cold, 0.155 V at fast_hot (scratch DC sweep of csa_bias alone, ib 10 uA), against
`out` at 0.38 / 0.47 / 0.30 V below vdda in operation: 0.11 V of margin or more on both sides.
An inverter gives xa (low = saturated, as before); sat = NOR(xa, not na) is unchanged, and so is
the `in` comparator Md. In standby Mvr (gate act) pulls vr to vdda and Mdr's source is cut by Mde,
so Mdx draws nothing from `out`; in operation it draws from `out` only while saturated (at most the
0.65 uA sink). The flag was not re-run through the wake bench's ramp cases by this change
(see Open).

## csa_core: what it is

Folded cascode with a wide PMOS common-source input (source at vdda, gate = `in`), open loop
about 92 dB (scratch, tt), PMOS follower (body at its source) to `out`.

| block | devices | current (tt) | why |
|---|---|---|---|
| input | M1_1..M1_20, each W 500 u, L 0.5 u, ng 20 (25 um fingers): 10 mm | 2.01 mA | gm 32.5 mS tt, 30.2 mS fast_hot (gm/ID 15-18) |
| input cascode | M1c 2000/0.5 u, ng 200, gate vb1 | (2.01 mA) | holds d1 at vdda - 0.25 V: no Miller gain on Cgd of M1 (1.7 pF) |
| folding sink | Ms 920/2.5 u + Rs 217 Ohm (0.5 V) | 2.31 mA | gm_eff 3.6 mS, gm_eff/gm_in = 0.11 (DR4); area 2300 um2 for its 1/f |
| NMOS cascode | Mnc 200/1 u | 0.30 mA | gm+gmb 3.7 mS; folding node 2.5 pF: pole > 200 MHz |
| PMOS load + cascode | Mpl 300/3 u (Vov 0.33), Mpc 400/1 u | 0.30 mA | low gm (1.2 mS) for noise; gate filtered |
| compensation (release 0.4) | C1 from x (Miller); Cc 5.0 pF cap_cmim (57.7 um) in series with Rc 100 Ohm (rppd 10/3.6 u) from x to vssa | | crossover 10 MHz at 280 pF, 130-160 MHz with no detector (section "Compensation for any detector"); release 0.3: Cc 3.0 pF alone, C1 from out |
| follower | Mf 400/0.4 u, fed by Mfs 600/1 u (0.6 mA) | 0.48 mA | gm 4.8 mS; out = x + 0.74 V; outside the loop since release 0.4: gain 0.991 (tt), 0.984 (fast_hot) |
| tap | Ra 1.0 kOhm (rppd 4/15.2 u; 1.5 kOhm, 4/22.8 u, earlier in release 0.4; release 0.3: 2.5 kOhm) from out, Ma + Rsa sink | 0.12 mA | tap = out - 0.12 V at the in potential; out low enough for Mfs's headroom at fast_hot |
| R_T1, R_T2 | PMOS units W 1 u L 26 u, body vdda: R_T1 two in parallel, R_T2 six (release 0.3: 1/13 u units, one and three) | | R_T1 563 kOhm at its operating point (tt, the schematic's note; 594 kOhm with release 0.3's unit) |
| C1, C2 | cap_cmim 36.5 x 36.5 um (2.0 pF) units: C1 four, C2 twelve (release 0.1: 73 x 73 um, one and three) | | 1 pC gives -125 mV |
| reset | Mrs PMOS 1.2/0.45 u tap-in, gate rstb (inverter from rst in csa_bias) | | R_on 5.6 k tt (4.35 k fast_hot, 7.3 k slow_cold) |
| bias (csa_bias) | ib 10 uA into Mib + Rr 50 k; 10-20 uA branches; a 50 uA sink reference (Mp7, Mrefs + Rrefs) | 0.17 mA | every current is a ratio of ib |
| standby detector (csa_bias; Mxu in csa_core) | Msd, Mhl, inverter (act), Mxu | ~1 uA | ib = 0: x to vdda, follower off (see wake-up) |
| saturation flag `sat` (csa_bias; retired in release 0.2) | Mde 1/0.45 u (supply switch, gate h), Mdx 20/1 u (source out, gate vr) with Mdr 2/1 u and Mwr 0.6/20 u, Md 25/0.5 u (gate in, one M1 finger), two 0.3/20 u sinks from ib, two inverters, NOR | 2.6 uA | to bias: ready held low while the output is saturated high with `in` not parked high (vdda ramp); off in standby |

Supply current of csa_core at tt: 3.05 mA (input 2.01, cascode branch 0.30, follower and tap 0.60,
bias 0.14), 10.1 mW at 3.3 V; budget 2.9 mA (architecture, Budgets): 0.15 mA over. rt_bias:
0.32 mA (budget 0.5). Both with ib from ideal 10 uA sources (not counted).

Noise-driven choices beyond the plan:
- The input device is 20 separate instances. The kit's PSP cards put a gate resistance (rgo) and
  bulk and well resistances (rbulko, rwello scale with ng/w) on each instance; one 10 mm instance
  with 1000 fingers gave 1.32 nV/rtHz at the input instead of 0.56 (channel alone), 20 units
  0.69 (scratch, single device, 1 MHz).
- The sink gate (nbf) and the load gate (pbf) are RC-filtered: NMOS/PMOS in triode (0.3/100 u,
  about 10 MOhm) and MOS gate caps (5 pF each, plus the mirror's own Cgs). Unfiltered, the 46x and
  15x mirrors copy their reference noise into the folding node at about the level of M1 itself.
  Bypass switches close the filters while rst is high, so they settle in the reset time.
- Cascode gates nbc, pbc, vb1 are bypassed (7.5, 2.5, 10 pF MOS caps). Without them the cascode
  gates followed their sources through the 50 k bias nodes, the folding node stayed high
  impedance and the phase margin fell.

## Operating points (scratch; stab_csa's DC point: rt_bias, pz through 3.4 k to a copy of vrefb)

Release 0.2 figures. Since release 0.4 (Ra 1.0 kOhm) x and out sit lower at tt (x 2.036 V,
out 2.772 V, section "Pole-zero match"), the lift out - in is 0.12 V.

| node (V) | in | d1 | f | x | xp | out | tap | vrefb | vg_rt |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.651 | 3.047 | 0.948 | 2.186 | 2.790 | 2.919 | 2.623 | 2.653 | 1.092 |
| slow_cold | 2.233 | 2.727 | 0.944 | 1.679 | 2.539 | 2.528 | 2.207 | 2.234 | 0.576 |
| fast_hot | 3.060 | 3.369 | 0.939 | 2.680 | 3.054 | 3.300 | 3.031 | 3.062 | 1.603 |

Device margins |Vds| - Vdsat (V), tt / slow_cold / fast_hot: M1 0.13 / 0.17 / 0.10;
Ms 0.14 / 0.11 / 0.16; Mnc 1.06 / 0.57 / 1.55; Mpc 0.41 / 0.69 / 0.16; Mpl 0.19 / 0.18 / 0.21;
Mfs 0.18 / 0.29 / 0.08 (out = vdda - 0.30 at fast_hot, DR7's limit).

`in` sits at vdda - Vsg(M1): 0.65 V tt, 0.77 V slow_cold, 0.54 V fast_hot. The lift out - in is
therefore 0.27 V, not the 0.7 V of the plan: with out at most vdda - 0.3 V (DR7), the lift can be
at most Vsg(M1) - 0.3 V = 0.24 V (fast_hot) to 0.47 V (slow_cold); 0.7 V would put out above
vdda at tt and fast_hot. DR7's aim is met all the same: x sits at 1.68 V at slow_cold, because
`in` is 2.23 V there, not 2.0 V (cells/README.md and the architecture's DC level map say 2.0 V).
in - vrefb: -1.5 mV tt, -1.0 mV slow_cold, -2.1 mV fast_hot (systematic: the sink current comes
through the 50 uA reference branch, the replica's through ib directly).

## Headroom at slow_cold (ss, 3.0 V, -30 C)

| node | DC (V) | lower limit (V) | room down | upper limit (V) | room up |
|---|---|---|---|---|---|
| x | 1.679 | f + Vdsat(Mnc) = 0.944 + 0.166 = 1.110 | 0.569 | xp - Vdsat(Mpc) = 2.368 | 0.689 |
| out | 2.528 | (follower) | | vdda - Vdsat(Mfs) = 2.819 | 0.291 |
| f | 0.944 | Rs drop + Vdsat(Ms) = 0.54 + 0.29 | 0.11 | | |
| d1 | 2.727 | | | vdda - Vdsat(M1) = 2.896 | |

A 1 pC step (-125 mV) plus the leakage shift (50 nA x R_T1 = 28 mV at slow_cold, 31 mV
budgeted) moves x down by 0.156 V: x = 1.52 V, still 0.41 V above the cascode's edge. The
remaining 0.41 V is about 3 pC more at the CSA (C1 = 8 pF); the 7.84 pC range needs the later
low-gain path (architecture, DC level map). f and d1 hardly move with the signal.

## Stability (sign-off benches; release 0.1 figures, loop broken in place at Vlp/Ilp, double injection)

`cd /work/main && signoff sim signoff/oshin.toml stab_csa --corner C` and the same for `stab_rep`:

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| stab_csa pm_deg / ugf_mhz | 59.3 / 31.5 | 56.2 / 35.2 | 62.6 / 28.4 |
| stab_rep pm_deg / ugf_mhz | 64.8 / 19.5 | 66.2 / 20.2 | 62.8 / 19.6 |

stab_csa: 280 pF and 50 nA on `in`, rt_bias supplying vg_rt, pz through R_s 3.4 k to an ideal copy
of vrefb (se_int stand-in), vrefb loaded by 32 k to 1.2 V (fd_int stand-in, ~45 uA), rst low.
With rst high (reset loop through R_on, scratch): 55.9 / 54.2 / 57.3 deg.

## 1 pC pulse at tt (scratch: 1 ns, 1 mA into `in`, 280 pF, 50 nA, rt_bias, R_s to the vrefb copy)

- out: -124.6 mV at 50 ns after the charge (peak -135.9 mV at 14 ns: 9 % overshoot of the
  60-degree loop); in moves 3 mV during the charge and is back within 0.02 mV by 10 ns.
- decay: tau 4.82 us fitted 8-19 us, against C1 x R_T1 = 8.0 pF x 594 kOhm = 4.75 us; 5.03 us
  over 1.5-12 us (R_T1 conducts less at 125 mV than at 0 V).
- pz: the R_s current peaks at -36.5 uA (-124 mV across R_s) and decays with 79.8 ns (C2 R_s =
  82 ns); the tail after it stays within 1.7 nA of the baseline at 2 us and 0.3 nA from 3 us on
  (0.005 % of the peak): the slow tau_f tail is cancelled by R_T2.
- vg_rt bounces -14 mV during the step (coupling through the R_T gates); it is common to R_T1
  and R_T2, so the cancellation holds.

## Reset and wake-up (scratch)

- Reset switch tap-in, R_on above: charge injection into `in` at rst falling: the out step after
  the edge equals the leakage ramp (50 nA on C1) within 0.05 mV, i.e. |q| < 1 fC (limit 5 fC).
  While rst is high, out holds its operating point (tap = in through R_on).
- Standby (ib = 0): no current path; the standby detector pulls x to vdda, so the follower is off
  and the detector leakage parks `in` high. Wake-up run (ib ramping 0.5-1.5 us, rst falling at
  4 us, `in` starting at 3.4 V): biases up by 2 us, `in` at its level by 2.5 us, out by 3 us; after
  rst falls the leakage moves to R_T1 and out shifts by 27 mV with tau_f (6.4 mV left at 10 us,
  at the CSA output; the channel sees it through the differentiator).
- With `in` parked low instead (first cut: follower conducting in standby), the PMOS reset switch
  could not recharge 280 pF before rst fell: the standby detector is the fix.
- The standby operating point of a bench with `in` floating (leakage only) does not converge in
  ngspice (gmin and source stepping fail); the wake check started from `.ic v(in)=3.4` with uic.

## Saturation flag and the vdda ramp (`sat`; release 0.1, retired in 0.2)

The case (design review DR6; second review, case 2): en held high while vdda ramps from 0. The
bias raises ready at vdda 0.95-1.1 V (tt), when its reference comparator already works; 40
clocks later csa_rst fell with `in` still near 0 V (the reset switch barely conducts at that
supply), and only R_T1 (about 1.1 uA with the output at its rail) and the 50 nA leakage were left
to bring 288 pF up by about 2 V: the output sat at its upper rail (x at vdda) for about 0.5 ms.
The wake bench's 10 us and 100 us ramps printed the same figures (30 % FS, 335 mV) because both
measured that same railed state (doc/failures.md).

`sat` is high while x is at vdda (the output saturated high) and `in` is not parked high. Two
comparators, each a PMOS against a 0.3/20 u sink from the ib gate (0.55-0.8 uA over corners):
- Mdx (gate x): xa falls once vdda - x < 0.72 V tt, 0.60 fast_hot, 0.84 slow_cold (scratch DC
  sweep at 10 uA ib); x sits 1.11 / 0.92 / 1.32 V below vdda: 0.32 V margin or more. A 1 pC
  pulse moves x down, away from it.
- Md (gate in, one 25 um finger of M1 at M1's density): na is high while vdda - in > 0.55 V tt,
  0.42 fast_hot, 0.69 slow_cold, i.e. at the `in` level (0.65 / 0.54 / 0.77 V below vdda) and
  below it. It is low only while `in` is parked high: in standby and in the first microsecond of
  a wake-up, when x is still at vdda from the standby detector. So the flag does not delay the
  wake-up's ready (0.17447 us against 0.17436 us before, tt).
- sat = NOR(xa, not na). Mde (gate h) cuts both comparators' supply in standby, and Mha, Mhb
  (gate h) hold xa and na low there: sat = 0, no current path. In operation 1.3 uA (both sinks).
  Md adds about 0.06 pF to `in` (estimate from its gate area; 305 pF there).

bias: ready = NOR(xrd, csa_sat) (the old output inverter with a second input). While sat is high
the sequencer clears its count and keeps the reset closed; once the reset loop has brought `in`
to its level, x leaves vdda, ready rises and the sequence runs again. During a slow ramp R_T1 alone
does not carry the 0.92 uA that 280 pF needs at 3.3 V/ms with the output in its linear range, so
the sequence re-runs each time the output rails.

Scratch timelines at tt (the wake bench's ramp decks with more nodes saved; 10 us and 100 us
with the trapezoidal rule, whose figures equal the bench's gear ones to five digits, 1 ms with gear):

| ramp | ready first up (vdda) | csa_rst releases | last csa_rst / out_clamp release after the ramp end |
|---|---|---|---|
| 10 us | 3.28 us (1.08 V) | 1 (the first count cleared: sat 5.27-14.96 us while the reset recharges `in` (0.16 V at 5.3 us, 1.33 V at 10 us)) | 9.15 us / 11.15 us |
| 100 us | 28.9 us (0.95 V) | 4 | -0.15 us / 1.85 us |
| 1 ms | 287 us (0.95 V) | 71 (one about every 9.4 us from 320 us on) | 1.95 us / 3.95 us |

After the 10 us ramp the measure (10 us after the ramp) comes before out_clamp's release: the
baseline figure there is the clamped output.

## Noise (scratch estimate, csa_core alone)

.noise of the CSA with rt_bias and the stand-ins above, out-referred spectrum times an ideal
pole-zero-cancelled CR-RC^3 ((1 + s tau_f)/(1 + s tau0)^4), signal from the same AC transfer;
50 nA shot noise (2qI) added. tau0 = tpeak/3 with the architecture's tpeak at each corner.
This is not the noise bench (whole channel); the shaper's own noise comes on top.

| corner (tau0) | ENC total | M1 white | M1 1/f | Rs (sink degeneration) | Ms | Mpl | R_T1 | shot 50 nA |
|---|---|---|---|---|---|---|---|---|
| tt (82.3 ns) | 0.48 fC | 0.41 | 0.075 | 0.16 | 0.09 | 0.09 | 0.06 | 0.045 |
| fast_hot (67.3 ns) | 0.59 fC | 0.51 | 0.076 | 0.21 | 0.12 | 0.11 | 0.06 | 0.041 |
| slow_cold (98.8 ns) | 0.39 fC | | | | | | | 0.050 |

Against the budget (architecture, Budgets, at fast_hot): input white 0.51 (budget 0.45: the kit's
model adds gate-resistance, bulk and induced-gate terms to the channel's 0.43), input 1/f 0.08
(0.30), rest of the CSA about 0.30 in quadrature (0.25; Rs alone 0.21), R_T1 0.06 (0.10).
Sum 0.59 fC against the CSA's 0.61 fC share.

## rt_bias

1/40 copy of the csa_core core: Mr1 250/0.5 u ng 10 (the CSA input's 25 um fingers) at 50 uA and
Vsd 0.25 V, input cascode Mr1c 50/0.5 u, sink Ms 23/2.5 u + 8.7 k (57.5 uA), cascodes 5/1 u and
10/1 u, load 7.5/3 u (7.5 uA); own dominant pole Cc 5.4 pF (cap_cmim 60 x 60 um) for loop factor 1
(DR1); the standard follower (W 40 u, L 0.45 u, ng 4, body at its source, 200 uA from Mfs
200/1 u) in unity feedback to Mr1's gate: vrefb = the CSA input potential (table above).
vg_rt: ten diode-connected R_T units (each as R_T1's unit) in parallel from vrefb, sunk by
4 uA (10 of the 25 equal fingers of Mrtd at 10 uA): the density of one unit at I_rt = 0.4 uA, with
a tenth of its impedance; Crt 1.35 pF. R_T1's saturated current is I_rt = 0.4 uA at every corner
(> 3 x 85 nA); R_T1 at its operating point 594 k tt, 559 k slow_cold, 618 k fast_hot (>= 500 k).
pwr_en_a low: PMOS gates to vdda, NMOS gates and vg_rt to vssa, no current path. vg_rt rises from
0 to its value within 1 us of the bias (wake-up run above). No RC filter in vrefb (DR2).

## Open

- Release 0.4: the layout is redrawn and signed off at five corners (section "Layout"). Run on
  the extracted core so far: the channel's pulse, undershoot (no mismatch samples), open_input
  and noise at tt only; the channel's other rows and corners on the extraction are the lead's
  whole run (signoff/oshin.toml). The "Figures" table above is the schematic's.
- Release 0.4: the peaking time is 14-19 ns longer; slow_cold and slow_hot exceed 300 ns until
  the shaper's centre moves (about 5.5 %).
- Lift 0.27 V instead of 0.7 V (reason above); cells/README.md's DC levels (in 2.0 V at
  slow_cold) want 2.23 V slow_cold, 2.65 V tt, 3.06 V fast_hot.
- Noise: the noise bench on the whole channel is the lead's; input white is 0.51 fC at fast_hot.
- The stand-ins in stab_csa (se_int's virtual ground, fd_int's reference load, ideal ib) are
  replaced by the real blocks in the channel benches.
- in - vrefb = -1 to -2 mV systematic (a current-ratio difference, trimmable by sizes).
- The saturation flag of release 0.1 (`sat`, moved to csa_bias on `out` in the split) is
  retired: with the detector returned to vdda (review R4) a 10 us ramp saturated the output
  low, which `sat` did not flag; bias's power-on condition (vdda above about 2.7 V, settled
  reference) now holds `ready`, and the closed reset brings `in` to its level (doc/logic.md,
  doc/failures.md).
- The channel's benches simulate the extracted core with the fingers of each drawn instance
  joined into one device (section "Simulating the extracted core" below); the noise split
  tells csa_core's input device and R_T units by their gate nets.

## Layout (release 0.4)

`layout/csa_core.tcl` is a Magic batch script: devices from the kit's generators placed by their
centres, wires painted as boxes, ports labelled on metal; `make layout` runs it and adds the
EXTBlock layer over the four rppd resistors (`layout/extblock.py`, KLayout); the script also
writes the list of its MOS instances beside the GDS (build/layout/csa_core.instances) for
`layout/merge_fingers.py`. `make layout-png` draws `doc/csa_core_layout.png` (from the GDS of
the commit that the sign-off run below was made on). Nothing built is committed. Release 0.4
redrew the cell for the Miller-compensated schematic (table "What changed in the circuit").

![csa_core layout](csa_core_layout.png)

The plot: `make layout-png` on the GDS of commit a401e92 (C2T inside the outline, Ra 4/15.2 u),
the GDS signed off in /work/runs/layout4/core.

Floorplan (x to the right, 590 x 251 um bounding box, 148,216 um2 as `signoff run
signoff/csa_core.toml` measures it in /work/runs/layout4/core: the same as before C2T, in
/work/runs/layout2/core; 590 x 292 um, 172,495 um2, with C2T above the MIM array, in
/work/runs/layout3/core; the MIM array is 0.058 mm2 of it):
- Left edge: vssa and vdda trunks on Metal2; a vssa rail (Metal3) along the bottom of the whole cell.
- Row N: the folding sink Ms as four 23-finger devices (10 um fingers) and the NMOS cascode Mnc,
  rings joined by a Metal1 rail to vssa. Row P1: the input cascode M1c (four 50-finger devices)
  and the load cascode Mpc. Row P2: the load Mpl (2 x 15 fingers), the follower source Mfs
  (2 x 30), and the follower Mf in an n-well of its own (its body is `out`). Each device's
  sources and drains are joined by Metal3 straps over its Metal2 stripes; gates by the
  generator's Metal1 bar, their Metal2 pads lengthened and joined, and a Metal3 gate strap (the
  gate ports).
- Input array: the 20 units of M1 in 4 rows of 5, abutting, so their guard rings (vdda) form one
  ring around and between them; each row's vdda, d1 and gate straps run through its units; the
  `ing` trunk runs up the centre column (Metal4, the port) and the two d1 trunks at both sides,
  symmetric about it. `ing` touches nothing of `in`: the level above joins them.
- Between the array and the MIM array: R_sa, Ma, R_a (rppd 4/15.2 u, its bottom contact on the
  tap track), Mrs and Mxu on two Metal3 tracks, tap (y 76) and in (y 80); above them Cc (57.7 um MIM: top plate cz, bottom plate to vssa through a
  tab at its left edge, no via under the MIM) and Rc (rppd 10/3.6 u) at its right, bottom contact
  on the x trunk (Metal4), top contact bridged to Cc's top plate on TopMetal1. R_s at the bottom
  right.
- R_T row (y 192, above the input array): ten identical PMOS units W 1 u, L 26 u in one
  orientation, n-wells abutting, in the order D T2 T2 T1 T2 T2 T1 T2 T2 D (positions 0 to 9:
  R_T1 at 3 and 6, R_T2 at 1, 2, 4, 5, 7 and 8, both centroids at 4.5, the row's middle; a
  gradient along the row moves R_T1 and R_T2 alike); gates on one Metal3 strap (vg_rt) over the
  eight active units, rings on one vdda rail; the dummies have drain, source and gate on vdda.
  Four Metal3 tracks above the row: tap, pz, in and vdda; tap and in come up on Metal4 risers
  from the tracks below (x 326 and 333), pz from C2's top plates (x 425).
- C1/C2: one 6 x 6 array of 36.5 um cap_cmim units at a 40 um pitch; C1 the centre 2 x 2, C2 the
  12 units around it (common centroid: both centroids at the array's centre), 20 dummies outside
  with both plates on vssa. C1 and C2 share no plate: top plates (TopMetal1) bridged within C1
  and within C2, bottom plates (Metal5) likewise. C1 (issue 11, section 2: the bottom plate, the
  larger parasitic, on the low-impedance node): top plates on `in`, the summing node, where a
  parasitic to the substrate would add to the input capacitance and couple substrate noise into
  the charge; bottom plates on x, the amplifier's driven output (with C1 from x the loop holds
  x; x already carries Cc). The netlist's first MIM pin is the top plate (`XC1_1 in x cap_cmim`),
  and LVS compares it so. `in` leaves C1's top-plate bridge on TopMetal2 to the in riser; x
  leaves C1's bottom-plate cross down the centre gap on Metal4 to the x track (Metal3, y 20).
  C2 is turned over the same way (issue 11): bottom plates on `out`, the follower's
  low-impedance output, top plates on pz, which R_s (3.4 kOhm) feeds into se_int, so that the
  larger parasitic no longer sits on pz (168 fF to vssa before, a pole near 280 MHz with R_s;
  56 fF now). `XC2_1 pz out cap_cmim` in the netlist. out reaches C2's bottom plates from below:
  Via4 on the bottom-plate bridge of units (1,1)-(1,2), Metal4 along the gap between rows 1 and 2
  (y 80) to a stack up to TopMetal2 left of the array (x 340), and TopMetal2 on to R_a's top and
  down to the follower's Metal4. pz leaves the top plates down through the gap of units
  (1,4)-(2,4): their bottom-plate link is left open, a Metal5 island (1 um wide, 0.65 um from
  each bottom plate) under the top-plate bridge carries TopVia1 and Via4 to the Metal4 riser up
  to the pz track; C2's bottom plates stay joined by the other eleven links of their ring.
- C2T, the pole-zero trim (one 16.94 um cap_cmim, 0.433 pF), inside the cell's outline: in the
  free column left of the MIM array and right of Rc, between Rc's ring (x 297.6) and the tap
  riser (x 326), just under the R_T row (its n-wells from y 190.1), centred at x 312, y 176;
  C2's orientation, top plate on pz, bottom plate on out. Both plates leave by tabs beside the
  MIM; no via and no wire lies over or under it (the nearest Metal4, the tap riser, is 5.2 um
  from its edge). pz, which R_s (3.4 kOhm) feeds into se_int and where capacitance to vssa
  makes a pole, takes the short way: a TopMetal1 tab up 16 um to a stack (TopVia1, Via4, Via3)
  onto the pz track (Metal3, y 200). out, the follower's low-impedance output, takes the long
  one: a Metal5 tab down to TopVia1 and TopVia2 (4 um below the MIM's edge), then TopMetal2 down
  85 um to out's TopMetal2 line (y 80), 21 um left of the in riser (x 333). In the previous drawing
  (commit 6dac38d, /work/runs/layout3/core) C2T sat 3 um above the array's top dummy row, with
  71 um of wiring to each net, and grew the cell's height by 41 um (the area by 16 % for a
  0.43 pF trim); the move returns the area to 148,216 um2.

Sign-off (C2T inside the outline, Ra 4/15.2 u): `signoff run signoff/csa_core.toml -j 2 --out
/work/runs/layout4/core` (commit a401e92) ends SIGNOFF PASS at five corners (lock, drc, lvs,
pex, spec; area 148,216 um2); with C2T above the array, the same command into
/work/runs/layout3/core (commit 6dac38d) ended SIGNOFF PASS; before C2T, the same command into /work/runs/layout2/core
ended SIGNOFF PASS: lock, drc (the kit's KLayout deck, no density rules: a block), lvs (netgen; the dummies
are dropped as shorted), pex (capacitance only) and the stability rows on the extracted cell at
five corners:

| stab_csa_core (extracted csa_core) | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| C2T inside the outline, Ra 4/15.2 u, /work/runs/layout4/core at commit a401e92: pm_deg, 280 pF (row stability_csa, at least 45) | 87.80 | 87.83 | 87.78 | 87.96 | 87.58 |
| the same run: pm0_deg, 0.001 pF (row stability_csa_0pf, at least 45) | 53.51 | 51.90 | 53.82 | 54.68 | 51.60 |
| with C2T above the array, /work/runs/layout3/core at commit 6dac38d: pm_deg, 280 pF (row stability_csa, at least 45) | 87.81 | 87.83 | 87.78 | 87.96 | 87.58 |
| with C2T above the array, the same run: pm0_deg, 0.001 pF (row stability_csa_0pf, at least 45) | 53.55 | 51.94 | 53.86 | 54.73 | 51.63 |
| before C2T, /work/runs/layout2/core at commit f4ecddb: | | | | | |
| pm_deg, 280 pF (row stability_csa, at least 45) | 87.81 | 87.83 | 87.78 | 87.96 | 87.58 |
| pm0_deg, 0.001 pF (row stability_csa_0pf, at least 45) | 53.56 | 51.95 | 53.87 | 54.74 | 51.64 |

With C2 as first drawn (top plates on out; /work/runs/layout/core at commit d63579e) the rows
read 87.80 / 87.83 / 87.77 / 87.95 / 87.57 and the same 0 pF figures to 0.01 deg: pz and out lie
outside the loop (C1 returns from x).

The extracted core reads 4.6 to 5.8 deg below the schematic at 0 pF (table "Figures"), as
foreseen from release 0.3's extraction with C1 moved (51.9 deg worst; the section "The loop by
hand").

C2T inside the outline (/work/runs/layout4/core, netlists/csa_core.spice, summed by net pair):
wiring 5.51 pF in all (`csa_core.wiring_fF` = 5510); pz 0.146 pF (60 fF to vssa, 49 fF to out,
22 fF to in, 9 fF to tap), out 0.430 pF (239 fF to vssa), in, x and tap unchanged (81, 262 and
62 fF). With C2T above the array (/work/runs/layout3/core): wiring 5.53 pF (5525); pz 0.154 pF
(69 fF to vssa, 49 fF to out, 22 fF to in), out 0.434 pF (242 fF to vssa): its wiring added
13-14 fF to pz and to out, the new one 5 fF to pz (4 fF to vssa) and 2 fF to out. The
stability rows moved by at most 0.05 deg (the 0 pF margin 0.03-0.05 deg lower at every corner):
pz and out lie outside the loop; the part of that shift due to Ra against C2T's move was not
separated (no run with one change alone). The paragraphs below are the run before C2T.

Wiring capacitance from pex (before C2T, /work/runs/layout2/core): 5.50 pF in all (`csa_core.wiring_fF` = 5497). The nets that
matter (netlists/csa_core.spice of that run, summed by net pair): `in` 81 fF (30 fF to vssa,
22 fF to pz, 17 fF to x; the 22 fF from pz, 0.27 % of C1's 8 pF, is in's TopMetal2 over C2's
top plates, which carried 15 fF to out before C2 was turned over); `ing` 1.29 pF (972 fF to
vdda, 298 fF to d1: the array's gate straps over its source and drain straps); x 0.26 pF (106 fF
to vssa, mostly C1's bottom plates and the x track; 57 fF to out) beside Cc's 5 pF; the folding
node f 0.46 pF; `out` 0.42 pF (228 fF to vssa, C2's bottom plates and the out wiring; 0.31 pF
before); pz 0.14 pF (56 fF to vssa, 47 fF to out, in parallel with C2's 24 pF: +0.2 %; 0.24 pF
with 168 fF to vssa before); tap 62 fF;
vg_rt 0.18 pF (150 fF to vdda, the row's gates over their n-wells); d1 1.93 pF.

Channel on the extracted core at tt, before C2T (the channel's benches on the drawings with C2T,
above the array and inside the outline, are the lead's runs; not run here) (`signoff sim signoff/oshin.toml BENCH --corner tt -j 2`,
undershoot with `--samples 0`; schematic with `--schematic`, the same commit):

| row | extracted | C2 as first drawn (extracted) | schematic | run folders (this drawing, schematic) |
|---|---|---|---|---|
| peaking, tpeak_ns (200-300) | 262.77 | 262.89 | 262.46 | /work/runs/layout2/pulse_ext, /work/runs/layout2/pulse |
| gain_mv_fc (pulse) | 0.9865 | 0.9847 | 0.9857 | the same |
| undershoot, pct (at most 1) | 0 | 0 | 0 | /work/runs/layout2/us_ext, /work/runs/layout2/us |
| csa_open_input, csa_pp_mv (at most 1) | 0.157 | 0.156 | 0.172 (table "Figures") | /work/runs/layout2/open_input_ext |
| enc, enc_fc (at most 1; stretch 0.72) | 0.6205 | 0.6207 | 0.628 (table "Figures") | /work/runs/layout2/noise_ext |

The column "C2 as first drawn" is the previous drawing's (commit d63579e; /work/runs/layout/
pulse_ext, us_ext, open_input_ext, noise_ext). The schematic's pulse and undershoot are unchanged
by the turn (the kit's cap_cmim model, capacitors_mod.lib, leaves plate parasitics to extraction);
the schematic figures of open_input and noise come from the csa work's runs (table "Figures"),
not from this commit. After the turn the extracted pulse gain is 0.18 % higher and the peaking
time 0.12 ns shorter; the gain step matches the 15 fF from out to in that is gone (0.19 % of
C1, a feedback capacitance beside it); the 22 fF from pz to in that came instead returns from
a node that swings little (R_s into se_int's virtual ground), so it acts mostly as input load. open_input on the extracted core at the other corners
(`signoff sim signoff/oshin.toml open_input --corner slow_cold,fast_hot,slow_hot,fast_cold -j 2
--out /work/runs/layout2/open_input_ext4`): csa_pp_mv 0.099 slow_cold, 0.229 fast_hot, 0.102
slow_hot, 0.236 fast_cold (at most 1; C2 as first drawn, /work/runs/layout/open_input_ext4, the
same to 0.001 mV; schematic 0.106, 0.259, 0.110, 0.264). The channel's other rows and corners
on this drawing are the lead's whole run (signoff/oshin.toml); not run here.

Layout failures met on the way are in doc/failures.md (csa_core layout, releases 0.2 and 0.4).

## Simulating the extracted core

Magic's extraction (`signoff extract signoff/csa_core.toml csa_core`, `make extracted`) keeps
each MOS finger as a device of its own (906 for the release 0.4 drawing), and the channel's
benches ran four to five times slower on it than on the schematic (release 0.2: pulse 102 s
against 22 s at tt), too slow for the 30 mismatch samples and the wake runs within CI's time.
`layout/merge_fingers.py` joins the fingers of each drawn instance into one device, summing w
and the junction areas: the layout script writes its MOS instances (name, finger width,
length, fingers) beside the GDS, and a group of parallel fingers (same gate, bulk, length,
finger width and source/drain nets) stands for the schematic devices of its nets, and they for
the instances of their name (M1_1; M1c drawn as M1ca..M1cd). The result has 48 MOS devices: the
input's 20 units of 20 fingers, M1c 4 x 50, Ms 4 x 23, Mpl 2 x 15, Mfs 2 x 30, one each for Mpc,
Mnc, Mf, Ma, Mrs and Mxu, and the ten R_T units one each (R_T2's six and R_T1's two keep their
own mismatch draws, as in the schematic). Until release 0.3 the fingers were cut by count into
devices of at most 20, which would have joined the six R_T2 units into one (doc/failures.md).
The capacitors are Magic's, unchanged. signoff/oshin.toml names the result as csa_core's
`extracted` netlist, and signoff matches it with the schematic. How fingers are joined matters
for noise, not for the pulse (release 0.3's drawing, at tt):

| csa_core netlist | enc_fc (noise bench) | tpeak (pulse bench) | noise bench time |
|---|---|---|---|
| Magic's, one device a finger | 0.7137 | 249.13 ns | 77 s |
| fingers joined in units of 20 (release 0.2 to 0.3) | 0.7225 | 249.13 ns | 21 s |
| all parallel fingers joined (the input one device of 400) | 0.870 | 249.13 ns | 21 s |

(`signoff sim signoff/oshin.toml noise|pulse --corner tt`, before the shaper's re-centring by
0.991.) The kit's model gives a device a white noise that does not fall as 1/ng when fingers
are joined, so one device of 400 fingers overstates the noise; units of 20 keep the
schematic's representation and read 1.2 % above Magic's netlist, the higher of the two.
