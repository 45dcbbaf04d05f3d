v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier reference (rppd), start-up, power-down, six 10 uA lines, vocm, ready (held low while csa_sat is high)} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=pwr_en_a}
C {ipin.sym} -400 -140 0 0 {name=p11 lab=csa_sat}
C {opin.sym} -400 -120 0 0 {name=p3 lab=ib_csa}
C {opin.sym} -400 -100 0 0 {name=p4 lab=ib_rt}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ib_se}
C {opin.sym} -400 -60 0 0 {name=p6 lab=ib_fd}
C {opin.sym} -400 -40 0 0 {name=p7 lab=ib_sfp}
C {opin.sym} -400 -20 0 0 {name=p8 lab=ib_sfn}
C {opin.sym} -400 0 0 0 {name=p9 lab=vocm}
C {opin.sym} -400 20 0 0 {name=p10 lab=ready}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {MN1: reference diode, W/L = 1, L = 2u for mirror accuracy} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 w=2u l=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {MN2: 4 x MN1 (K = 4): I = 0.5/(k'n R^2) = 10 uA with R1} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=36u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=ns}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {R1: ~19 kOhm rppd sets 10 uA at tt (7.6 uA slow_cold, 13.6 uA fast_hot)} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=vdda}
T {MP1/MP2: PMOS mirror forcing equal branch currents, L = 2u} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MP2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 220 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 220 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {MP2: diode of the PMOS line pb} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 220 0 0 {name=CP w=20u l=20u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 250 0 1 {name=l20 sig_type=std_logic lab=pb}
T {CP: 0.6 pF keeps pb quiet against vdda; start-up stays near 1 us} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=CN w=20u l=20u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 250 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {CN: 0.6 pF on nb} 640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 220 0 0 {name=MPI w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l23 sig_type=std_logic lab=pen_b}
C {lab_pin.sym} 880 220 0 0 {name=l24 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 920 190 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 220 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {MPI/MNI: inverter for pen_b (switching current only)} 940 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNI w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l27 sig_type=std_logic lab=pen_b}
C {lab_pin.sym} -20 440 0 0 {name=l28 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 20 470 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {MNI} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 440 0 0 {name=MPPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 440 0 0 {name=l32 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 320 410 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 440 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {MPPD: pb to vdda in standby} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MNPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 440 0 0 {name=l36 sig_type=std_logic lab=pen_b}
C {lab_pin.sym} 620 470 0 1 {name=l37 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 440 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {MNPD: nb to vssa in standby} 640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 440 0 0 {name=MS1 w=0.3u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l39 sig_type=std_logic lab=xsu}
C {lab_pin.sym} 880 440 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 410 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 440 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {MS1: weak pull-up, ~1 uA; no path in standby (MS2, MS4 off)} 940 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MS2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=xsu}
C {lab_pin.sym} -20 660 0 0 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 690 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 660 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {MS2: copy of MN1, ~10 uA once running: xsu low, injector off} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 660 0 0 {name=l48 sig_type=std_logic lab=xsu}
C {lab_pin.sym} 320 690 0 1 {name=l49 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 320 660 0 1 {name=l50 sig_type=std_logic lab=vssa}
T {MS3: injector pulls pb down while xsu is high} 340 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=MS4 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l51 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 580 660 0 0 {name=l52 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 620 690 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 660 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {MS4: no injection in standby (pb is held at vdda then)} 640 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 660 0 0 {name=MR1 w=0.3u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l55 sig_type=std_logic lab=xrd}
C {lab_pin.sym} 880 660 0 0 {name=l56 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 630 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 660 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {MR1: weak pull-up, ~1 uA; in standby xrd = vdda, ready = 0} 940 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MR2 w=0.6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l59 sig_type=std_logic lab=xrd}
C {lab_pin.sym} -20 880 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 910 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 880 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {MR2: 0.3 x MN1 -> 3 uA at full current} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 880 0 0 {name=MRP w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l63 sig_type=std_logic lab=rdp}
C {lab_pin.sym} 280 880 0 0 {name=l64 sig_type=std_logic lab=xrd}
C {lab_pin.sym} 320 850 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 880 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {MRP, MRP2, MRN, MRN2: ready = NOR(xrd, csa_sat): high once xrd
falls, held low while csa_sat is high; series PMOS at twice the
old inverter's 0.6u} 340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 880 0 0 {name=MRN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l67 sig_type=std_logic lab=ready}
C {lab_pin.sym} 580 880 0 0 {name=l68 sig_type=std_logic lab=xrd}
C {lab_pin.sym} 620 910 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 880 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {MRN} 640 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 880 0 0 {name=MO1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l71 sig_type=std_logic lab=ib_csa}
C {lab_pin.sym} 880 880 0 0 {name=l72 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 850 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 880 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {MO1..MO6: copies of MP2, 10 uA each at tt} 940 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MO2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l75 sig_type=std_logic lab=ib_rt}
C {lab_pin.sym} -20 1100 0 0 {name=l76 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1070 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1100 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {MO2} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=MO3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l79 sig_type=std_logic lab=ib_se}
C {lab_pin.sym} 280 1100 0 0 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 1070 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1100 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {MO3} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=MO4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l83 sig_type=std_logic lab=ib_fd}
C {lab_pin.sym} 580 1100 0 0 {name=l84 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 1070 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 1100 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {MO4} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=MO5 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=l87 sig_type=std_logic lab=ib_sfp}
C {lab_pin.sym} 880 1100 0 0 {name=l88 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 1070 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 1100 0 1 {name=l90 sig_type=std_logic lab=vdda}
T {MO5} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MO6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l91 sig_type=std_logic lab=ib_sfn}
C {lab_pin.sym} -20 1320 0 0 {name=l92 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1290 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1320 0 1 {name=l94 sig_type=std_logic lab=vdda}
T {MO6} 40 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1320 0 0 {name=MV w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l95 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 280 1320 0 0 {name=l96 sig_type=std_logic lab=pen_b}
C {lab_pin.sym} 320 1290 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1320 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {MV: divider switch, on while enabled} 340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1320 0 0 {name=RV1 w=0.5e-6 l=184u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1290 0 1 {name=l99 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 600 1350 0 1 {name=l100 sig_type=std_logic lab=vocm}
T {RV1: ~96 kOhm} 640 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1320 0 0 {name=RV2 w=0.5e-6 l=105u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1290 0 1 {name=l101 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 900 1350 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {RV2: ~55 kOhm: vocm = 0.364 vdda (1.20 V at tt), the sf_buf window (doc/shaper.md)} 940 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MRP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l103 sig_type=std_logic lab=rdp}
C {lab_pin.sym} -20 1540 0 0 {name=l104 sig_type=std_logic lab=csa_sat}
C {lab_pin.sym} 20 1570 0 1 {name=l105 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 1540 0 1 {name=l106 sig_type=std_logic lab=vdda}
T {MRP2: NOR series PMOS, gate csa_sat (csa_core's saturation flag)} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=MRN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l107 sig_type=std_logic lab=ready}
C {lab_pin.sym} 280 1540 0 0 {name=l108 sig_type=std_logic lab=csa_sat}
C {lab_pin.sym} 320 1570 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 1540 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {MRN2: ready low while csa_sat is high} 340 1480 0 0 0.15 0.15 {}
