* noise: equivalent noise charge with the 280 pF, 50 nA detector (specification, Definitions:
* ENC). A 10 fC transient gives the small-charge gain A(Q)/Q; .noise gives the differential
* output noise density, written for the ENC integrator (tools/enc.py, this bench's post),
* which integrates it and divides by that gain. Default sparse solver (KLU breaks .noise).
* Band: from 1 Hz (a one-second observation; specification, Definitions: ENC; review of
* release 0.1, R8) to 1 GHz, declared to the integrator as --band-low 1. The reference paths
* into fd_int (vrefb, se_int's virtual ground, their bias lines and the poly resistors carrying
* the common-mode current) are DC-coupled, so their 1/f noise reaches the output down to DC and
* its integral has no floor: below 1 Hz it is baseline drift. The spectrum starts at 0.1 Hz,
* and the post prints the figure from 0.1 Hz beside the row's (enc_0p1hz_fc, not a row).
* The ENC against detector capacitance is the enc_cdet bench's (benches/enc_cdet.spice).
.param qsig=10f tsig=2u
.include fixture_active.spice
* the input named by .noise: a source of its own, outside the channel (only onoise is used)
Vnin nin 0 0 ac 1
Rnin nin 0 1k
.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 4u 0 2n
let vd = v(outp) - v(outn)
meas tran vb avg vd from=1u to=2u
meas tran vm max vd from=2u to=4u
let gain_mv_fc = (vm - vb)*1e3/10
echo "gain_mv_fc = $&gain_mv_fc"
echo "$&gain_mv_fc" > gain_mv_fc.txt
* the noise operating point has the reset open: the PWL is made 0 at all times, and that
* operating point starts from the transient's last, settled state
alter @vrst[pwl] = [ 0 0 1 0 ]
save all
noise v(outp,outn) Vnin dec 20 0.1 1g
* the spectrum is the plot made just before the integrated noise (the current one)
setplot previous
wrdata onoise.txt onoise_spectrum
.endc
.end
