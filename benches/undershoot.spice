* undershoot: deepest excursion below the baseline after a 1 pC pulse, in % of the peak
* (specification, Definitions: Undershoot). The tail is followed for 60 us, several times the
* CSA decay time, so a pole-zero error shows in full; tools/undershoot.py reads the waveform.
* The same run gives the figures that the mismatch samples make statistics of (the project's
* rows offset_mismatch and gain_mismatch): the differential output at rest, the mean over the
* last half microsecond before the charge, in % of full scale (offset_pct), and the peak
* amplitude of this 1 pC pulse, the full scale itself (fs_mv).
.param qsig=1p tsig=2u
.include fixture_active.spice
.control
set num_threads=1
save v(outp) v(outn)
* at most 3 ns a step (the 1 ns of release 0.3 answered stops at the reset release whose cause
* was ls_up's default chain, doc/failures.md, "Temperature between the corners")
tran 2n 62u 1u 3n
let vd = v(outp) - v(outn)
meas tran vbase avg vd from=1.5u to=2u
meas tran vmax max vd from=2u to=8u
let fs_mv = (vmax - vbase)*1e3
let offset_pct = vbase/(vmax - vbase)*100
echo "fs_mv = $&fs_mv"
echo "offset_pct = $&offset_pct"
wrdata undershoot.txt vd
.endc
.end
