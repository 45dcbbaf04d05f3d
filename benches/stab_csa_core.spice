* stab_csa (csa_core's own configuration, signoff/csa_core.toml): phase margin of the CSA loop
* on the drawn csa_core alone (its extracted netlist, supplied by signoff), with the 280 pF,
* 50 nA detector attached (pm_deg, ugf_mhz: the specification's row) and with no detector
* (0.001 pF: pm0_deg, ugf0_mhz; review of release 0.3, G1). Its bias lines are fed by the bench:
* csa_bias (ib 10 uA) and rt_bias (vg_rt), both from their schematic netlists, which this deck
* includes itself. Otherwise as benches/stab_csa.spice: the loop opened at the port pair in and
* ing (the input device's gates) with Vlp (0 V) in series and Ilp (0 A) into ing; Middlebrook's
* double injection (the result Tian's method computes); a run that makes no plot or a point
* without a falling 0 dB crossing stops the deck with no figure (exit 1). pz goes through
* R_s = 3.4 kOhm to an ideal copy of vrefb (se_int stand-in); vrefb carries 32 kOhm to 1.2 V
* (fd_int stand-in); the detector model returns to vdda (review R4); rst low.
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
Xdut in ing out pz vg_rt rstb vb1 nbf nbc pbc pbf pbs ib act vdda 0 csa_core
Vlp in ing dc 0 ac 0
Ilp 0 ing dc 0 ac 0
.nodeset v(in)={vdd-0.65} v(ing)={vdd-0.65} v(out)={vdd-0.5}
.control
set num_threads=1
option method=gear
op
* Figures are kept in variables (global), never in vectors of an earlier point's plot. A run
* that makes no new plot, or a point without a crossing, sets failed and leaves the loop.
set failed = 0
set rstlev = low
foreach c 280 0.001
  let cf = $c*1e-12
  alter c.xdet.cdet = $&cf
  alter vlp acmag=1
  alter ilp acmag=0
  set before = "$curplot"
  ac dec 40 1k 2g
  strcmp same $curplot $before
  if $same = 0
    echo "stab_csa (csa_core): the voltage-injection AC run at $c pF (rst $rstlev) made no plot"
    set failed = 1
    break
  end
  set pv = "$curplot"
  let tvc = -v(in)/v(ing)
  alter vlp acmag=0
  alter ilp acmag=1
  set before = "$curplot"
  ac dec 40 1k 2g
  strcmp same $curplot $before
  if $same = 0
    echo "stab_csa (csa_core): the current-injection AC run at $c pF (rst $rstlev) made no plot"
    set failed = 1
    break
  end
  let iac = i(vlp)
  let tic = -iac/(iac + 1)
  let tvw = {$pv}.tvc
  let t = (tvw*tic - 1)/(tvw + tic + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fr = real(frequency)
* first falling 0 dB crossing, interpolated on log frequency, from this point's two runs only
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
  if ic < 1
    echo "stab_csa (csa_core): no falling 0 dB crossing of the loop gain at $c pF (rst $rstlev)"
    set failed = 1
    break
  end
  let a1 = tdb[ic-1]
  let a2 = tdb[ic]
  let w = a1/(a1 - a2)
  let ugf = exp(ln(fr[ic-1]) + (ln(fr[ic]) - ln(fr[ic-1]))*w)
  let phu = tph[ic-1] + (tph[ic] - tph[ic-1])*w
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "stab_csa (csa_core): $c pF, rst $rstlev: pm $&pm deg, ugf $&ugfm MHz"
  strcmp k $c "280"
  if $k = 0
    set pm280 = "$&pm"
    set ugf280 = "$&ugfm"
  end
  strcmp k $c "0.001"
  if $k = 0
    set pm0 = "$&pm"
    set ugf0 = "$&ugfm"
  end
end
if $failed = 1
  echo "stab_csa (csa_core): stopped, no figure"
  quit 1
end
echo "pm_deg = $pm280"
echo "ugf_mhz = $ugf280"
echo "pm0_deg = $pm0"
echo "ugf0_mhz = $ugf0"
.endc
.end
