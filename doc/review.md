# Review table: the plan's faults DR1 to DR8

Each fault found by the plan's design review (design review of the plan, its table) is listed
with the test or run that answers it and its present figure. Figures come from the whole
sign-off run (`signoff run signoff/oshin.toml`, the README's results table) unless another
command is named. "Worst" is over tt, slow_cold and fast_hot. All figures are from schematic
netlists; no layout is drawn yet.

| id | fault | answered by | present figure | state |
|---|---|---|---|---|
| DR1 | se_int's amplifier and the replica, as scaled copies of the CSA amplifier, would oscillate at loop factors of 0.5 and 1 | stab_se (row stability_se) and the project's row stability_rep (stab_rep), every corner | se_int 62.7 deg worst (slow_cold); replica 62.8 deg worst (fast_hot); limit 45 | met |
| DR2 | vref through an RC filter: common-mode current drop, signal-dependent vref, slow wake | no filter in the vref path: vrefb is the replica's matched PMOS follower (cells/rt_bias.sch); the undershoot and wake benches at every corner; the fd_int common-mode current table in doc/shaper.md | undershoot 0.038 % worst (fast_hot); wake baseline 0.0009 % FS worst (slow_cold); common-mode current 33 to 56 uA a side (doc/shaper.md, by a scratch deck of the block's first cut) | met; 56.2 uA at fast_hot is 1 uA over the plan's 55 uA budget (a budget, not a limit) |
| DR3 | too little current in the CSA cascode branch and follower: poles near the crossover | stab_csa (row stability_csa), every corner | 56.2 deg worst (slow_cold), 59.3 at tt (design target 60) | met |
| DR4 | the NMOS folding-node sink's 1/f noise had no budget | the noise bench (row enc) at every corner; gm_sink/gm_in = 0.11 with rppd degeneration and 2300 um^2 of sink area against the rule's 484 um^2 (doc/csa_core.md); the per-device contribution table at fast_hot and tt, doc/noise_split.md (the noise_split bench) | ENC 0.773 fC worst (fast_hot), limit 1.0; the sink's 1/f 0.031 fC, 0.16 % of the noise power at fast_hot | met; the bias cell's 0.40 fC has no budget line (an open item in doc/noise_split.md) |
| DR5 | the output followers stay on in standby into their 20 kOhm loads | sf_buf's power-down (gate to vdda, current source off); the standby bench with both loads and the detector leakage | 0.041 uA at fast_hot; limit 10 | met for the transistor netlist; the sequencer's own vddd current is not in it yet (second review, case 3; signoff/pending) |
| DR6 | no power-on reset: a vdda ramp with en high, random flops at power-up, ls_up with vddd absent | ready from bias through ls_down, and held low while csa_core's flag sat says the CSA is saturated; the sequencer clears its count while en or ready is low (tb/run.sh: 2000 random register states); ls_up defaults low with vddd absent (doc/logic.md); startup after a ramp (startup.t_ramp_us); the wake bench's ramp cases (rows wake_ramp10, wake_ramp100, wake_ramp1000) | sequencer bench 0 failures; start-up 0.52 us worst; baseline 10 us after a vdda ramp: 1.79 % FS worst after 10 us (slow_cold), 0.92 % after 100 us, 0.63 % after 1 ms | the 10 us ramp is open (wake_ramp10 on signoff/pending); the rest met |
| DR7 | CSA output at the input level leaves the folding node without headroom: INL at slow_cold | the tap lifts the CSA output above `in` (0.27 V in this cut, which is what vdda - 0.3 V leaves at fast_hot); the headroom table at slow_cold in doc/csa_core.md; the inl bench at every corner | INL 0.029 % FS worst (slow_cold); limit 1 | met |
| DR8 | "baseline shift under rate" read as the pile-up mean | the specification's definition (quiet gaps, no event for 2 us); the rate bench on the real-number model, with the pile-up figure beside it | not built yet (release 0.3) | on signoff/pending: rate_bench |
