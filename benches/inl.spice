* inl: integral nonlinearity of the peak amplitude over 2 fC to 1 pC (specification,
* Definitions: INL). Nine charges, one transient each (the detector's pulse source is altered
* between runs, so each run starts from the last operating point); least-squares straight
* line through (Q, A(Q)) and the largest absolute residual in % of full scale, A(1 pC), are
* computed from the nine points by benches/inl_fit.py (this bench's post).
.param qsig=2f tsig=2u
.include fixture_active.spice
.control
set num_threads=1
save v(outp) v(outn)
echo "# charge_fc amplitude_v" > inl_points.txt
foreach q 2 5 10 20 50 100 200 500 1000
  let ipk = $q*1e-15/1e-9
  alter @i.xdet.isig[pulse] = [ 0 $&ipk 2u 10p 10p 990p 1 ]
  tran 0.5n 4u 0 2n
  let vd = v(outp) - v(outn)
  let amp = vecmax(vd) - mean(vd[0,10])
  echo "$q $&amp" >> inl_points.txt
end
.endc
.end
