* noise: equivalent noise charge with the 280 pF, 50 nA detector (specification, Definitions:
* ENC). A 10 fC transient gives the small-charge gain A(Q)/Q; .noise gives the differential
* output noise density, written for the ENC integrator (tools/enc.py, this bench's post),
* which integrates it and divides by that gain. Default sparse solver (KLU breaks .noise).
.param qsig=10f tsig=2u
.include fixture_active.spice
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
noise v(outp,outn) Vclp dec 20 100 500meg
setplot noise1
wrdata onoise.txt onoise_spectrum
.endc
.end
