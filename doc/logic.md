# Logic, level shifters and product tools: design notes (release 0.1)

## oshin_seq (rtl/oshin_seq.sv)

Registers: two synchronisers (en_s, rdy_s), a 6-bit count (N_CLAMP = 60), and the two hold
flops. run = en_s[1] & rdy_s[1]. The synchronisers run on clk; the count and the holds run on
gclk, from a latch clock gate (rtl/oshin_cg.sv; the kit's sg13g2_lgcp_1 in the flow) whose
enable is run | (count != 0) | !csa_rst | !out_clamp: it stops them while they rest in the
standby state, where their next value equals their value, so no output changes in any cycle
from any state (release 0.3; the standby current below). Next count: 0 while run is low or when the count is above
N_CLAMP (unreachable, so invalid), else count + 1 saturating at N_CLAMP. The holds are
registered "less than" decodes of the next count (csa_rst: count_n < N_RST, out_clamp:
count_n < N_CLAMP): valid for every count value, out_clamp never released while csa_rst is
held, and no decode glitch reaches the 3.3 V switches. pwr_en is en_s[1].

Timing at 10 MHz (T = 100 ns), r = the first clock edge that samples ready high (en already
high): run rises at edge r+1, csa_rst falls at edge r+1+N_RST, out_clamp at edge r+1+N_CLAMP,
i.e. 4.1 to 4.2 us and 6.1 to 6.2 us after ready. pwr_en rises at the second edge after en.
When en or ready falls the holds are back one clock after run falls (third edge).

With ready at about 2 us (architecture, Wake-up) this puts csa_rst at about 6.2 us and out_clamp
at about 8.2 us, not the 4 us and 6 us of that table, which hold only for ready near 0: the wake
bench will show whether the 1.8 us left before 10 us is enough, else N_RST and N_CLAMP (parameters)
come down.

From any register state: the synchronisers flush in two clocks; an out-of-range count is
cleared; the hold flops follow the count after one clock. A random state inside the legal range
with run high is a state the counter can reach, so it may release the holds within the first
clocks if en and ready are high from the start; with ready low (power-up: the bias is not up)
the holds are asserted from the third edge on.

Bench (tb/oshin_seq_tb.sv, tb/run.sh): a model written from the specification's wording
(csa_rst after edge k is 0 only when run was high for each of the last N_RST edges; run(k) =
en and ready sampled at edge k-1), compared with every output after every edge. Directed part:
wake-up, ready drops of one and several clocks (also between the releases), en low, ready before
en. Random part: 2000 trials from random register states (seed 20250101, $urandom), 80 of them
with out-of-range counts, each followed by 400 clocks of random en/ready activity. From an
unknown state an output is checked wherever the known history decides it, out_clamp released
with csa_rst held is a failure at any time, and every output must be decided from edge
N_CLAMP + 2 on. Since release 0.3 it also counts the gated clock's rising edges: after en was
sampled low at three edges in a row, gclk must not rise. Result: 4 030 604 checks, failures = 0
(`tb/run.sh`, 9 s; 3 784 221 before the clock gate's check). Planted changes (scratch copies,
not kept): no out-of-range guard 264 failures, N_RST off by one 2525, ready through one flop
5708, no clear on ready 518 086, wrong saturation 154 901 (release 0.1); clock gate always
enabled 246 383, gate enable without the count term 33 248 (release 0.3).
`verilator --lint-only -Wall` is clean on the RTL and the bench.

## The sequencer's flow (flow/, `make flow`; release 0.3)

`make flow` runs the OpenROAD flow (ORFS, $FLOW_HOME) on rtl/oshin_seq.sv for ihp-sg13g2 from
build/flow (its WORK_HOME; nothing is written into the flow), with flow/config.mk, two threads,
and every run from an empty results folder. It then writes the routed netlist as SPICE
(OpenROAD `write_cdl` on the kit's spice/ standard-cell file; flow/gates_spice.py) to
build/flow/oshin_seq_gates.spice, which must equal the committed flow/oshin_seq_gates.spice
(signoff's [[rebuilt]]). Three runs from scratch (one with an empty HOME) gave the same
6_final.v and SPICE file byte for byte. Wall time about 55 s for the flow, under 1 s for the netlist.

- Synthesis: Yosys with the slang front end. rtl/oshin_cg.sv is replaced by
  flow/oshin_cg_sg13g2.v, one instance of the kit's sg13g2_lgcp_1 (the platform lists it under
  DONT_USE_CELLS, which keeps only the tools from choosing it).
- Libraries: the kit's Liberty files under $PDK_ROOT (cell library 0.1.4; the flow's platform
  holds an older copy, 0.1.3, with other figures), CORNERS = slow fast: slow 1.08 V 125 C, fast
  1.32 V -40 C. HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.1 ns.
- Constraints (flow/oshin_seq.sdc): clk 100 ns (10 MHz), 1 ns clock edges, 0.5 ns setup
  uncertainty (none for hold: doc/failures.md). en and ready are asynchronous, each into a
  two-flop synchroniser: false paths from them. The three outputs drive ls_up inputs: 20 fF
  each, and an output delay of half a period so that a slow flop-to-port path shows.
- Floorplan: core utilisation 20 %, placement density 0.6, the platform's ring margin:
  82 cells (12 flops, the clock gate, 6 clock buffers, 5 port buffers, 3 hold delay cells,
  12 tie cells for the flops' unused resets),
  1250 um2 of cells, core 4899 um2, die 11 591 um2.
- Tracks 0.48 um (x) by 0.42 um (y) on Metal1 to Metal5 (flow/make_tracks.tcl) and 30 % of
  each routing layer kept back in global routing (flow/fastroute.tcl), as `signoff help
  closing` gives for ihp-sg13g2; fillers without decaps.
- Clock tree: CTS_CLUSTER_SIZE 8 (the kit's fanout limit of 8), CTS_BUF_DISTANCE 100, and
  CTS_ARGS with sg13g2_buf_1 only, -no_insertion_delay (no delay buffers to balance the free
  branch against the gated one) and -dont_use_dummy_load. The free branch (four synchroniser
  flops and the gate) runs in standby, so its buffers are standby current: with buf_4 and the
  balancing buffers the sequencer drew 5.41 uA at tt, now 1.55 uA (below; doc/failures.md).
  The flow repairs the hold paths into the gated flops with three delay cells in the data
  paths, which do not switch in standby.

Bench `seq_flow` (benches/seq_flow.sh, no corners; it reads build/flow and builds nothing):

- setup_slack_ns and hold_slack_ns: OpenSTA (flow/seq_sta.tcl) on 6_final.odb with the flow's
  SPEF (OpenRCX), one Liberty file a run (the kit's slow for setup, fast for hold), so no figure
  mixes corners. It fails when check_setup reports anything but the two synchronisers' first
  stages as unconstrained endpoints (their only input is a false path), a clock is missing or a
  path loops.
- drc_violations: the kit's KLayout deck (libs.tech/klayout/tech/drc/run_drc.py, one thread)
  on 6_final.gds, with the main, the extra ("maximal") and the antenna rules, counting every
  marker of the report database. Left out: the density rules (--no_density). They bound the
  fill of a whole chip (Activ 35-55 %, Metal1 35-60 %, ...), and the block alone has Activ
  11.4 % and Metal1 10.1 %: run with them, the deck gives one marker each for AFil.g, GFil.g,
  M1.j to M5.j, TM1.c and TM2.c (9, all density), which the chip's fill at assembly answers,
  not the block. A run that ends with an error and no marker, or without the antenna rules,
  fails.

Figures (`signoff sim signoff/oshin.toml seq_flow`, 62 s):

| figure | value | row |
|---|---|---|
| setup slack, slow library (ns) | 48.255 | seq_setup, min 0 |
| hold slack, fast library (ns) | 0.1326 | seq_hold, min 0 |
| DRC markers: main, extra and antenna rules | 0 | seq_drc, max 0 |

The setup slack is set by the output delay of half a period; into the flops and the clock gate's
enable it is 97.7 ns (OpenSTA, slow library, the same database).

## The gate-level bench (tb/run.sh --gates)

`bash tb/run.sh --gates build/flow/results/ihp-sg13g2/oshin_seq/base/6_final.v` (the seq_tb
bench) runs the RTL bench and then the same bench on the routed netlist with the kit's cell
models ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog, functional, no delays). The kit's
flops keep their state in primitives, which cannot be deposited, so the random trials run
without deposits; and from an all-X start the clock gate's enable, computed from the gated
flops, keeps their clock X for ever (no real state does: the RTL trials). The bench therefore
holds each flop's reset pin (tied high by the netlist) low for the first nanosecond, from
lines that run.sh writes from the netlist, and treats the history as unknown. Result
(`signoff sim signoff/oshin.toml seq_tb`, 19 s): RTL 4 030 604 checks, gates 4 026 643
checks, failures = 0 in each. A scratch copy of the netlist with one nand2 changed into a nor2
gave 236 073 failures.

## Standby current with the sequencer (second review, case 3)

benches/standby.spice includes flow/oshin_seq_gates.spice and runs its subcircuit oshin_seq_rc:
the routed cells with each net's wiring capacitance from the flow's SPEF (OpenRCX, the net's
total with coupling, lumped to VSS; 204 fF in all). The sequencer has a vddd source of its own
(vdds, the corner's vddd: 1.2 / 1.08 / 1.32 V), en low, ready from the channel (low in
standby), 20 fF on each output. Runs 1 and 2 (the channel with 50 nA and zero leakage) hold its
clock at 0 V; run 3 starts the 10 MHz clock (1 ns edges) and averages vdds's current over ten
periods, 0.6 to 1.6 us, with Gear integration (the trapezoidal rule left 1 to 2 uA in the
quiet half-periods: doc/failures.md). i_ua = the larger of runs 1 and 2 + seq_ua.

Models: signoff's header gives the standard cells the same lv models as the analog lv devices,
cornerMOSlv.lib section mos_tt / mos_ss / mos_ff by the corner's process (with cornerDIO.lib
dio_tt / dio_ss / dio_ff for the tie cells and antenna diodes, and PSP103 from the kit's OSDI
files in .spiceinit) at the corner's temperature. signoff resolves the deck's include of the
kit's sg13g2_stdcell.spice itself: the run's cells.spice holds the subcircuits of the cells
used. reltol 1e-4 ([spice] options). Only the supply currents and v(in) are saved.

Figures (`signoff sim signoff/oshin.toml standby --corner C --out build/signoff/s_...`, the
channel's schematic netlists as `signoff sim` gives them, the routed sequencer):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| sequencer's vddd current, clock running, en low (uA), seq_ua | 1.547 | 1.340 | 2.202 |
| channel, larger of the leakage runs (uA) | 0.0329 | 0.0440 | 0.0770 |
| standby.i_ua (uA), row standby (max 10 at fast_hot) | 1.580 | 1.384 | 2.279 |
| bench run time (s; 34 s at tt without the sequencer) | 275 | 301 | 270 |

The clock gate keeps 8 of the 12 flops and half of the clock tree still; the first routed netlist, with a
clock tree of buf_4 and latency-balancing buffers, drew 5.41 uA at tt (trapezoidal rule). What remains is the four
synchroniser flops, the gate's latch and the three buffers of the free branch: by OpenSTA's
report_power (typical library, clock at 10 MHz) the flops are about 60 % of it. The
architecture's standby budget of 2 uA at fast_hot (Budgets) predates the sequencer's line and
covers the analog part (0.077 uA). The project's budget line for the sequencer is 2.5 uA at
fast_hot (2.20 uA now, 12 % margin), so standby.i_ua stays under 2.6 uA against the
specification's 10 uA (2.28 uA there now). With release 0.4's ls_up (its detector's nA in all three
shifters) `signoff sim signoff/oshin.toml standby --corner fast_hot` reads channel 0.0899 uA,
seq_ua 2.2015 uA, standby.i_ua 2.291 uA; tt and slow_cold not re-run.

## The sequencer in d_cosim (benches/seq_build.sh, benches/seq_cosim.inc)

- `benches/seq_build.sh DIR` writes DIR/oshin_seq_cosim.vvp: Icarus, top = a wrapper generated
  into DIR that instantiates oshin_seq unchanged, sets its registers once at time 0 to the
  long-standby state (synchronisers low, count 0, holds high) and sends the two holds out
  inverted.
- A deck: `.include .../benches/seq_cosim.inc`, `.param vddd` (signoff gives it),
  `Xclk clk_d oshin_clk10`, `Xseq clk_d en ready pwr_en csa_rst out_clamp oshin_seq_cosim_d`,
  and ngspice running in DIR. The clock is a digital node (d_osc at a flat 10 MHz, first rising
  edge at 50 ns, as `PULSE(0 {vddd} 50n 0.2n 0.2n 49.8n 100n)` crosses vddd/2). The variant
  `oshin_seq_cosim` with an analog clock port (through an A-to-D bridge) is kept for a clock
  source drawn as a waveform.
- Why digital: each 0.2 ns edge of an analog PULSE clock is a breakpoint, and ngspice cuts its
  step after a breakpoint to a tenth of the edge, then regrows it: about 12 timepoints an edge,
  20 000 edges a millisecond. That was most of the 24 minutes of the 1 ms ramp in release 0.1.
- Bridges: A-to-D threshold vddd/2 (10 ps), d_cosim delay 100 ps, D-to-A 0 / vddd with 1 ns
  edges; no 1 ns default delay is left. With the digital clock the solver meets a D-to-A edge
  with a step of nanoseconds; 100 ps edges then stopped the wake deck ("timestep too small" on
  ls_up's input inverter at pwr_en's rise). 1 ns is short against the clock and the level
  shifters' 1-5 ns.
- d_cosim cannot go back in time: when the solver rejects a step across an event, the Icarus
  shim prints "time reversal ... in Icarus Shim VPI!" (the digital side stays ahead by the
  rejected step, and an output it gave there may be lost). The benches treat it as an error.
  It happened at pwr_en's rise (150 ns) when a ramp deck started the chip discharged at t = 0
  with en already high, and after the clamp's release in the 100 us ramp at slow_cold with
  10 ns steps. The ramp decks now raise en at 0.5 us and ramp vdda from 1 us, and step at most
  2 ns (10 us and 100 us ramps) or 10 ns (1 ms ramp).
- The DC operating point works: XSPICE digital nodes are 0 there, which gives pwr_en = 0 V and,
  through the inverted hold lines, csa_rst = out_clamp = vddd: the standby state, no `uic`.
- Trap: with the .vvp file missing, ngspice prints "Unable to open input file" and "mismatched
  XSPICE/co-simulator input counts: 3/0", keeps the DC levels for ever and exits 0. The wake
  bench must stop on seq_build.sh's exit status and check that its csa_rst measurement ran.
- Shown by a scratch deck (10 MHz clock, en at 0, ready at 2 us, a 0.3 us ready drop at 12 us,
  en low at 20 us), at vddd 1.2 V and 1.08 V: pwr_en up 0.150 us, csa_rst down 6.150 us,
  out_clamp down 8.150 us, holds back 12.250 us, re-run 16.450 / 18.450 us, pwr_en down
  20.150 us, holds back 20.250 us: every edge on its expected clock edge.

## Power-on: the bias cell's `ready` (cells/bias.sch; review of release 0.1, R6)

ready = NOR(xrd, cmp_b), 3.3 V logic, shifted down by ls_down to the sequencer, which clears
its count while ready is low. Both conditions must hold:

- **The reference current is up and settled** (xrd low): MR2, a 0.3x copy of the reference
  diode MN1, against the weak pull-up MR1 (0.3/30 u, about 1 uA). CRD, 1.2 pF from vdda to xrd,
  delays the fall: after enable the beta multiplier overshoots (69 % at 0.1 us, tt), and MR2
  needs 0.3-0.5 us to pull xrd down, by which time the current is back within a few % of its
  settled value. No circuit here compares the current with an independent reference to a few %
  (the only references on the chip are this current and voltages made from it); the condition
  is met by the delay, and the startup bench prints how far the current is off when ready rises
  (`ready_iref_pct`).
- **vdda is above its threshold** (cmp_b low): RH + RT + RB (rppd, 0.5 um wide, about 510 kOhm,
  6 uA at 3.3 V, switched off in standby by MVR) make tap = vdda x RB/(RH+RT+RB); a PMOS pair
  MCA/MCB (10/2 u, tail MCT 5 uA from pb, NMOS mirror load) compares tap with nb, MN1's gate:
  Vth + 1/(k'R) of the beta multiplier, 1.04-1.07 V at every corner (a DC sweep of the cell).
  MG (NMOS, its load MGL from pb) turns the comparator's output cmp (0 to about 1.9 V) into
  cmp_b. While cmp is high MH shorts RH: the falling threshold is about 5 % lower.
- Power-up defaults: CRD and CCB (0.1 pF) tie xrd and cmp_b to vdda for fast edges, and MGW
  (0.3/30 u) pulls cmp_b up, so on a vdda ramp from zero ready stays low until the bias drives
  both nodes (before this, ready rose at vdda 0.65-0.87 V: doc/failures.md).
- Standby (pwr_en_a low): MVR cuts the divider, pb at vdda cuts MCT and MGL, MCP holds cmp at 0,
  MGP holds cmp_b at vdda: no static path. The whole bias cell draws 0.38 nA at tt and 0.60 nA
  at fast_hot in standby (scratch transient, 70 us with en low).

Figures (startup bench: `signoff sim signoff/oshin.toml startup --corner C`; thresholds from a
ramp 0 to 3.6 V in 30 us and back to 2.0 V in 30 us; ready after enable with vdda present):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ready rises at vdda (V) | 2.708 | 2.714 | 2.738 |
| ready falls at vdda (V) | 2.561 | 2.564 | 2.592 |
| hysteresis (mV) | 147 | 150 | 146 |
| ready after enable (us) | 0.419 | 0.448 | 0.334 |
| reference current at ready's rise, against settled (%) | +1.8 | +2.3 | +2.6 |
| start-up (t_us, 1 % band) | 0.475 | 0.535 | 0.413 |

csa_sat: with the detector returning to vdda (review R4) a vdda ramp carries `in` up with it,
so `in` starts high (as from standby) and the closed reset brings it down to its level; the
ramp rows are met with the sat flag disconnected from bias (its input is gone; see the wake
benches below), so the flag is no longer needed: it was then removed from csa_bias.

## The wake and ramp benches (benches/wake.py; review of release 0.1, R6 and R7)

Four command benches, one run each a corner, which signoff runs in parallel threads: `wake`
(decks settled and wake) and `ramp10`, `ramp100`, `ramp1000` (decks settled and rampT). The
settled deck is the reference of every row (R7): a run that starts from the enabled, settled
operating point (as the specification's Wake-up allows): the operating point found with the
reset closed, then again with it open, starting from the first; baseline, CSA output and `in`
averaged over 0.5-1 us, and the 1 pC reference pulse at 1 us; the deck fails unless the
baseline over 0.1-0.5 us equals that over 0.5-1 us within 0.01 % of full scale (the run starts
settled). Until release 0.4 the deck ran 200 us from the closed reset instead (reset opened at
0.2 us, averages over 199.5-200 us, pulse at 200 us): 5.6 minutes at tt against 36 s, and the
same baseline, CSA output and `in` within 0.1 uV and full scale within 0.03 % (ramp10 at tt,
`signoff sim signoff/oshin.toml ramp10 --corner tt`, the two versions of benches/wake.py).
Each ramp bench runs its own settled deck (benches share no results). The ramp decks start the chip discharged (uic) with vddd present, raise en at
0.5 us and ramp vdda from 0 to vdd from 1 us; times below are from the start of the ramp.

Figures (`signoff sim signoff/oshin.toml BENCH --corner C`, schematic netlists), tt /
slow_cold / fast_hot:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| wake: baseline at 10 us (% FS), row wake_baseline | 6.1e-5 | 9.8e-4 | 4.4e-5 |
| wake: gain at 10 us (%), row wake_gain | 0.032 | 0.032 | 0.061 |
| wake: CSA output at 10 us against settled (mV), row wake_csa_settled | 8.49 | 12.49 | 5.84 |
| wake: ready / csa_rst / out_clamp (us after en) | 0.54 / 4.65 / 6.65 | 0.58 / 4.75 / 6.75 | 0.45 / 4.55 / 6.55 |
| wake: `in` at the reset's release against settled (mV) | 0.005 | 0.010 | 0.005 |
| full scale, settled deck (mV) | 1015.9 | 921.4 | 1131.5 |
| ramp10: baseline 10 us after the ramp (% FS), row wake_ramp10 | 0.00069 | 0.00040 | 0.00086 |
| ramp10: ready at (us / vdda V) | 8.25 / 2.722 | 9.09 / 2.727 | 7.64 / 2.752 |
| ramp10: csa_rst / out_clamp (us) | 12.35 / 14.35 | 13.25 / 15.25 | 11.75 / 13.75 |
| ramp10: CSA output at the measure / `in` at the reset's release, against settled (mV) | 5.19 / 0.004 | 9.58 / 0.006 | 2.73 / 0.004 |
| ramp100: baseline (% FS), row wake_ramp100 | 0.149 | 0.032 | 0.233 |
| ramp100: ready at (us / vdda V) | 81.84 / 2.701 | 90.19 / 2.706 | 75.86 / 2.731 |
| ramp100: CSA output / `in` (as ramp10) (mV) | 1.46 / 1.55 | 5.17 / 0.55 | 2.18 / 2.48 |
| ramp1000: baseline (% FS), row wake_ramp1000 | 0.075 | 0.039 | 0.069 |
| ramp1000: ready at (us / vdda V) | 817.1 / 2.696 | 900.5 / 2.702 | 757.4 / 2.727 |
| ramp1000: CSA output / `in` (as ramp10) (mV) | 0.94 / 2.01 | 0.004 / 0.94 | 1.14 / 3.05 |

With release 0.4's ls_up, `signoff sim signoff/oshin.toml wake --corner tt` (csa_core
extracted) reads baseline 0.00326 % FS, gain 0.0302 %, CSA output 8.765 mV from its settled
level, ready / csa_rst / out_clamp at 0.540 / 4.651 / 6.651 us after en (5.4 minutes); the 1 ms
ramp bench at tt reads baseline 0.0715 % FS (`signoff sim signoff/oshin.toml ramp1000 --corner
tt`, 26.1 minutes of its 30). Other corners not re-run.

Run time of each bench a corner (CPU seconds of `signoff sim`, one ngspice thread, at the
schematic, on a machine shared with other runs):

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| wake | 147 | 137 | 144 |
| ramp10 | 167 | 178 | 164 |
| ramp100 | 282 | 276 | 290 |
| ramp1000 | 418 | 425 | 426 |

In release 0.1 the one wake bench took about 35 minutes a corner, 24 of them the 1 ms ramp with
an analog clock and 20 ns steps. Each bench is given 30 minutes (`minutes`), for the extracted
CSA core's capacitors to come.

## ls_up and ls_down (cells/ls_up.sch, cells/ls_down.sch)

ls_up, drawn left to right as its stages: the vddd-absent detector (node d), the input inverter
on vddd (ab = not a), the latch, the output inverter (y = not x). Latch: Mn1 (a) and Mn2 (ab),
4/0.45, pull x and xb down against the weak cross-coupled loads Mp1, Mp2 (0.3/2): W/L ratio 59;
xb = not x also through Mn4. No static current through the latch in either state.

vddd absent (design review DR6): a = 0 and ab = 0, so no input holds the latch. A zero-current
default is not possible here: with vdda up and vddd down every input is 0 V, and a 1.2 V level
cannot turn off a PMOS from vdda, so some device that pulls toward the default conducts whenever
it is not overridden. The detector: the chain Mpd1-5 (diode part, gates at s) and Mpw1-5
(switch part, gates at vddd), each part 0.3/50 built from five 0.3/10, runs from vdda into d;
Mdl (gate vddd) holds d at vssa while vddd is present, and the chain then carries a few nA
(Vsg of the switch part = s - vddd, near threshold). With vddd absent Mdl is off, the chain and
Cd (MIM, 3 x 3 um, about 14 fF from vdda) pull d up, Mnd (1/0.45, gate d) pulls xb low against
Mp2, Mp1 pulls x high, and the latch rests at y = 0 (the standby state of pwr_en; Mn4 holds it)
with no current once d is at vdda. Cd makes d follow a vdda ramp at once, so the default holds
from the start of a ramp with vddd absent.

Why d and not x (release 0.4): the chain used to pull x itself up. x swings 3.3 V in about 2 ns
at each edge; the kit's PMOS model is quasi-static, so the charge of a 10 um channel (16 fF of
oxide a device) jumps to its terminals at once, and the joints between the devices (about
0.2 fF of junction each) took it: the joint next to x fell to -5 V at every rising edge and a
wave of such swings ran down the chain, which stopped transients ("timestep too small") at some
temperatures and step sequences (doc/failures.md, "Temperature between the corners"). d is
static in use: no device of the chain sees an edge. The price: the chain's nA now flow with y
low as well as high (before, only with y high), so all three shifters draw them in standby
instead of two: +14 nA at fast_hot ("Standby current with the sequencer" above).

Figures (`signoff sim signoff/oshin.toml ls_up --corner tt,slow_cold,fast_hot,slow_hot,fast_cold
-j 2`; the ls_up bench, benches/ls_up.spice: 0.5 pF on y, 1 ns input edges):

| figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| a up -> y up (ns), t_up_ns | 1.449 | 1.928 | 1.150 | 2.181 | 1.008 |
| a down -> y down (ns), t_down_ns | 4.537 | 5.099 | 4.262 | 6.289 | 3.277 |
| vdda current with vddd present, y high / y low (nA), i_on_na / i_off_na | 5.83 / 5.83 | 1.01 / 1.01 | 14.04 / 14.06 | 2.49 / 2.50 | 13.05 / 13.07 |
| s with vddd present (V), s_v | 2.437 | 2.212 | 2.660 | 2.221 | 2.654 |
| d with vddd present, largest over the edges (mV), d_mv | 13.4 | 14.9 | 13.3 | 14.2 | 13.1 |
| y during a 10 us vdda ramp, vddd absent (max, mV), y_ramp_mv (row ls_up_default, max 100) | 3.59 | 3.73 | 6.31 | 4.38 | 3.02 |
| y falls after vddd reaches 0 with a high (ns), t_default_ns | 365 | 665 | 228 | 706 | 181 |
| vdda current 90-100 us after vddd fell (nA), i_absent_na | 0.28 | 0.24 | 0.42 | 0.26 | 0.30 |

The last line includes the 1 TOhm shunts that the channel's [spice] options put on every node
(a few pA each). The chain on x (release 0.3), in a scratch copy of the bench without node d
on its netlist, read at tt / slow_cold / fast_hot / slow_hot / fast_cold: y during the ramp
36.7 / 13.1 / 39.8 / 31.9 / 47.2 mV, the default after vddd fell 439 / 706 / 294 / 724 / 243 ns,
the same delays within 0.04 ns (its chain current settles only microseconds after each edge, so
that copy's current windows do not compare).

ls_down (release 0.1, scratch deck on the netlists, 20 fF on its output), tt / slow_cold /
fast_hot: a up -> y up / down -> down 0.43 / 0.92, 1.05 / 1.37, 0.21 / 0.74 ns; vddd current 0.4,
0.5, 18 pA. Its vdda port ties no device (interface only).

## Product tools (tools/)

tools/wrdata.py reads wrdata text: every line must end in a newline (a cut-off last line is
rejected even when its number still parses), the same even number of numeric, finite columns
on each line, repeated scale columns equal to the first, a strictly rising scale; the first
value column is used. No header (do not `set wr_vecnames`).

- enc.py: power-law integration between points (exact for white and 1/f segments). Truncated:
  data not reaching --fmin/--fmax, or the density not fallen: extrapolating the end octave's
  log-log slope leaves more than 1e-3 of the mean square outside the range (or the slope does not
  converge), at the top and at the bottom.
- tpeak.py, undershoot.py: --t0 and --tstop required (the bench's stop). Truncated: stops before
  --tstop; maximum at the last sample or in the last 5 % of the time after T0; last sample
  further than --tail-pct of the peak from the baseline (10 % for tpeak, 0.1 % for undershoot).
  The maximum is refined by a parabola through the three top samples.

Tests (`python3 -m pytest -q tools/tests`, 134 passed, 17 s): tpeak = n tau and the peak
amplitude for n = 1 to 4, tau = 20, 82, 300 ns; undershoot of the derivative of CR-RC^n
(((n + sqrt n)/(n - sqrt n))^(n-1) e^(-2 sqrt n)) and 0 for CR-RC^n; ENC of white noise
(B(3/2, n - 1/2)/(4 pi tau)), of 1/f (K/(2n)) and of both; failures: missing, empty,
non-numeric, nan, partial line, odd columns, header, non-rising scale, blank line, last line cut
off, waveforms cut before/at/after the peak, tails not back, spectra cut below --fmax or not
fallen at either end.
