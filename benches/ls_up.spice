* ls_up: the 1.2 V to 3.3 V level shifter alone (cells/ls_up.sch; doc/logic.md, "ls_up and
* ls_down"). Three copies, each with supplies of its own, in one transient:
*   X1  vddd present, a switched (1 ns edges): the delays a -> y with 0.5 pF on y (the switch
*       gates of a control line), the vdda current with y high (1.5-3 us) and with y low
*       (4.5-6 us): the vddd-absent detector's chain current, and the levels of the detector's
*       nodes s and d (d must sit at vssa: the default is off)
*   X2  vddd absent (a = vddd = 0), vdda ramped from 0 to vdd in 10 us: y must stay low, the
*       standby state (design review DR6); its largest value over the run
*   X3  vddd falls from its level to 0 in 0.1 us with a high (a follows vddd, as the sequencer's
*       output does): the time from vddd at 0 to y falling through vdd/2 (the default taking
*       over), and the vdda current 90-100 us later, vddd still absent
* The steps are free (breakpoints at the sources' corners); every measure must run: a shifter
* that does not switch or does not default prints no figure (ngspice's error voids the run).
Vdda1 vdda1 0 {vdd}
Vddd1 vddd1 0 {vddd}
Va1   a1 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0)
X1    a1 y1 vddd1 vdda1 0 ls_up
Cy1   y1 0 0.5p
Vdda2 vdda2 0 PWL(0 0 1u 0 11u {vdd})
X2    0 y2 0 vdda2 0 ls_up
Cy2   y2 0 0.5p
Vdda3 vdda3 0 {vdd}
Vddd3 vddd3 0 PWL(0 {vddd} 1u {vddd} 1.1u 0)
X3    vddd3 y3 vddd3 vdda3 0 ls_up
Cy3   y3 0 0.5p
.control
set num_threads=1
save v(a1) v(y1) v(y2) v(y3) i(vdda1) i(vdda3) v(x1.s) v(x1.d)
tran 1n 100u 0 50n
meas tran ta_up when v(a1)=0.6 rise=1
meas tran ty_up when v(y1)=1.65 rise=1
meas tran ta_dn when v(a1)=0.6 fall=1
meas tran ty_dn when v(y1)=1.65 fall=1
meas tran ion avg i(vdda1) from=1.5u to=3u
meas tran ioff avg i(vdda1) from=4.5u to=6u
meas tran s_v avg v(x1.s) from=4.5u to=6u
meas tran dmax max v(x1.d) from=0 to=6u
meas tran yramp max v(y2) from=0 to=100u
meas tran ty3 when v(y3)=1.65 fall=1
meas tran iabs avg i(vdda3) from=90u to=100u
* the thresholds of a and y: half of vddd (0.54-0.66 V) and half of vdda (1.5-1.8 V) differ by
* corner; 0.6 V and 1.65 V lie inside every corner's swing, and the edges are fast
let t_up_ns = (ty_up - ta_up)*1e9
let t_down_ns = (ty_dn - ta_dn)*1e9
let i_on_na = -ion*1e9
let i_off_na = -ioff*1e9
let d_mv = dmax*1e3
let y_ramp_mv = yramp*1e3
let t_default_ns = (ty3 - 1.1u)*1e9
let i_absent_na = -iabs*1e9
print t_up_ns t_down_ns i_on_na i_off_na s_v d_mv y_ramp_mv t_default_ns i_absent_na
.endc
.end
