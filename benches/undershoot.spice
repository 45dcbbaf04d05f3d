* undershoot: deepest excursion below the baseline after a 1 pC pulse, in % of the peak
* (specification, Definitions: Undershoot). The tail is followed for 60 us, several times the
* CSA decay time, so a pole-zero error shows in full; tools/undershoot.py reads the waveform.
.param qsig=1p tsig=2u
.include fixture_active.spice
.control
set num_threads=1
save v(outp) v(outn)
tran 2n 62u 1u 1n
let vd = v(outp) - v(outn)
wrdata undershoot.txt vd
.endc
.end
