* stab_rep: phase margin of the rt_bias replica loop (unity feedback, its own compensation, DR1)
* The channel joins rt_bias's follower source vrefb_f to vrefb (spice/oshin_channel.spice); here
* the pair is opened by the probe, which lives in this bench, not in the cell (review R5): Vlp
* (0 V) from vrefb_f to vrefb, Ilp (0 A) into vrefb. Two AC runs: voltage injection (Vlp acmag 1),
* then current injection (Ilp acmag 1); T_v = -v(fs)/v(vrefb), T_i = -i(Vlp)/(i(Vlp) + 1), and the
* loop gain T = (T_v T_i - 1)/(T_v + T_i + 2) (Middlebrook's double injection, the result Tian's
* method computes). Prints pm_deg (phase margin at the first 0 dB crossing) and ugf_mhz.
* Load on vrefb: 32 kOhm to 1.2 V and 1 pF (stand-in for fd_int's reference network, ~45 uA DC);
* vg_rt drives the four R_T unit gates of csa_core (their capacitance is small against Crt).
* ib is an ideal 10 uA (stand-in for the bias block's mirror output); pwr_en_a high.
Vdd vdda 0 {vdd}
Iib vdda ib 10u
Ven en 0 {vdd}
Xdut vdda 0 en ib vg_rt vrefb fs rt_bias
Vlp fs vrefb 0
Ilp 0 vrefb 0
Rfd vrefb vocm 32k
Vocm vocm 0 1.2
Cfd vrefb 0 1p
.control
set num_threads=1
option method=gear
op
alter @vlp[acmag]=1
alter @ilp[acmag]=0
ac dec 40 1k 2g
alter @vlp[acmag]=0
alter @ilp[acmag]=1
ac dec 40 1k 2g
let tv = -ac1.v(fs)/ac1.v(vrefb)
let ia2 = i(vlp)
let ti = -ia2/(ia2 + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fr = real(frequency)
* first 0 dB crossing (falling), interpolated on log frequency
let ic = -1
let i = 1
while i < length(tdb)
  if ic < 0
    if tdb[i-1] >= 0
      if tdb[i] < 0
        let ic = i
      end
    end
  end
  let i = i + 1
end
if ic > 0
  let a1 = tdb[ic-1]
  let a2 = tdb[ic]
  let w = a1/(a1 - a2)
  let ugf = exp(ln(fr[ic-1]) + (ln(fr[ic]) - ln(fr[ic-1]))*w)
  let phu = tph[ic-1] + (tph[ic] - tph[ic-1])*w
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
else
  echo "stab_rep: no 0 dB crossing of the loop gain found"
end
.endc
.end
