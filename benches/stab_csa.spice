* stab_csa: phase margin of the CSA feedback loop against the detector capacitance, 0 to 400 pF
* (review of release 0.3, G1: the loop must hold with no detector as well as with 280 pF).
* The loop is opened at csa_core's port pair in (detector, C1, R_T1, reset switch) and ing (the
* input device's gates), which the channel joins (review R5: no probe in the cell); every path
* round the loop (C1 from x, the follower and the tap through R_T1, the reset switch) passes
* the input device's gates. The probe sits here: Vlp (0 V) in series from in to ing, Ilp (0 A)
* into ing. Two AC runs at each capacitance: voltage injection (Vlp acmag 1), then current
* injection (Ilp acmag 1); T_v = -v(in)/v(ing), T_i = -i(Vlp)/(i(Vlp) + 1), and the loop gain
* T = (T_v T_i - 1)/(T_v + T_i + 2) (Middlebrook's double injection, the result Tian's method
* computes). The phase margin is taken at the first falling 0 dB crossing.
* Figures: pm_deg and ugf_mhz at 280 pF (the specification's row), pm0_deg and ugf0_mhz with no
* detector (0.001 pF), pm_min_deg the worst margin over 0.001, 25, 50, 100 ... 400 pF, and
* pm_rst_min_deg the worst of the reset loop (rst high: tap to in through the reset switch) at
* 0.001, 280 and 400 pF. Each point's T_v and T_i are written to loop_c<C>_v.txt and
* loop_c<C>_i.txt (frequency, real, imaginary) for doc/datasheet.py. Any AC run that does not
* make a new plot, or any point without a falling crossing, stops the sweep: the deck then
* prints no sweep figure and exits 1 (no point keeps the previous point's value).
* Detector: the APD model (benches/apd.spice), its AC return on vdda (review R4).
* DC point of the channel: csa_bias feeds csa_core's bias lines from ib (10 uA); rt_bias supplies
* vg_rt and vrefb; pz goes through R_s = 3.4 kOhm to an ideal copy of vrefb (stand-in for
* se_int's virtual ground, which sits at the replica potential); vrefb carries a 32 kOhm load to
* 1.2 V (stand-in for fd_int's reference network, ~45 uA); each ib is an ideal 10 uA (stand-in
* for the bias block's mirror outputs); rst low, then high for the reset loop.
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
* the supply's value, for the reset line's high level
let vddop = v(vdda)
set vrsthigh = "$&vddop"
* Figures are kept in variables (global), never in vectors of an earlier point's plot. A run
* that makes no new plot, or a point without a crossing, sets failed and leaves the loop.
set pmmin = 1000
set pmrmin = 1000
set failed = 0
set rstlev = low
* rst low: 280 pF first (the row), then the sweep
foreach c 280 0.001 25 50 100 150 200 250 300 350 400
  let cf = $c*1e-12
  alter c.xdet.cdet = $&cf
  alter vlp acmag=1
  alter ilp acmag=0
  set before = "$curplot"
  ac dec 40 1k 2g
  strcmp same $curplot $before
  if $same = 0
    echo "stab_csa: the voltage-injection AC run at $c pF (rst $rstlev) made no plot"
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
    echo "stab_csa: the current-injection AC run at $c pF (rst $rstlev) made no plot"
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
    echo "stab_csa: no falling 0 dB crossing of the loop gain at $c pF (rst $rstlev)"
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
  echo "stab_csa: $c pF, rst $rstlev: pm $&pm deg, ugf $&ugfm MHz"
  wrdata loop_c{$c}_v.txt tvw
  wrdata loop_c{$c}_i.txt tic
  if pm < $pmmin
    set pmmin = "$&pm"
  end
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
* rst high: the reset loop (tap to in through the reset switch)
if $failed = 0
  alter vrst dc = $vrsthigh
  set rstlev = high
  foreach c 0.001 280 400
    let cf = $c*1e-12
    alter c.xdet.cdet = $&cf
    alter vlp acmag=1
    alter ilp acmag=0
    set before = "$curplot"
    ac dec 40 1k 2g
    strcmp same $curplot $before
    if $same = 0
      echo "stab_csa: the voltage-injection AC run at $c pF (rst $rstlev) made no plot"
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
      echo "stab_csa: the current-injection AC run at $c pF (rst $rstlev) made no plot"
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
      echo "stab_csa: no falling 0 dB crossing of the loop gain at $c pF (rst $rstlev)"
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
    echo "stab_csa: $c pF, rst $rstlev: pm $&pm deg, ugf $&ugfm MHz"
    if pm < $pmrmin
      set pmrmin = "$&pm"
    end
  end
end
if $failed = 1
  echo "stab_csa: sweep stopped, no figure"
  quit 1
end
echo "pm_deg = $pm280"
echo "ugf_mhz = $ugf280"
echo "pm0_deg = $pm0"
echo "ugf0_mhz = $ugf0"
echo "pm_min_deg = $pmmin"
echo "pm_rst_min_deg = $pmrmin"
.endc
.end
