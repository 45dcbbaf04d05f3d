* inl: integral nonlinearity of the peak amplitude over 2 fC to 1 pC (specification,
* Definitions: INL). Nine charges, one transient each; least-squares straight line through
* (Q, A(Q)); the largest absolute residual in % of full scale, A(1 pC).
.param qsig=1f tsig=2u
.include fixture_active.spice
.control
set num_threads=1
save v(outp) v(outn)
let qs = vector(9)
let amp = vector(9)
compose qlist values 2f 5f 10f 20f 50f 100f 200f 500f 1p
let k = 0
foreach q 2f 5f 10f 20f 50f 100f 200f 500f 1p
  alterparam qsig=$q
  reset
  tran 0.5n 4u 0 2n
  let vd = v(outp) - v(outn)
  meas tran vb avg vd from=1u to=2u
  meas tran vm max vd from=2u to=4u
  let amp[k] = vm - vb
  let k = k + 1
end
let qs = qlist*1e15
let n = 9
let sx = sum(qs)
let sy = sum(amp)
let sxx = sum(qs*qs)
let sxy = sum(qs*amp)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let res = amp - (slope*qs + icept)
let fs = amp[8]
let inl_pct = vecmax(abs(res))/fs*100
let fs_mv = fs*1e3
echo "fs_mv = $&fs_mv"
echo "inl_pct = $&inl_pct"
.endc
.end
