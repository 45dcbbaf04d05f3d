v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=in}
C {opin.sym} -400 -760 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=pwr_en_a}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=vssa}
T {sf_buf: PMOS source follower, body tied to its source in its own n-well, 0.6 mA current source from vdda; outside the fd_int loop; load 10 pF || 20 kOhm. pwr_en_a low: series switch open, follower gate and current-source gate to vdda (DR5)} -400 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mnb l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {bias: takes ib (10 uA) in a diode} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mn2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {20 uA into the PMOS diode} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mpd l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {PMOS diode 20 uA} 1270 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Mps l=1u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {current source x30 = 0.6 mA, Vdsat 0.2 V} 1870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Msf l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} 2420 -30 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=out}
T {follower: body tied to its source (own n-well), 0.5 mA, gm 5 mS, Vsg 0.75 V at tt} 2470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mss l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {series switch, open in standby so the pull-up does not feed fd_int's networks} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=Mpu l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 620 270 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {standby: follower gate to vdda (off rail), DR5} 670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=Mpo l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l29 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 1220 270 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {standby: current-source gate to vdda} 1270 240 0 0 0.2 0.2 {}
