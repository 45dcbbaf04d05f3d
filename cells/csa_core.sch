v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_core} -400 -700 0 0 0.5 0.5 {}
T {csa_core: charge-sensitive amplifier core of oshin-shaper (release 0.2: the drawn cell, layout/csa_core.tcl).} -400 -590 0 0 0.25 0.25 {}
T {Folded cascode: PMOS common-source input (20 units, source at vdda, gate = in) with an input cascode, degenerated NMOS folding sink,} -400 -568 0 0 0.25 0.25 {}
T {NMOS cascode to the high-impedance node x, cascoded PMOS load, PMOS follower (body at its source) to fo; ~90 dB open loop.} -400 -546 0 0 0.25 0.25 {}
T {fo and out are two ports: the level above joins them (the loop); benches/stab_csa.spice opens them for its probe (review R5).} -400 -524 0 0 0.25 0.25 {}
T {C1 out-in; tap = out - I_a R_a at the in potential; R_T1 tap-in (1 unit), R_T2 tap-pz (3 units); C2 out-pz; reset switch tap-in.} -400 -502 0 0 0.25 0.25 {}
T {C1 and C2 are 4 and 12 equal MIM units of one 4 x 4 common-centroid array (C1 at its centre) in a ring of 20 shorted dummies.} -400 -480 0 0 0.25 0.25 {}
T {Bias voltages come from csa_bias (mirrors, filters, rst inverter, standby logic): vb1 nbf nbc pbc pbf pbs, nb (the ib diode gate), rstb, act.} -400 -458 0 0 0.25 0.25 {}
T {No ideal element: the wire loads of release 0.1 (Cwin, Cwf) are replaced by the layout extraction. Design notes: doc/csa_core.md.} -400 -436 0 0 0.25 0.25 {}
C {iopin.sym} -400 -374 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -344 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -314 0 0 {name=p3 lab=fo}
C {iopin.sym} -400 -284 0 0 {name=p4 lab=pz}
C {ipin.sym} -400 -254 0 0 {name=p5 lab=vg_rt}
C {ipin.sym} -400 -224 0 0 {name=p6 lab=rstb}
C {ipin.sym} -400 -194 0 0 {name=p7 lab=vb1}
C {ipin.sym} -400 -164 0 0 {name=p8 lab=nbf}
C {ipin.sym} -400 -134 0 0 {name=p9 lab=nbc}
C {ipin.sym} -400 -104 0 0 {name=p10 lab=pbc}
C {ipin.sym} -400 -74 0 0 {name=p11 lab=pbf}
C {ipin.sym} -400 -44 0 0 {name=p12 lab=pbs}
C {ipin.sym} -400 -14 0 0 {name=p13 lab=nb}
C {ipin.sym} -400 16 0 0 {name=p14 lab=act}
C {iopin.sym} -400 46 0 0 {name=p15 lab=vdda}
C {iopin.sym} -400 76 0 0 {name=p16 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 256 0 0 {name=M1_1 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 226 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 256 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 286 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 256 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {input unit 1 of 20: 2.0 mA in all, gm 32 mS (tt), gm/ID 16; one 10 mm instance would carry
the kit's per-instance gate and bulk resistance noise (+100 % white): 20 units, 25 um fingers} 70 196 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 256 0 0 {name=M1_2 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 226 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 256 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 286 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 256 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {input unit 2 of 20 (as M1_1)} 590 196 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 256 0 0 {name=M1_3 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 226 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 256 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 286 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 256 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {input unit 3 of 20 (as M1_1)} 1110 196 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 256 0 0 {name=M1_4 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 226 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 256 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 286 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 256 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {input unit 4 of 20 (as M1_1)} 1630 196 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 256 0 0 {name=M1_5 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 226 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 256 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 286 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 256 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {input unit 5 of 20 (as M1_1)} 2150 196 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 256 0 0 {name=M1_6 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 226 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 256 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 286 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 256 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {input unit 6 of 20 (as M1_1)} 2670 196 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 516 0 0 {name=M1_7 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 486 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 516 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 546 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 516 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {input unit 7 of 20 (as M1_1)} 70 456 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 516 0 0 {name=M1_8 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 486 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 516 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 546 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 516 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {input unit 8 of 20 (as M1_1)} 590 456 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 516 0 0 {name=M1_9 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 486 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 516 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 546 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 516 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {input unit 9 of 20 (as M1_1)} 1110 456 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 516 0 0 {name=M1_10 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 486 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 516 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 546 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 516 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {input unit 10 of 20 (as M1_1)} 1630 456 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 516 0 0 {name=M1_11 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 486 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 516 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 546 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 516 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {input unit 11 of 20 (as M1_1)} 2150 456 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 516 0 0 {name=M1_12 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 486 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 516 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 546 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 516 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {input unit 12 of 20 (as M1_1)} 2670 456 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 776 0 0 {name=M1_13 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 746 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 776 0 0 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 806 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 776 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {input unit 13 of 20 (as M1_1)} 70 716 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 776 0 0 {name=M1_14 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 746 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 776 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 806 0 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 776 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {input unit 14 of 20 (as M1_1)} 590 716 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 776 0 0 {name=M1_15 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 746 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 776 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 806 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 776 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {input unit 15 of 20 (as M1_1)} 1110 716 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 776 0 0 {name=M1_16 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 746 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 776 0 0 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 806 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 776 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {input unit 16 of 20 (as M1_1)} 1630 716 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 776 0 0 {name=M1_17 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 746 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 776 0 0 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 806 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 776 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {input unit 17 of 20 (as M1_1)} 2150 716 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 776 0 0 {name=M1_18 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 746 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 776 0 0 {name=l70 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 806 0 0 {name=l71 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 776 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {input unit 18 of 20 (as M1_1)} 2670 716 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1036 0 0 {name=M1_19 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1006 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1036 0 0 {name=l74 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 1066 0 0 {name=l75 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1036 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {input unit 19 of 20 (as M1_1)} 70 976 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1036 0 0 {name=M1_20 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1006 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1036 0 0 {name=l78 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 1066 0 0 {name=l79 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 1036 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {input unit 20 of 20 (as M1_1)} 590 976 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1036 0 0 {name=M1c l=0.5u w=2000u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1006 0 0 {name=l81 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 1036 0 0 {name=l82 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1060 1066 0 0 {name=l83 sig_type=std_logic lab=f}
C {lab_pin.sym} 1060 1036 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {input cascode: holds d1 at vdda-0.25 V, so Cgd of M1 sees no Miller gain
(folding node swing would add ~50 pF at in); its drain adds only ~1 pF to f} 1110 976 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1036 0 0 {name=Ms l=2.5u w=920u ng=92 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1006 0 0 {name=l85 sig_type=std_logic lab=f}
C {lab_pin.sym} 1540 1036 0 0 {name=l86 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1580 1066 0 0 {name=l87 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1580 1036 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {folding sink 2.3 mA = 46 x 50 uA (Mrefs): input 2.0 + cascode 0.3;
Long L and area 2300 um2 for its 1/f; Vdsat 0.31} 1630 976 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2080 1036 0 0 {name=Rs w=20u l=16.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1006 0 0 {name=l89 sig_type=std_logic lab=ss}
C {lab_pin.sym} 2080 1066 0 0 {name=l90 sig_type=std_logic lab=vssa}
T {sink degeneration 217 Ohm (0.5 V): gm_eff 3.6 mS, gm_eff/gm_in = 0.11 (DR4)} 2150 976 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1036 0 0 {name=Mnc l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1006 0 0 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 2580 1036 0 0 {name=l92 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 2620 1066 0 0 {name=l93 sig_type=std_logic lab=f}
C {lab_pin.sym} 2620 1036 0 0 {name=l94 sig_type=std_logic lab=vssa}
T {NMOS cascode 0.3 mA, gm+gmb 3.7 mS: folding-node pole > 200 MHz
(f carries 2.5 pF); L 1 um for gm*ro ~120 (90 dB open loop)} 2670 976 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1296 0 0 {name=Mpc l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1266 0 0 {name=l95 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 1296 0 0 {name=l96 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 1326 0 0 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1296 0 0 {name=l98 sig_type=std_logic lab=vdda}
T {PMOS cascode of the load, 0.3 mA} 70 1236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1296 0 0 {name=Mpl l=3u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1266 0 0 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1296 0 0 {name=l100 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 540 1326 0 0 {name=l101 sig_type=std_logic lab=xp}
C {lab_pin.sym} 540 1296 0 0 {name=l102 sig_type=std_logic lab=vdda}
T {PMOS load 0.3 mA = 15 x 20 uA (Mrl), Vov 0.33,
gm 1.2 mS (low gm/ID for its noise), gate filtered (pbf)} 590 1236 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1296 0 0 {name=Cc model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1266 0 0 {name=l103 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 1326 0 0 {name=l104 sig_type=std_logic lab=vssa}
T {dominant pole at x: 3.0 pF; loop crossover 31 MHz, PM 60 deg at tt
with C1/Ct = 1/38 (DR3)} 1110 1236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1296 0 0 {name=Mf l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1266 0 0 {name=l105 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1540 1296 0 0 {name=l106 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 1326 0 0 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 1296 0 0 {name=l108 sig_type=std_logic lab=fo}
T {PMOS follower, body to its source, 0.48 mA: gm 4.8 mS;
out = x + 0.73 V (tt)} 1630 1236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1296 0 0 {name=Mfs l=1u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1266 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 1296 0 0 {name=l110 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 2100 1326 0 0 {name=l111 sig_type=std_logic lab=fo}
C {lab_pin.sym} 2100 1296 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {follower current 0.6 mA = 60 x 10 uA (Mrs2): follower 0.48 + tap 0.12;
Vdsat 0.2: saturated at out = vdda - 0.3 (fast_hot)} 2150 1236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1296 0 0 {name=Mxu l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1266 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 1296 0 0 {name=l114 sig_type=std_logic lab=act}
C {lab_pin.sym} 2620 1326 0 0 {name=l115 sig_type=std_logic lab=x}
C {lab_pin.sym} 2620 1296 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {standby pull-up of x (gate act from csa_bias, low while ib = 0): x to vdda, follower off, so the leakage parks in high;
off once ib flows} 2670 1236 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1556 0 0 {name=Ra w=4u l=38u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1526 0 0 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1586 0 0 {name=l118 sig_type=std_logic lab=tap}
T {lift R_a 2.5 kOhm: tap = out - 0.30 V, at the in potential;
tap impedance 2.5 k < R_T2/50 = 3.7 k} 70 1496 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1556 0 0 {name=Ma l=2.5u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1526 0 0 {name=l119 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 1556 0 0 {name=l120 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1586 0 0 {name=l121 sig_type=std_logic lab=sa}
C {lab_pin.sym} 540 1556 0 0 {name=l122 sig_type=std_logic lab=vssa}
T {tap sink I_a = 12 x ib = 0.12 mA (gate nb: the ib diode in csa_bias)} 590 1496 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1556 0 0 {name=Rsa w=1u l=15.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1526 0 0 {name=l123 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1040 1586 0 0 {name=l124 sig_type=std_logic lab=vssa}
T {its degeneration 4.2 kOhm (0.5 V, as Rr/12): low noise into the tap} 1110 1496 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1556 0 0 {name=RTd1 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1526 0 0 {name=l125 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1556 0 0 {name=l126 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1586 0 0 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1556 0 0 {name=l128 sig_type=std_logic lab=vdda}
T {R_T row dummy (left end), shorted: every terminal at vdda} 1630 1496 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1556 0 0 {name=RT2a l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1526 0 0 {name=l129 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2060 1556 0 0 {name=l130 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2100 1586 0 0 {name=l131 sig_type=std_logic lab=pz}
C {lab_pin.sym} 2100 1556 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {R_T2 unit a: R_T2 = 3 units in parallel = R_T1/3 (C2/C1 = 3)} 2150 1496 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1556 0 0 {name=RT1 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1526 0 0 {name=l133 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2580 1556 0 0 {name=l134 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2620 1586 0 0 {name=l135 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 1556 0 0 {name=l136 sig_type=std_logic lab=vdda}
T {R_T1: one R_T unit, about 550 kOhm (>= 500 k every corner), Vov ~0.4 V;
saturated current = I_rt 0.4 uA > 3 x 85 nA} 2670 1496 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1816 0 0 {name=RT2b l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1786 0 0 {name=l137 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 1816 0 0 {name=l138 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 1846 0 0 {name=l139 sig_type=std_logic lab=pz}
C {lab_pin.sym} 20 1816 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {R_T2 unit b (separate instance, own mismatch draw)} 70 1756 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1816 0 0 {name=RT2c l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1786 0 0 {name=l141 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 1816 0 0 {name=l142 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 1846 0 0 {name=l143 sig_type=std_logic lab=pz}
C {lab_pin.sym} 540 1816 0 0 {name=l144 sig_type=std_logic lab=vdda}
T {R_T2 unit c} 590 1756 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1816 0 0 {name=RTd2 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1786 0 0 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 1816 0 0 {name=l146 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 1846 0 0 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 1816 0 0 {name=l148 sig_type=std_logic lab=vdda}
T {R_T row dummy (right end), shorted} 1110 1756 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1816 0 0 {name=C1_1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1786 0 0 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 1846 0 0 {name=l150 sig_type=std_logic lab=in}
T {C1 unit 1 of 4: C1 = 4 x 2.0 pF = 8.0 pF (1 pC gives -125 mV); centre of the 4 x 4 array} 1630 1756 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1816 0 0 {name=C1_2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1786 0 0 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 1846 0 0 {name=l152 sig_type=std_logic lab=in}
T {C1 unit 2 of 4} 2150 1756 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1816 0 0 {name=C1_3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1786 0 0 {name=l153 sig_type=std_logic lab=out}
C {lab_pin.sym} 2600 1846 0 0 {name=l154 sig_type=std_logic lab=in}
T {C1 unit 3 of 4} 2670 1756 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2076 0 0 {name=C1_4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2046 0 0 {name=l155 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 2106 0 0 {name=l156 sig_type=std_logic lab=in}
T {C1 unit 4 of 4} 70 2016 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 2076 0 0 {name=C2_1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2046 0 0 {name=l157 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 2106 0 0 {name=l158 sig_type=std_logic lab=pz}
T {C2 unit 1 of 12: C2 = 12 units = 3 x C1 exactly (same unit); ring of the array} 590 2016 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2076 0 0 {name=C2_2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2046 0 0 {name=l159 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 2106 0 0 {name=l160 sig_type=std_logic lab=pz}
T {C2 unit 2 of 12} 1110 2016 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2076 0 0 {name=C2_3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2046 0 0 {name=l161 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 2106 0 0 {name=l162 sig_type=std_logic lab=pz}
T {C2 unit 3 of 12} 1630 2016 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2076 0 0 {name=C2_4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2046 0 0 {name=l163 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 2106 0 0 {name=l164 sig_type=std_logic lab=pz}
T {C2 unit 4 of 12} 2150 2016 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2076 0 0 {name=C2_5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2046 0 0 {name=l165 sig_type=std_logic lab=out}
C {lab_pin.sym} 2600 2106 0 0 {name=l166 sig_type=std_logic lab=pz}
T {C2 unit 5 of 12} 2670 2016 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2336 0 0 {name=C2_6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2306 0 0 {name=l167 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 2366 0 0 {name=l168 sig_type=std_logic lab=pz}
T {C2 unit 6 of 12} 70 2276 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 2336 0 0 {name=C2_7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2306 0 0 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 2366 0 0 {name=l170 sig_type=std_logic lab=pz}
T {C2 unit 7 of 12} 590 2276 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2336 0 0 {name=C2_8 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2306 0 0 {name=l171 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 2366 0 0 {name=l172 sig_type=std_logic lab=pz}
T {C2 unit 8 of 12} 1110 2276 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2336 0 0 {name=C2_9 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2306 0 0 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 2366 0 0 {name=l174 sig_type=std_logic lab=pz}
T {C2 unit 9 of 12} 1630 2276 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2336 0 0 {name=C2_10 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2306 0 0 {name=l175 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 2366 0 0 {name=l176 sig_type=std_logic lab=pz}
T {C2 unit 10 of 12} 2150 2276 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2336 0 0 {name=C2_11 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2306 0 0 {name=l177 sig_type=std_logic lab=out}
C {lab_pin.sym} 2600 2366 0 0 {name=l178 sig_type=std_logic lab=pz}
T {C2 unit 11 of 12} 2670 2276 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2596 0 0 {name=C2_12 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2566 0 0 {name=l179 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 2626 0 0 {name=l180 sig_type=std_logic lab=pz}
T {C2 unit 12 of 12} 70 2536 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 2596 0 0 {name=CD1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2566 0 0 {name=l181 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 2626 0 0 {name=l182 sig_type=std_logic lab=vssa}
T {dummy MIM unit 1 of 20 (outer ring of the 6 x 6 array), shorted: both plates at vssa} 590 2536 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2596 0 0 {name=CD2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2566 0 0 {name=l183 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 2626 0 0 {name=l184 sig_type=std_logic lab=vssa}
T {dummy MIM unit 2 of 20, shorted} 1110 2536 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2596 0 0 {name=CD3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2566 0 0 {name=l185 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 2626 0 0 {name=l186 sig_type=std_logic lab=vssa}
T {dummy MIM unit 3 of 20, shorted} 1630 2536 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2596 0 0 {name=CD4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2566 0 0 {name=l187 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 2626 0 0 {name=l188 sig_type=std_logic lab=vssa}
T {dummy MIM unit 4 of 20, shorted} 2150 2536 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2596 0 0 {name=CD5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2566 0 0 {name=l189 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2600 2626 0 0 {name=l190 sig_type=std_logic lab=vssa}
T {dummy MIM unit 5 of 20, shorted} 2670 2536 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2856 0 0 {name=CD6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2826 0 0 {name=l191 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 2886 0 0 {name=l192 sig_type=std_logic lab=vssa}
T {dummy MIM unit 6 of 20, shorted} 70 2796 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 2856 0 0 {name=CD7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2826 0 0 {name=l193 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 2886 0 0 {name=l194 sig_type=std_logic lab=vssa}
T {dummy MIM unit 7 of 20, shorted} 590 2796 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2856 0 0 {name=CD8 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2826 0 0 {name=l195 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 2886 0 0 {name=l196 sig_type=std_logic lab=vssa}
T {dummy MIM unit 8 of 20, shorted} 1110 2796 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2856 0 0 {name=CD9 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2826 0 0 {name=l197 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 2886 0 0 {name=l198 sig_type=std_logic lab=vssa}
T {dummy MIM unit 9 of 20, shorted} 1630 2796 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2856 0 0 {name=CD10 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2826 0 0 {name=l199 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 2886 0 0 {name=l200 sig_type=std_logic lab=vssa}
T {dummy MIM unit 10 of 20, shorted} 2150 2796 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2856 0 0 {name=CD11 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2826 0 0 {name=l201 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2600 2886 0 0 {name=l202 sig_type=std_logic lab=vssa}
T {dummy MIM unit 11 of 20, shorted} 2670 2796 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 3116 0 0 {name=CD12 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3086 0 0 {name=l203 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 3146 0 0 {name=l204 sig_type=std_logic lab=vssa}
T {dummy MIM unit 12 of 20, shorted} 70 3056 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 3116 0 0 {name=CD13 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 3086 0 0 {name=l205 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 3146 0 0 {name=l206 sig_type=std_logic lab=vssa}
T {dummy MIM unit 13 of 20, shorted} 590 3056 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3116 0 0 {name=CD14 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3086 0 0 {name=l207 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 3146 0 0 {name=l208 sig_type=std_logic lab=vssa}
T {dummy MIM unit 14 of 20, shorted} 1110 3056 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 3116 0 0 {name=CD15 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 3086 0 0 {name=l209 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1560 3146 0 0 {name=l210 sig_type=std_logic lab=vssa}
T {dummy MIM unit 15 of 20, shorted} 1630 3056 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 3116 0 0 {name=CD16 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 3086 0 0 {name=l211 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 3146 0 0 {name=l212 sig_type=std_logic lab=vssa}
T {dummy MIM unit 16 of 20, shorted} 2150 3056 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 3116 0 0 {name=CD17 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 3086 0 0 {name=l213 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2600 3146 0 0 {name=l214 sig_type=std_logic lab=vssa}
T {dummy MIM unit 17 of 20, shorted} 2670 3056 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 3376 0 0 {name=CD18 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3346 0 0 {name=l215 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 3406 0 0 {name=l216 sig_type=std_logic lab=vssa}
T {dummy MIM unit 18 of 20, shorted} 70 3316 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 3376 0 0 {name=CD19 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 3346 0 0 {name=l217 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 3406 0 0 {name=l218 sig_type=std_logic lab=vssa}
T {dummy MIM unit 19 of 20, shorted} 590 3316 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3376 0 0 {name=CD20 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3346 0 0 {name=l219 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 3406 0 0 {name=l220 sig_type=std_logic lab=vssa}
T {dummy MIM unit 20 of 20, shorted} 1110 3316 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3376 0 0 {name=Mrs l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3346 0 0 {name=l221 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1540 3376 0 0 {name=l222 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1580 3406 0 0 {name=l223 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 3376 0 0 {name=l224 sig_type=std_logic lab=vdda}
T {reset switch tap-in (not across C1): R_on ~5 kOhm (>= 3 k), channel
charge ~2.6 fC; rst high closes it; out stays at its operating point} 1630 3316 0 0 0.18 0.18 {}
