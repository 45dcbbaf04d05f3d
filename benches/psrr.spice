* psrr: supply rejection of the channel from vdda (review of release 0.1, R4). The detector's
* 280 pF returns to vdda, the input device's source rail (benches/apd.spice), as in every
* channel bench; each output 10 pF || 20 kOhm. The operating point is taken with the CSA reset
* closed and the transient opens it, as in fixture_active (whose vdda is a plain source: this
* deck needs a stepped one, so it writes the same lines itself).
*
* Three analyses, in this order:
* 1. transient to 4 us (reset open at 0.2 us, 10 fC at 2 us): the small-charge gain A(Q)/Q,
*    as the noise bench takes it, and a settled state with the reset open;
* 2. AC with the reset held open (its operating point found from that settled state, as the
*    noise bench does), vdda carrying ac 1: 10 nV/rtHz times |(outp - outn)/vdda| is written
*    as a density from 1 Hz (the specification's lower band edge) to 100 GHz for this bench's
*    post (benches/psrr_enc.py: the ENC integrator's segments, with a check that the part
*    above 1 GHz is negligible), which prints enc_fc, the ENC that 10 nV/rtHz of white noise
*    on vdda adds;
* 3. transient from that open-reset operating point (the 10 fC charge again at 2 us): vdda
*    steps up by 1 mV at 6 us (1 ns edge); 1 pC at 40 us gives full scale, the differential
*    peak against the microsecond before it. step_pct = the largest |outp - outn - baseline|
*    from the step to the 1 pC charge (34 us, several CSA decay times), in % of full scale;
*    baseline = the mean over the microsecond before the step.
* (A single transient followed by the AC failed the AC operating point at slow_cold: its end
* state, 1.5 us after the 1 pC charge, was too far from DC.)
.param qsig=10f tsig=2u tstep=6u tfs=40u
.include ../spice/oshin_channel.spice
.include apd.spice
* vdda: a DC source (ac 1 in the AC run) and the 1 mV step in series (0 V at DC)
Vdda vdda0 0 {vdd} ac 0
Vstp vdda vdda0 PWL(0 0 {tstep} 0 {tstep+1n} 1m)
Vddd vddd 0 {vddd}
Ven  pwr_en 0 {vddd}
Vrst csa_rst 0 PWL(0 {vddd} 0.2u {vddd} 0.21u 0)
Vclp out_clamp 0 0
Xdet in vdda apd qsig={qsig} tsig={tsig}
* the 1 pC charge for full scale, from ground into the input as the detector's signal
Ifs  0 in PULSE(0 1m {tfs} 10p 10p 0.99n 1)
Xch  in outp outn pwr_en csa_rst out_clamp ready vdda vddd 0 oshin_channel
Rlp  outp 0 20k
Clp  outp 0 10p
Rln  outn 0 20k
Cln  outn 0 10p
* No nodeset on in or the CSA output: ngspice applies nodesets at every operating point, and the
* AC's (reset open) was pulled from the settled state into the CSA's second DC state (x and out
* near vssa, R_T1 off, in floating up) at slow_cold on the extracted core (doc/failures.md,
* "The supply-rejection bench's operating point"). The reset-closed point needs none.
.nodeset v(xch.pwr_en_a)={vdd} v(xch.rst_a)={vdd} v(xch.clamp_a)=0
.control
set num_threads=1
save v(outp) v(outn) v(xch.csa_out)
tran 0.5n 4u 0 2n
let vd = v(outp) - v(outn)
meas tran vb avg vd from=1u to=2u
meas tran vm max vd from=2u to=4u
meas tran vcsa_set avg v(xch.csa_out) from=3.5u to=4u
let vcs = vcsa_set
set vcsaset = "$&vcs"
let gain_mv_fc = (vm - vb)*1e3/10
echo "gain_mv_fc = $&gain_mv_fc"
echo "$&gain_mv_fc" > gain_mv_fc.txt
* AC transfer from vdda with the reset open. Its operating point must be the settled state of
* the transient: the CSA output within 0.1 V of its mean over 3.5-4 us (8-16 mV away, the leakage
* still settling through R_T1; the CSA's second DC state is about 2 V away). Otherwise neither the
* density nor the step runs, and the post stops on the missing file.
alter @vrst[pwl] = [ 0 0 1 0 ]
op
let dop = abs(v(xch.csa_out) - $vcsaset)
let dop_mv = 1e3*dop
echo "op_csa_diff_mv = $&dop_mv"
if dop > 0.1
  echo "psrr: error: the reset-open operating point is not the settled state (CSA output $&dop_mv mV away)"
else
  alter @vdda[acmag] = 1
  ac dec 20 1 100g
  let vdac = v(outp) - v(outn)
  let dens = 10e-9*mag(vdac)
  wrdata psrr_onoise.txt dens
  let hm = mag(vdac)
  meas ac h_1mhz find hm at=1e6
  * the 1 mV step, from the open-reset operating point
  alter @vdda[acmag] = 0
  tran 0.5n 41.5u 0 2n
  let vd = v(outp) - v(outn)
  meas tran vb0 avg vd from=5u to=6u
  meas tran smax max vd from=6u to=40u
  meas tran smin min vd from=6u to=40u
  meas tran vb1 avg vd from=39u to=40u
  meas tran vpk max vd from=40u to=41.5u
  let fs = vpk - vb1
  let fs_mv = 1e3*fs
  let err = abs(smax - vb0)
  if abs(smin - vb0) > err
    let err = abs(smin - vb0)
  end
  let step_pct = 100*err/fs
  echo "fs_mv = $&fs_mv"
  echo "step_pct = $&step_pct"
  wrdata psrr_step.txt vd
end
.endc
.end
