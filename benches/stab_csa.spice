* stab_csa: phase margin of the CSA feedback loop with the 280 pF, 50 nA detector attached
* The loop is broken in place at csa_core's stability probe: Vlp (0 V) in series between the
* follower source and out, Ilp (0 A) into out. Two AC runs: voltage injection (Vlp acmag 1), then
* current injection (Ilp acmag 1); T_v = -v(ofol)/v(out), T_i = -i(Vlp)/(i(Vlp) + 1), and the loop
* gain T = (T_v T_i - 1)/(T_v + T_i + 2) (Middlebrook's double injection, the result Tian's method
* computes). Prints pm_deg (phase margin at the first 0 dB crossing) and ugf_mhz.
* DC point of the channel: rt_bias supplies vg_rt and vrefb; pz goes through R_s = 3.4 kOhm to an
* ideal copy of vrefb (stand-in for se_int's virtual ground, which sits at the replica potential);
* vrefb carries a 32 kOhm load to 1.2 V (stand-in for fd_int's reference network, ~45 uA);
* each ib is an ideal 10 uA (stand-in for the bias block's mirror outputs); rst low.
Vdd vdda 0 {vdd}
Iib vdda ib 10u
Iibrt vdda ibrt 10u
Ven en 0 {vdd}
Xrt vdda 0 en ibrt vg_rt vrefb rt_bias
Rfd vrefb vocm 32k
Vocm vocm 0 1.2
Evg vg 0 vrefb 0 1
Rs pz vg 3.4k
Cdet in 0 280p
Ileak vdda in 50n
Vrst rst 0 0
Xdut in out pz sat vg_rt rst ib vdda 0 csa_core
.nodeset v(in)={vdd-0.65} v(out)={vdd-0.35} v(xdut.tap)={vdd-0.65} v(xdut.x)={vdd-1.0} v(xdut.f)=0.9
.control
set num_threads=1
option method=gear
op
alter @v.xdut.vlp[acmag]=1
alter @i.xdut.ilp[acmag]=0
ac dec 40 1k 2g
alter @v.xdut.vlp[acmag]=0
alter @i.xdut.ilp[acmag]=1
ac dec 40 1k 2g
let tv = -ac1.v(xdut.ofol)/ac1.v(out)
let ia2 = i(v.xdut.vlp)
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
  echo "stab_csa: no 0 dB crossing of the loop gain found"
end
.endc
.end
