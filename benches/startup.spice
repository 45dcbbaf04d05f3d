* startup: bias reference current within 1 % of its settled value (specification,
* Definitions: Start-up), and the power-on condition behind `ready` (review of release 0.1,
* R6). Three copies of the bias cell in one run:
*   X1: vdda present, pwr_en_a rises at 1 us                 -> t_en_us from that edge
*   X2: enable high, vdda ramps 0 -> vdd from 1 us to 11 us  -> t_ramp_us from the end of the ramp
*   X3: enable high, vdda ramps 0 -> 3.6 V (0 to 30 us), then down to 2.0 V (30 to 60 us)
*       -> ready's rising and falling vdda thresholds and their hysteresis
* The reference current is the channel current of the reference diode MN1 (its ids); each
* ib line loads into a diode-connected NMOS like the block's own. Settled value: the average
* over 38-40 us; settling time: the last crossing of the +-1 % band.
*
* The bench fails with no figure (review R3) unless both settled reference currents lie within
* 10 % of the design value at this corner and every crossing measure ran: a dead bias (enable
* tied low: 6e-16 A) once printed t_us = 3.54 from crossings of noise. Design value: the
* current that R1 and the K = 4 beta multiplier give with each corner's model cards (the bias
* cell's settled current, this bench): 10.2 uA at tt (3.3 V, 27 C), 7.6 uA at slow_cold
* (3.0 V, -30 C), 13.6 uA at fast_hot (3.6 V, 70 C), 10.0 uA at slow_hot (3.0 V, 70 C) and
* 10.3 uA at fast_cold (3.6 V, -30 C). The current follows the temperature as much as the
* process (the mobility falls as it warms), so the supply and the temperature together pick
* the value here: a B source, since only its expressions know the temperature (temper).
.param tramp=10u
* the design value as a voltage (1 V per A), to read it in the control section
Bid  idn 0 V = {vdd} < 3.15 ? (temper > 20 ? 10.0u : 7.6u) : ({vdd} > 3.45 ? (temper > 20 ? 13.6u : 10.3u) : 10.2u)
V1   vdda1 0 {vdd}
VE1  en1 0 PWL(0 0 1u 0 1.01u {vdd})
X1   vdda1 0 en1 c1 r1 s1 f1 p1 n1 vocm1 rdy1 bias
V2   vdda2 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
X2   vdda2 0 vdda2 c2 r2 s2 f2 p2 n2 vocm2 rdy2 bias
V3   vdda3 0 PWL(0 0 30u 3.6 60u 2.0)
X3   vdda3 0 vdda3 c3 r3 s3 f3 p3 n3 vocm3 rdy3 bias
* loads: the csa line through a 0 V ammeter; the others straight into their diodes
Vm1  c1 c1m 0
Vm2  c2 c2m 0
XL1  c1m c1m 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XL2  c2m c2m 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XR1a r1 r1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XS1a s1 s1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XF1a f1 f1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XP1a p1 p1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XN1a n1 n1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XR2a r2 r2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XS2a s2 s2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XF2a f2 f2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XP2a p2 p2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XN2a n2 n2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XC3a c3 c3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XR3a r3 r3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XS3a s3 s3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XF3a f3 f3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XP3a p3 p3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XN3a n3 n3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
.control
set num_threads=1
save @n.x1.xmn1.nsg13_hv_nmos[ids] @n.x2.xmn1.nsg13_hv_nmos[ids] v(rdy1) v(vdda1) v(vdda3) v(rdy3) v(idn)
tran 2n 60u 0 10n
let i1 = @n.x1.xmn1.nsg13_hv_nmos[ids]
let i2 = @n.x2.xmn1.nsg13_hv_nmos[ids]
meas tran i1fin avg i1 from=38u to=40u
meas tran i2fin avg i2 from=38u to=40u
* the settled currents against the design value, before any crossing is trusted
meas tran idz find v(idn) at=1u
let ok1 = (i1fin gt 0.9*idz) and (i1fin lt 1.1*idz)
let ok2 = (i2fin gt 0.9*idz) and (i2fin lt 1.1*idz)
if (ok1 and ok2)
  let d1 = abs(i1/i1fin - 1)
  let d2 = abs(i2/i2fin - 1)
  meas tran tx1 when d1=0.01 cross=LAST
  meas tran tx2 when d2=0.01 cross=LAST
* ready after the enable: the reference current at ready's rise against its settled value
  let hr1 = 0.5*v(vdda1)
  meas tran tr1 when v(rdy1)=hr1 rise=1
  meas tran ir1 find i1 at=tr1
* ready's vdda thresholds (X3): rising on the way up, falling on the way down
  let hr3 = 0.5*v(vdda3)
  meas tran tu3 when v(rdy3)=hr3 rise=LAST
  meas tran td3 when v(rdy3)=hr3 fall=LAST
  meas tran vup find v(vdda3) at=tu3
  meas tran vdn find v(vdda3) at=td3
* a measure that did not run leaves its vector undefined and these lines fail the run
  let t_en_us = (tx1 - 1u)*1e6
  let t_ramp_us = (tx2 - 1u - 10u)*1e6
  let t_ramp_us = t_ramp_us*(t_ramp_us gt 0)
  let t_us = t_en_us*(t_en_us ge t_ramp_us) + t_ramp_us*(t_ramp_us gt t_en_us)
  let iref_ua = i1fin*1e6
  let ready_us = (tr1 - 1u)*1e6
  let ready_iref_pct = (ir1/i1fin - 1)*100
  let hyst_mv = (vup - vdn)*1e3
  if (tu3 lt 30u) and (td3 gt 30u)
    echo "iref_ua = $&iref_ua"
    echo "t_en_us = $&t_en_us"
    echo "t_ramp_us = $&t_ramp_us"
    echo "t_us = $&t_us"
    echo "ready_us = $&ready_us"
    echo "ready_iref_pct = $&ready_iref_pct"
    echo "ready_up_v = $&vup"
    echo "ready_down_v = $&vdn"
    echo "ready_hyst_mv = $&hyst_mv"
  else
    echo "startup: ready's thresholds were not crossed in order (rise $&tu3 s, fall $&td3 s): no figure"
  end
else
  echo "startup: settled reference current $&i1fin A (enable) and $&i2fin A (ramp), design value $&idz A: not within 10 %, no figure"
end
.endc
.end
