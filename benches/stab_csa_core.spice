* stab_csa (csa_core's own configuration, signoff/csa_core.toml): phase margin of the CSA loop
* with the 280 pF, 50 nA detector attached, on the drawn csa_core alone (its extracted netlist,
* supplied by signoff). Its bias lines are fed by the bench: csa_bias (ib 10 uA) and rt_bias
* (vg_rt), both from their schematic netlists, which this deck includes itself. Otherwise as
* benches/stab_csa.spice: the loop opened at the port pair fo and out with Vlp (0 V) in series
* and Ilp (0 A) into out; Middlebrook's double injection (the result Tian's method computes);
* prints pm_deg and ugf_mhz. pz goes through R_s = 3.4 kOhm to an ideal copy of vrefb (se_int
* stand-in); vrefb carries 32 kOhm to 1.2 V (fd_int stand-in); the detector model returns to
* vdda (review R4); rst low.
.include ../build/cells/csa_bias.spice
.include ../build/cells/rt_bias.spice
.include apd.spice
Vdd vdda 0 {vdd}
Iib vdda ib 10u
Iibrt vdda ibrt 10u
Ven en 0 {vdd}
Xrt vdda 0 en ibrt vg_rt vrefb vrefb rt_bias
Rfd vrefb vocm 32k
Vocm vocm 0 1.2
Evg vg 0 vrefb 0 1
Rs pz vg 3.4k
Xdet in vdda apd
Vrst rst 0 0
Xb ib rst rstb vb1 nbf nbc pbc pbf pbs act vdda 0 csa_bias
Xdut in out fo pz vg_rt rstb vb1 nbf nbc pbc pbf pbs ib act vdda 0 csa_core
Vlp fo out dc 0 ac 0
Ilp 0 out dc 0 ac 0
.nodeset v(in)={vdd-0.65} v(out)={vdd-0.35} v(fo)={vdd-0.35}
.control
set num_threads=1
option method=gear
op
alter vlp acmag=1
alter ilp acmag=0
ac dec 40 1k 2g
alter vlp acmag=0
alter ilp acmag=1
ac dec 40 1k 2g
let tv = -ac1.v(fo)/ac1.v(out)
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
  echo "stab_csa: no 0 dB crossing of the loop gain found"
end
.endc
.end
