* stab_fd: phase margins of fd_int's differential-mode loop and common-mode (CMFB) loop,
* Tian's method with the loops broken at the probes Vlpp/Vlpn (0 V) and Ilpp/Ilpn (0 A)
* between the output stage (fd_int's ports oap, oan) and the outputs (outp_i, outn_i: the MFB
* networks and the CMFB sense). The channel joins those port pairs; the probes live in this
* bench, not in the cell (review R5).
* DM: the two probes are driven in antiphase; CM: in phase. Run 1 injects voltage
* (Tv = -(va_p -/+ va_n)/(vb_p -/+ vb_n)), run 2 current (Ti = -i/(i+1) with i the DM or CM probe
* current); T = (Tv Ti - 1)/(Tv + Ti + 2).
* Sources as in the channel: se from se_int (CSA stood in by an ideal source behind C2 = 24 pF and
* R_T2 to a tap at the CSA input potential, a diode copy of se_int's input device), vrefb an
* ideal source at se's DC level, vocm 1.2 V; outputs through both sf_buf into 10 pF || 20 kOhm.
Vdd vdda 0 {vdd}
Iib1 vdda ib1 10u
Iib2 vdda ib2 10u
Iib3 vdda ib3 10u
Iib4 vdda ib4 10u
Vcl clamp 0 0
Ven en 0 {vdd}
XMr tap tap vdda vdda sg13_hv_pmos w=1000u l=0.5u ng=100 m=1
Ir tap 0 250u
Vout out 0 dc {vdd} ac 0
C2 out pz 24p
Rt2 tap pz 533k
xse pz se se clamp ib1 vdda 0 se_int
Vref vrefb 0 2.6
Vcm vocm 0 1.2
xdut se vrefb outp_i outn_i oap oan vocm clamp ib2 vdda 0 fd_int
Vlpp oap outp_i 0
Vlpn oan outn_i 0
Ilpp 0 outp_i 0
Ilpn 0 outn_i 0
xbp outp_i outp en ib3 vdda 0 sf_buf
xbn outn_i outn en ib4 vdda 0 sf_buf
Rlp outp 0 20k
Clp outp 0 10p
Rln outn 0 20k
Cln outn 0 10p
.control
set num_threads=1
op
let vr = v(se)
alter vref dc = vr
op
* differential mode
alter @vlpp[acmag]=1
alter @vlpn[acmag]=1
alter @vlpn[acphase]=180
alter @ilpp[acmag]=0
alter @ilpn[acmag]=0
ac dec 50 1e3 1e10
let tv = -(v(oap)-v(oan))/(v(outp_i)-v(outn_i))
set pdv = $curplot
alter @vlpp[acmag]=0
alter @vlpn[acmag]=0
alter @ilpp[acmag]=1
alter @ilpn[acmag]=1
alter @ilpn[acphase]=180
ac dec 50 1e3 1e10
let iv = (i(vlpp)-i(vlpn))/2
let ti = -iv/(iv+1)
let tvv = {$pdv}.tv
let tdm = (tvv*ti - 1)/(tvv + ti + 2)
set pdm = $curplot
* common mode
alter @vlpp[acmag]=1
alter @vlpn[acmag]=1
alter @vlpn[acphase]=0
alter @ilpp[acmag]=0
alter @ilpn[acmag]=0
alter @ilpn[acphase]=0
ac dec 50 1e3 1e10
let tv = -(v(oap)+v(oan))/(v(outp_i)+v(outn_i))
set pcv = $curplot
alter @vlpp[acmag]=0
alter @vlpn[acmag]=0
alter @ilpp[acmag]=1
alter @ilpn[acmag]=1
ac dec 50 1e3 1e10
let iv = (i(vlpp)+i(vlpn))/2
let ti = -iv/(iv+1)
let tvv = {$pcv}.tv
let tcm = (tvv*ti - 1)/(tvv + ti + 2)
let tdm = {$pdm}.tdm
* phase at the 0 dB crossing of each loop gain
let j = 0
while j < 2
  if j = 0
    let t = tdm
  else
    let t = tcm
  end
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
    let t0 = tdb[0]
    if j = 0
      echo "pm_dm_deg = $&pm"
      echo "stab_fd: DM crossover at $&fcm MHz, loop gain $&t0 dB at 1 kHz"
    else
      echo "pm_cm_deg = $&pm"
      echo "stab_fd: CM crossover at $&fcm MHz, loop gain $&t0 dB at 1 kHz"
    end
  else
    echo "stab_fd: loop $&j gain never crosses 0 dB"
  end
  let j = j + 1
end
.endc
.end
