* enc_cdet: ENC against detector capacitance, for the datasheet's curve at -20 C beside the
* prototype's measured line ("Development of a charge-sensitive preamplifier for the readout of
* avalanche photodiodes", chapter 8, Measurement results, section 8.3.3, Noise, equation 8.6:
* ENC(-20 C) = (2486 +- 72) e- + (6.5 +- 0.8) e-/pF x Cdet). signoff runs it at tt and -20 C
* (its rows' `at`), the 50 nA leakage and the outputs' loads as in every channel bench.
* For each detector capacitance of the list, in its order, a 10 fC pulse (the small-charge
* gain); then, with the reset open, .noise at each capacitance (the DC point does not depend on
* Cdet). Files, in the run folder: cdet_list.txt (the list, written first), pulse_c<C>.txt
* (time from 1 us, differential output) and onoise_c<C>.txt (the spectrum). The post,
* benches/enc_cdet.py, reads them all, takes each gain with tools/tpeak.py's checks and each
* ENC with tools/enc.py (from 1 Hz, as the noise bench), and prints figures only when every
* point of the list is there. A transient that ends early ends the sweep at once: no later
* point and no .noise is run, and the post names the point where it stopped.
.param qsig=10f tsig=2u
.include fixture_active.spice
* the input named by .noise: a source of its own, outside the channel (only onoise is used)
Vnin nin 0 0 ac 1
Rnin nin 0 1k
.control
set num_threads=1
* the detector capacitances in pF: any list, in any order; 0.001 stands for no detector
set cdets = ( 0.001 50 100 150 200 250 280 300 350 400 )
echo "$cdets" > cdet_list.txt
save v(outp) v(outn)
set done = 1
foreach c $cdets
  let cf = $c*1e-12
  alter c.xdet.cdet = $&cf
  tran 0.5n 4u 1u 2n
  let tend = time[length(time)-1]
  if tend < 3.999u
    echo "enc_cdet: the transient at Cdet = $c pF stopped at $&tend s; the sweep ends here"
    set done = 0
    break
  end
  let vd = v(outp) - v(outn)
  wrdata pulse_c{$c}.txt vd
end
if $done = 1
* the noise operating point has the reset open (the PWL 0 at all times) and starts from the
* last transient's settled state, as in the noise bench
  alter @vrst[pwl] = [ 0 0 1 0 ]
  save all
  foreach c $cdets
    let cf = $c*1e-12
    alter c.xdet.cdet = $&cf
    noise v(outp,outn) Vnin dec 20 0.1 1g
    setplot previous
    wrdata onoise_c{$c}.txt onoise_spectrum
  end
end
.endc
.end
