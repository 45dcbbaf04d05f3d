v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier reference (rppd), start-up, power-down, six 10 uA lines, vocm, ready (power-on: vdda above its threshold with hysteresis, and the reference current up)} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=pwr_en_a}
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
T {MR1: weak pull-up, ~1 uA; in standby xrd = vdda, ready = 0;
xrd falls once MR2 carries more: the reference current is up} 940 600 0 0 0.15 0.15 {}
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
T {MRP, MRP2, MRN, MRN2: ready = NOR(xrd, cmp_b): high once the
reference current is up (xrd low) and vdda is above its threshold
(cmp_b low); series PMOS at twice the inverter's 0.6u} 340 820 0 0 0.15 0.15 {}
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
C {lab_pin.sym} -20 1540 0 0 {name=l104 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 20 1570 0 1 {name=l105 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 1540 0 1 {name=l106 sig_type=std_logic lab=vdda}
T {MRP2: NOR series PMOS, gate cmp_b (vdda comparator)} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=MRN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l107 sig_type=std_logic lab=ready}
C {lab_pin.sym} 280 1540 0 0 {name=l108 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 320 1570 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 1540 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {MRN2: ready low while vdda is below its threshold} 340 1480 0 0 0.15 0.15 {}
T {Power-on: vdda comparator. tap = vdda x RB/(RH+RT+RB) against nb (MN1's Vgs at the reference current,
1.04-1.07 V at every corner); cmp high once tap > nb; MH shorts RH while cmp is high (hysteresis)} 0 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MVR w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1760 0 0 {name=l202 sig_type=std_logic lab=pen_b}
C {lab_pin.sym} 20 1790 0 1 {name=l203 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 20 1760 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {MVR: divider switch, off in standby (no static current);
~2 kOhm on, under 0.5 % of the divider} 40 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1760 0 0 {name=RH w=0.5e-6 l=54u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1730 0 1 {name=l205 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 300 1790 0 1 {name=l206 sig_type=std_logic lab=vhm}
T {RH: ~28 kOhm hysteresis segment, shorted by MH
while cmp is high: the falling threshold ~5 % lower} 340 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=MH w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l207 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 580 1760 0 0 {name=l208 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 620 1790 0 1 {name=l209 sig_type=std_logic lab=vhm}
C {lab_pin.sym} 620 1760 0 1 {name=l210 sig_type=std_logic lab=vdda}
T {MH: shorts RH while vdda is above the threshold} 640 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1760 0 0 {name=RT w=0.5e-6 l=529u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1730 0 1 {name=l211 sig_type=std_logic lab=vhm}
C {lab_pin.sym} 900 1790 0 1 {name=l212 sig_type=std_logic lab=tap}
T {RT: ~280 kOhm; (RH+RT+RB)/RB sets the rising threshold
nb x 2.53 = 2.7 V; divider 6 uA at 3.3 V, enabled only} 940 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RB w=0.5e-6 l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 1 {name=l213 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 2010 0 1 {name=l214 sig_type=std_logic lab=vssa}
T {RB: ~200 kOhm, tap to vssa (same width as RT, RH: the ratio tracks)} 40 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1980 0 0 {name=MCT w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l215 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1980 0 0 {name=l216 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 2010 0 1 {name=l217 sig_type=std_logic lab=ct}
C {lab_pin.sym} 320 1980 0 1 {name=l218 sig_type=std_logic lab=vdda}
T {MCT: comparator tail, half of MP2: 5 uA at tt;
off in standby (pb at vdda)} 340 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1980 0 0 {name=MCA w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 1 {name=l219 sig_type=std_logic lab=ct}
C {lab_pin.sym} 580 1980 0 0 {name=l220 sig_type=std_logic lab=tap}
C {lab_pin.sym} 620 2010 0 1 {name=l221 sig_type=std_logic lab=da}
C {lab_pin.sym} 620 1980 0 1 {name=l222 sig_type=std_logic lab=ct}
T {MCA, MCB: PMOS pair (inputs near 1.05 V), 10/2 for a
small offset (x2.6 at vdda); bodies at their source} 640 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1980 0 0 {name=MCB w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l223 sig_type=std_logic lab=ct}
C {lab_pin.sym} 880 1980 0 0 {name=l224 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 2010 0 1 {name=l225 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 920 1980 0 1 {name=l226 sig_type=std_logic lab=ct}
T {MCB: the nb side} 940 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MLA w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l227 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 2200 0 0 {name=l228 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 2230 0 1 {name=l229 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2200 0 1 {name=l230 sig_type=std_logic lab=vssa}
T {MLA, MLB: mirror load, L = 2u like MN1} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=MLB w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l231 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 280 2200 0 0 {name=l232 sig_type=std_logic lab=da}
C {lab_pin.sym} 320 2230 0 1 {name=l233 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 2200 0 1 {name=l234 sig_type=std_logic lab=vssa}
T {MLB: cmp high once MCB carries more than MCA} 340 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MCP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l235 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 580 2200 0 0 {name=l236 sig_type=std_logic lab=pen_b}
C {lab_pin.sym} 620 2230 0 1 {name=l237 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 2200 0 1 {name=l238 sig_type=std_logic lab=vssa}
T {MCP: cmp to vssa in standby} 640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=MG w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l239 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 880 2200 0 0 {name=l240 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 920 2230 0 1 {name=l241 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 2200 0 1 {name=l242 sig_type=std_logic lab=vssa}
T {MG: gain stage; cmp swings 0 to ~1.9 V,
so no inverter from vdda (it would conduct at cmp high)} 940 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2420 0 0 {name=MGL w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l243 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2420 0 0 {name=l244 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 2450 0 1 {name=l245 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 20 2420 0 1 {name=l246 sig_type=std_logic lab=vdda}
T {MGL: load of MG, 1/8 of MP2: ~1.2 uA} 40 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2420 0 0 {name=MGP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2390 0 1 {name=l247 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 2420 0 0 {name=l248 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 320 2450 0 1 {name=l249 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 320 2420 0 1 {name=l250 sig_type=std_logic lab=vdda}
T {MGP: cmp_b to vdda in standby (MGL is off then): ready low} 340 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2420 0 0 {name=CRD w=28u l=28u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 600 2390 0 1 {name=l251 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 2450 0 1 {name=l252 sig_type=std_logic lab=xrd}
T {CRD: ~1.2 pF from vdda to xrd. On a vdda ramp xrd follows vdda
(ready low while the devices cannot yet decide); after enable MR2 takes
0.33-0.45 us to pull xrd down: ready rises with the reference current within
3 % of its settled value, past its start-up overshoot (+50-70 % at 0.1 us)} 640 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2420 0 0 {name=MGW w=0.3u l=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2390 0 1 {name=l301 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 2420 0 0 {name=l302 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 2450 0 1 {name=l303 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 920 2420 0 1 {name=l304 sig_type=std_logic lab=vdda}
T {MGW: weak pull-up like MR1 (~1 uA, 0.3/30): holds cmp_b high, so ready
low, while vdda is too low for the bias (MGL off, pb near vdda)} 940 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=CCB w=8u l=8u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 1 {name=l305 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 2670 0 1 {name=l306 sig_type=std_logic lab=cmp_b}
T {CCB: ~0.1 pF from vdda to cmp_b: cmp_b follows a vdda ramp (ready low) until the
comparator drives it; MG overrides it at once} 40 2580 0 0 0.15 0.15 {}
