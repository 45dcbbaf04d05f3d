* pulse: peaking time and gain at 100 fC (specification, Definitions: Peaking time, Peak
* amplitude). The charge starts at tsig = 2 us, after the operating point; the differential
* output is written for the peaking-time extractor (tools/tpeak.py, run as this bench's post).
.param qsig=100f tsig=2u
.include fixture_active.spice
.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 6u 1u 1n
let vd = v(outp) - v(outn)
meas tran vbase avg vd from=1u to=2u
meas tran vmax max vd from=2u to=6u
let gain_mv_fc = (vmax - vbase)*1e3/100
echo "gain_mv_fc = $&gain_mv_fc"
wrdata pulse.txt vd
.endc
.end
