* stab_se: phase margin of the se_int loop (Tian's method). The channel joins se_int's follower
* output se_f to se (spice/oshin_channel.spice); here the pair is opened by the probe Vlp (0 V,
* se_f to se) and Ilp (0 A into se), which live in this bench, not in the cell (review R5).
* The CSA is stood in for: an ideal source behind C2 = 24 pF, and R_T2 = 1.6 MOhm / 3 from a tap at
* the CSA input potential (a diode-connected copy of se_int's input device at the same current
* density, 250 uA). se is loaded by the real fd_int (vrefb set to se's DC level, vocm 1.2 V) and
* fd_int's outputs by 0.5 pF each (sf_buf gates and wiring).
* Tian: run 1 injects 1 V at Vlp (Tv = -v(sfo)/v(se)), run 2 injects 1 A at Ilp (Ti = -i/(i+1));
* T = (Tv Ti - 1)/(Tv + Ti + 2). Prints pm_deg at the loop gain's 0 dB crossing.
Vdd vdda 0 {vdd}
Iib1 vdda ib1 10u
Iib2 vdda ib2 10u
Vcl clamp 0 0
XMr tap tap vdda vdda sg13_hv_pmos w=1000u l=0.5u ng=100 m=1
Ir tap 0 250u
Vout out 0 dc {vdd} ac 0
C2 out pz 24p
Rt2 tap pz 533k
xdut pz se sfo clamp ib1 vdda 0 se_int
Vlp sfo se 0
Ilp 0 se 0
Vref vrefb 0 2.6
Vcm vocm 0 1.2
xfd se vrefb outp_i outn_i outp_i outn_i vocm clamp ib2 vdda 0 fd_int
Clp outp_i 0 0.5p
Cln outn_i 0 0.5p
.control
set num_threads=1
op
let vr = v(se)
alter vref dc = vr
op
alter @vlp[acmag]=1
alter @ilp[acmag]=0
ac dec 50 1e3 1e10
let tv = -v(sfo)/v(se)
set pv = $curplot
alter @vlp[acmag]=0
alter @ilp[acmag]=1
ac dec 50 1e3 1e10
let iv = i(vlp)
let ti = -iv/(iv+1)
let tvv = {$pv}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let n = length(tdb)
let k = 0
let found = 0
while k < n - 1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let fr = tdb[k]/(tdb[k]-tdb[k+1])
        let phc = tph[k] + fr*(tph[k+1]-tph[k])
        let found = 1
        let kc = k
      end
    end
  end
  let k = k + 1
end
if found = 1
  let pm = 180 + phc
  let fcm = 1e-6*real(frequency[kc] + fr*(frequency[kc+1]-frequency[kc]))
  echo "pm_deg = $&pm"
  echo "stab_se: crossover at $&fcm MHz"
else
  echo "stab_se: loop gain never crosses 0 dB"
end
.endc
.end
