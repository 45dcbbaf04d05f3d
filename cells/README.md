# Leaf cells

One block a file, each an xschem schematic (`NAME.sch`) netlisted by `make netlists` into
`build/cells/NAME.spice` as `.subckt NAME <ports>`; that netlist is what signoff simulates.
`spice/oshin_channel.spice` is the hand-written level above them.

## How the schematics are written

- Devices from the kit's library (`sg13g2_pr/sg13_hv_nmos.sym`, `sg13_hv_pmos.sym`, `rppd.sym`,
  `cap_cmim.sym`), all 3.3 V nets on sg13_hv devices; ideal `capa.sym` only for the estimated
  wire loads, each marked as such in its comment.
- A schematic reads as a circuit (csa_core and csa_bias since release 0.4; the other cells are
  still grids of devices joined by `lab_pin.sym` labels on their pins, the review of release
  0.3's finding): wires within each stage, signal left to right, vdda along the top and vssa
  along the bottom, labels only between stages, unit arrays drawn as compact rows of separate
  devices, node voltages and branch currents (blue, an operating point at tt named in the
  sheet) beside the nets. xschem joins a wire end to any pin or wire it lands on, anywhere along
  it; crossing wires do not join. The pin points:

  | symbol (origin x, y, no rotation) | pin points |
  |---|---|
  | sg13_hv_nmos | D (x+20, y-30), G (x-20, y), S (x+20, y+30), B (x+20, y) |
  | sg13_hv_pmos | S (x+20, y-30), G (x-20, y), D (x+20, y+30), B (x+20, y) |
  | rppd, cap_cmim, capa, res | first terminal (x, y-30), second (x, y+30) |

  rppd's body is its `body=` parameter: always `body=vssa`.
- Port pins (`ipin.sym`, `opin.sym`, `iopin.sym`) stand in the file in the port order given
  below: xschem writes the subcircuit's ports in their order of appearance.
- The reason for each size stands in a text (`T {...}`) beside the device: the current, gm/ID,
  the pole or noise figure that fixed it.
- Matched devices (R_T1 and R_T2 units, mirror pairs) are separate instances, never `m=`
  copies: `m` copies share one mismatch draw.

## Interfaces

| cell | ports, in order | notes |
|---|---|---|
| `bias` | vdda vssa pwr_en_a ib_csa ib_rt ib_se ib_fd ib_sfp ib_sfn vocm ready | each ib_* sources 10 uA into its block; vocm, the fd_int output common mode; ready (3.3 V logic) high once vdda is above its power-on threshold (about 2.7 V rising, 2.56 V falling) and the reference current is up and settled (review R6; doc/logic.md) |
| `rt_bias` | vdda vssa pwr_en_a ib vg_rt vrefb vrefb_f | replica at the CSA input current density in unity feedback; vg_rt for the R_T gates; vrefb through a PMOS follower matched to se_int's. vrefb_f (the follower's source) and vrefb (the loop's sense node and the output) are the replica loop's break: the level above joins them, benches/stab_rep.spice opens them with its probe |
| `csa_core` | in ing out pz vg_rt rstb vb1 nbf nbc pbc pbf pbs nb act vdda vssa | the drawn core (layout/csa_core.tcl); in (the detector, C1, R_T1, the reset switch) and ing (the input device's gates) are joined by the level above, opened by the stability benches (release 0.4: C1 returns from x, so the follower's output is no longer a loop break and fo is gone); out is the follower's output (C2, the tap divider); rstb low closes the reset switch (tap to in); vb1 nbf nbc pbc pbf pbs are bias voltages from csa_bias; nb is the ib_csa line (gate of csa_bias's ib diode) for the tap sink; act low (standby) pulls x to vdda |
| `csa_bias` | ib rst rstb vb1 nbf nbc pbc pbf pbs act vdda vssa | csa_core's bias: takes the 10 uA of ib_csa; rst high gives rstb low; nbf, pbf and pbs (the follower's source, release 0.4) reach csa_core through RC filters, bypassed while rst is high; act low in standby. The saturation flag of release 0.1 (sat) is retired: bias's power-on condition holds ready (review R6) |
| `se_int` | pz se se_f clamp ib vdda vssa | clamp high shorts C_i1 and the ib filter's resistor (release 0.3: the sink mirror's gates take ib through a 200 kHz RC, doc/shaper.md). se_f (the follower output) and se (the feedback network and the output) are the loop's break: the level above joins them, benches/stab_se.spice opens them with its probe |
| `fd_int` | se vrefb outp_i outn_i oap oan vocm clamp ib vdda vssa | clamp high shorts outp_i to outn_i, the two virtual grounds and the two first-stage outputs to each other (differential: the CMFB keeps running). oap, oan (the output-stage drains) and outp_i, outn_i (the outputs with the networks and the CMFB sense) are the loop's break: the level above joins each pair, benches/stab_fd.spice opens them with its probes |
| `sf_buf` | in out pwr_en_a ib vdda vssa | one per output, load 10 pF in parallel with 20 kOhm |
| `ls_up` | a y vddd vdda vssa | 1.2 V to 3.3 V; no static current through the latch; its vddd-absent detector (a nA chain into a static node d, 1-14 nA by corner) puts y at 0 when vddd is absent (DR6; doc/logic.md) |
| `ls_down` | a y vdda vddd vssa | 3.3 V to 1.2 V, for ready |

Common rules:
- Bias: every `ib` port receives 10 uA sourced by `bias` (a PMOS mirror output there). The block
  takes it in a diode-connected NMOS to vssa and mirrors it inside. The pin sits between 0.5 V
  and vdda - 0.5 V. In standby `ib` carries no current and the block has no other current path.
  Where a line's noise reaches the output (se_int's ib_se, doc/noise_split.md), the mirror's
  gates take it through an RC filter (rppd and MIM, no DC current) whose resistor a switch
  shorts while the block's hold (`clamp`) is high, so the wake-up is not slowed.
- Control inputs (`pwr_en_a`, `rst`, `clamp`) are 3.3 V logic, high active, from `ls_up`.
- DC levels: the CSA input, its tap, the se_int virtual ground and the replica input all sit at
  vdda - Vsg of a PMOS common-source input device at the CSA input's current density (about 2.0 V
  at slow_cold, 2.6 V at tt, 3.0 V at fast_hot); `se` and `vrefb` sit there too (each amplifier's
  output is a matched PMOS follower inside its own loop).
- Polarity: positive charge into `in` gives a negative step at `out`, a positive pulse at `se`
  and outp - outn > 0.
