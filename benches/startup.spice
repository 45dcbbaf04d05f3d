* startup: bias reference current within 1 % of its settled value (specification,
* Definitions: Start-up). Two copies of the bias cell in one run:
*   X1: vdda present, pwr_en_a rises at 1 us                 -> t_en_us from that edge
*   X2: enable high, vdda ramps 0 -> vdd from 1 us to 11 us  -> t_ramp_us from the end of the ramp
* The reference current is the channel current of the reference diode MN1 (its ids); each
* ib line loads into a diode-connected NMOS like the block's own. Settled value: the last point of the run;
* settling time: the last crossing of the +-1 % band. csa_sat (the CSA's saturation flag, which
* only gates ready) is tied low: this bench reads the reference current.
.param tramp=10u
V1   vdda1 0 {vdd}
VE1  en1 0 PWL(0 0 1u 0 1.01u {vdd})
X1   vdda1 0 en1 0 c1 r1 s1 f1 p1 n1 vocm1 rdy1 bias
V2   vdda2 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
X2   vdda2 0 vdda2 0 c2 r2 s2 f2 p2 n2 vocm2 rdy2 bias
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
.control
set num_threads=1
save @n.x1.xmn1.nsg13_hv_nmos[ids] @n.x2.xmn1.nsg13_hv_nmos[ids]
tran 2n 40u 0 10n
let i1 = @n.x1.xmn1.nsg13_hv_nmos[ids]
let i2 = @n.x2.xmn1.nsg13_hv_nmos[ids]
meas tran i1fin avg i1 from=38u to=40u
meas tran i2fin avg i2 from=38u to=40u
let d1 = abs(i1/i1fin - 1)
let d2 = abs(i2/i2fin - 1)
meas tran tx1 when d1=0.01 cross=LAST
meas tran tx2 when d2=0.01 cross=LAST
let t_en_us = (tx1 - 1u)*1e6
let t_ramp_us = (tx2 - 1u - 10u)*1e6
let t_ramp_us = t_ramp_us*(t_ramp_us gt 0)
let t_us = t_en_us*(t_en_us ge t_ramp_us) + t_ramp_us*(t_ramp_us gt t_en_us)
let iref_ua = i1fin*1e6
echo "iref_ua = $&iref_ua"
echo "t_en_us = $&t_en_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_us = $&t_us"
.endc
.end
