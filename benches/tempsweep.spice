* tempsweep: the pulse and the noise at one point between the corners (review of release 0.3,
* G3: the benches must run through at any temperature of the operating range). signoff runs it
* at the tt process at each point of its rows' `at` lists (-30 to 70 C, 3.0 and 3.6 V; vddd at
* the tt corner's 1.2 V). At each point, in one deck:
*   a 100 fC pulse, the peaking time as the pulse bench measures it (tools/tpeak.py, its post);
*   a 10 fC pulse, the small-charge gain as the noise bench measures it (gain_mv_fc);
*   .noise with the reset open, integrated from 1 Hz as the noise bench does (tools/enc.py).
* Any stop (a transient that ends early, a failed measure, an operating point not found) is an
* ngspice error, which voids the point's run: the point prints no figure and its rows fail. The
* steps are the pulse and noise benches' own.
.param qsig=100f tsig=2u
.include fixture_active.spice
* the input named by .noise: a source of its own, outside the channel (only onoise is used)
Vnin nin 0 0 ac 1
Rnin nin 0 1k
.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 6u 1u 1n
let vd = v(outp) - v(outn)
wrdata pulse.txt vd
* the 10 fC pulse: the same circuit and operating point with the charge changed
alterparam qsig=10f
reset
tran 0.5n 4u 0 2n
let vd = v(outp) - v(outn)
meas tran vb avg vd from=1u to=2u
meas tran vm max vd from=2u to=4u
let gain_mv_fc = (vm - vb)*1e3/10
echo "gain_mv_fc = $&gain_mv_fc"
echo "$&gain_mv_fc" > gain_mv_fc.txt
* the noise operating point has the reset open (the PWL 0 at all times) and starts from the
* transient's last, settled state, as in the noise bench
alter @vrst[pwl] = [ 0 0 1 0 ]
noise v(outp,outn) Vnin dec 20 0.1 1g
setplot previous
wrdata onoise.txt onoise_spectrum
.endc
.end
