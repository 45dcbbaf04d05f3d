v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_core} -400 -700 0 0 0.5 0.5 {}
T {csa_core: charge-sensitive amplifier of oshin-shaper (release 0.1, first cut at tt).} -400 -590 0 0 0.25 0.25 {}
T {Folded cascode: PMOS common-source input (20 units, source at vdda, gate = in) with an input cascode, degenerated NMOS folding sink,} -400 -568 0 0 0.25 0.25 {}
T {NMOS cascode to the high-impedance node x, cascoded PMOS load, PMOS follower (body at its source) to out; ~90 dB open loop.} -400 -546 0 0 0.25 0.25 {}
T {C1 out-in; tap = out - I_a R_a at the in potential; R_T1 tap-in (1 unit), R_T2 tap-pz (3 units); C2 out-pz (3 units); reset switch tap-in.} -400 -524 0 0 0.25 0.25 {}
T {Bias: ib (10 uA) into Mib+Rr; every current is a ratio of it. ib = 0: no current path. Sink and load gates are RC-filtered, bypassed while rst is high.} -400 -502 0 0 0.25 0.25 {}
T {Supply current 3.0 mA at tt (input 2.0, cascode 0.3, follower+tap 0.6, bias 0.12). Design notes: doc/csa_core.md.} -400 -480 0 0 0.25 0.25 {}
T {Stability probe: Vlp (0 V, follower source -> out) and Ilp (0 A into out); benches/stab_csa.spice breaks the loop there.} -400 -458 0 0 0.25 0.25 {}
T {Estimated wire loads (capa, ideal): Cwin 2 pF on in, Cwf 0.3 pF on f.} -400 -436 0 0 0.25 0.25 {}
C {iopin.sym} -400 -374 0 0 {name=p1 lab=in}
C {opin.sym} -400 -344 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -314 0 0 {name=p3 lab=pz}
C {opin.sym} -400 -284 0 0 {name=p9 lab=sat}
C {ipin.sym} -400 -254 0 0 {name=p4 lab=vg_rt}
C {ipin.sym} -400 -224 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 -194 0 0 {name=p6 lab=ib}
C {iopin.sym} -400 -164 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -134 0 0 {name=p8 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -14 0 0 {name=M1_1 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -44 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -14 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 16 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -14 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {input unit 1 of 20: 2.0 mA in all, gm 32 mS (tt), gm/ID 16; one 10 mm instance would carry
the kit's per-instance gate and bulk resistance noise (+100 % white): 20 units, 25 um fingers} 70 -74 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -14 0 0 {name=M1_2 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -44 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 -14 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 16 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 -14 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {input unit 2 of 20 (as M1_1)} 590 -74 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -14 0 0 {name=M1_3 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -44 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -14 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 16 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 -14 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {input unit 3 of 20 (as M1_1)} 1110 -74 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -14 0 0 {name=M1_4 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -44 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 -14 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 16 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 -14 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {input unit 4 of 20 (as M1_1)} 1630 -74 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -14 0 0 {name=M1_5 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -44 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 -14 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 16 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 -14 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {input unit 5 of 20 (as M1_1)} 2150 -74 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -14 0 0 {name=M1_6 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -44 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 -14 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 16 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 -14 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {input unit 6 of 20 (as M1_1)} 2670 -74 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 246 0 0 {name=M1_7 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 216 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 246 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 276 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 246 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {input unit 7 of 20 (as M1_1)} 70 186 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 246 0 0 {name=M1_8 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 216 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 246 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 276 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 246 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {input unit 8 of 20 (as M1_1)} 590 186 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 246 0 0 {name=M1_9 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 216 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 246 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 276 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 246 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {input unit 9 of 20 (as M1_1)} 1110 186 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 246 0 0 {name=M1_10 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 216 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 246 0 0 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 276 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 246 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {input unit 10 of 20 (as M1_1)} 1630 186 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 246 0 0 {name=M1_11 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 216 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 246 0 0 {name=l42 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 276 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 246 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {input unit 11 of 20 (as M1_1)} 2150 186 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 246 0 0 {name=M1_12 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 216 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 246 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 276 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 246 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {input unit 12 of 20 (as M1_1)} 2670 186 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 506 0 0 {name=M1_13 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 476 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 506 0 0 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 536 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 506 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {input unit 13 of 20 (as M1_1)} 70 446 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 506 0 0 {name=M1_14 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 476 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 506 0 0 {name=l54 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 536 0 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 506 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {input unit 14 of 20 (as M1_1)} 590 446 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 506 0 0 {name=M1_15 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 476 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 506 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 536 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 506 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {input unit 15 of 20 (as M1_1)} 1110 446 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 506 0 0 {name=M1_16 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 476 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 506 0 0 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 1580 536 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 506 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {input unit 16 of 20 (as M1_1)} 1630 446 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 506 0 0 {name=M1_17 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 476 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 506 0 0 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 536 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 506 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {input unit 17 of 20 (as M1_1)} 2150 446 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 506 0 0 {name=M1_18 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 476 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 506 0 0 {name=l70 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 536 0 0 {name=l71 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 506 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {input unit 18 of 20 (as M1_1)} 2670 446 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 766 0 0 {name=M1_19 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 736 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 766 0 0 {name=l74 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 796 0 0 {name=l75 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 766 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {input unit 19 of 20 (as M1_1)} 70 706 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 766 0 0 {name=M1_20 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 736 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 766 0 0 {name=l78 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 796 0 0 {name=l79 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 766 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {input unit 20 of 20 (as M1_1)} 590 706 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 766 0 0 {name=M1c l=0.5u w=2000u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 736 0 0 {name=l81 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 766 0 0 {name=l82 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1060 796 0 0 {name=l83 sig_type=std_logic lab=f}
C {lab_pin.sym} 1060 766 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {input cascode: holds d1 at vdda-0.25 V, so Cgd of M1 sees no Miller gain
(folding node swing would add ~50 pF at in); its drain adds only ~1 pF to f} 1110 706 0 0 0.18 0.18 {}
C {capa.sym} 1560 766 0 0 {name=Cwf m=1 value=0.3p}
C {lab_pin.sym} 1560 736 0 0 {name=l85 sig_type=std_logic lab=f}
C {lab_pin.sym} 1560 796 0 0 {name=l86 sig_type=std_logic lab=vssa}
T {ESTIMATED wire load on the folding node (0.3 pF)} 1630 706 0 0 0.18 0.18 {}
C {capa.sym} 2080 766 0 0 {name=Cwin m=1 value=2p}
C {lab_pin.sym} 2080 736 0 0 {name=l87 sig_type=std_logic lab=in}
C {lab_pin.sym} 2080 796 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {ESTIMATED wire load on in (2 pF)} 2150 706 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 766 0 0 {name=Ms l=2.5u w=920u ng=92 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 736 0 0 {name=l89 sig_type=std_logic lab=f}
C {lab_pin.sym} 2580 766 0 0 {name=l90 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 2620 796 0 0 {name=l91 sig_type=std_logic lab=ss}
C {lab_pin.sym} 2620 766 0 0 {name=l92 sig_type=std_logic lab=vssa}
T {folding sink 2.3 mA = 46 x 50 uA (Mrefs): input 2.0 + cascode 0.3;
Long L and area 2300 um2 for its 1/f; Vdsat 0.31} 2670 706 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1026 0 0 {name=Rs w=20u l=16.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 996 0 0 {name=l93 sig_type=std_logic lab=ss}
C {lab_pin.sym} 0 1056 0 0 {name=l94 sig_type=std_logic lab=vssa}
T {sink degeneration 217 Ohm (0.5 V): gm_eff 3.6 mS, gm_eff/gm_in = 0.11 (DR4)} 70 966 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1026 0 0 {name=Mnc l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 996 0 0 {name=l95 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 1026 0 0 {name=l96 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 540 1056 0 0 {name=l97 sig_type=std_logic lab=f}
C {lab_pin.sym} 540 1026 0 0 {name=l98 sig_type=std_logic lab=vssa}
T {NMOS cascode 0.3 mA, gm+gmb 3.7 mS: folding-node pole > 200 MHz
(f carries 2.5 pF); L 1 um for gm*ro ~120 (90 dB open loop)} 590 966 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1026 0 0 {name=Mpc l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 996 0 0 {name=l99 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 1026 0 0 {name=l100 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1060 1056 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 1026 0 0 {name=l102 sig_type=std_logic lab=vdda}
T {PMOS cascode of the load, 0.3 mA} 1110 966 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1026 0 0 {name=Mpl l=3u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 996 0 0 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1026 0 0 {name=l104 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1580 1056 0 0 {name=l105 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1580 1026 0 0 {name=l106 sig_type=std_logic lab=vdda}
T {PMOS load 0.3 mA = 15 x 20 uA (Mrl), Vov 0.33,
gm 1.2 mS (low gm/ID for its noise), gate filtered (pbf)} 1630 966 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1026 0 0 {name=Cc model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 996 0 0 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 2080 1056 0 0 {name=l108 sig_type=std_logic lab=vssa}
T {dominant pole at x: 3.0 pF; loop crossover 31 MHz, PM 60 deg at tt
with C1/Ct = 1/38 (DR3)} 2150 966 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1026 0 0 {name=Mf l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 996 0 0 {name=l109 sig_type=std_logic lab=ofol}
C {lab_pin.sym} 2580 1026 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 2620 1056 0 0 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 1026 0 0 {name=l112 sig_type=std_logic lab=ofol}
T {PMOS follower, body to its source, 0.48 mA: gm 4.8 mS;
out = x + 0.73 V (tt)} 2670 966 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1286 0 0 {name=Mfs l=1u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1256 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1286 0 0 {name=l114 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 20 1316 0 0 {name=l115 sig_type=std_logic lab=ofol}
C {lab_pin.sym} 20 1286 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {follower current 0.6 mA = 60 x 10 uA (Mrs2): follower 0.48 + tap 0.12;
Vdsat 0.2: saturated at out = vdda - 0.3 (fast_hot)} 70 1226 0 0 0.18 0.18 {}
C {vsource.sym} 520 1286 0 0 {name=Vlp value=0 savecurrent=false}
C {lab_pin.sym} 520 1256 0 0 {name=l117 sig_type=std_logic lab=ofol}
C {lab_pin.sym} 520 1316 0 0 {name=l118 sig_type=std_logic lab=out}
T {STABILITY PROBE: 0 V in series at the loop break (follower source -> out)} 590 1226 0 0 0.18 0.18 {}
C {isource.sym} 1040 1286 0 0 {name=Ilp value=0}
C {lab_pin.sym} 1040 1256 0 0 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 1316 0 0 {name=l120 sig_type=std_logic lab=out}
T {STABILITY PROBE: 0 A injection into out (Tian / Middlebrook double injection)} 1110 1226 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 1286 0 0 {name=Ra w=4u l=38u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1256 0 0 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 1560 1316 0 0 {name=l122 sig_type=std_logic lab=tap}
T {lift R_a 2.5 kOhm: tap = out - 0.30 V, at the in potential;
tap impedance 2.5 k < R_T2/50 = 3.7 k} 1630 1226 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1286 0 0 {name=Ma l=2.5u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1256 0 0 {name=l123 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2060 1286 0 0 {name=l124 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 1316 0 0 {name=l125 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2100 1286 0 0 {name=l126 sig_type=std_logic lab=vssa}
T {tap sink I_a = 12 x ib = 0.12 mA} 2150 1226 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 1286 0 0 {name=Rsa w=1u l=15.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1256 0 0 {name=l127 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2600 1316 0 0 {name=l128 sig_type=std_logic lab=vssa}
T {its degeneration 4.2 kOhm (0.5 V, as Rr/12): low noise into the tap} 2670 1226 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1546 0 0 {name=RT1 l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1516 0 0 {name=l129 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 1546 0 0 {name=l130 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 1576 0 0 {name=l131 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 1546 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {R_T1: one R_T unit, about 550 kOhm (>= 500 k every corner), Vov ~0.4 V;
saturated current = I_rt 0.4 uA > 3 x 85 nA} 70 1486 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1546 0 0 {name=RT2a l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1516 0 0 {name=l133 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 1546 0 0 {name=l134 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 1576 0 0 {name=l135 sig_type=std_logic lab=pz}
C {lab_pin.sym} 540 1546 0 0 {name=l136 sig_type=std_logic lab=vdda}
T {R_T2 unit a: R_T2 = 3 units in parallel = R_T1/3 (C2/C1 = 3)} 590 1486 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1546 0 0 {name=RT2b l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1516 0 0 {name=l137 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1020 1546 0 0 {name=l138 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 1576 0 0 {name=l139 sig_type=std_logic lab=pz}
C {lab_pin.sym} 1060 1546 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {R_T2 unit b (separate instance, own mismatch draw)} 1110 1486 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1546 0 0 {name=RT2c l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1516 0 0 {name=l141 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1540 1546 0 0 {name=l142 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 1576 0 0 {name=l143 sig_type=std_logic lab=pz}
C {lab_pin.sym} 1580 1546 0 0 {name=l144 sig_type=std_logic lab=vdda}
T {R_T2 unit c} 1630 1486 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1546 0 0 {name=C1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1516 0 0 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 1576 0 0 {name=l146 sig_type=std_logic lab=in}
T {C1 = 8.0 pF: 1 pC gives -125 mV} 2150 1486 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1546 0 0 {name=C2a model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1516 0 0 {name=l147 sig_type=std_logic lab=out}
C {lab_pin.sym} 2600 1576 0 0 {name=l148 sig_type=std_logic lab=pz}
T {C2 unit a (8 pF, as C1): C2 = 24 pF in three units} 2670 1486 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1806 0 0 {name=C2b model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1776 0 0 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1836 0 0 {name=l150 sig_type=std_logic lab=pz}
T {C2 unit b} 70 1746 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 1806 0 0 {name=C2c model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1776 0 0 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 1836 0 0 {name=l152 sig_type=std_logic lab=pz}
T {C2 unit c} 590 1746 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1806 0 0 {name=Mrs l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1776 0 0 {name=l153 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1020 1806 0 0 {name=l154 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1060 1836 0 0 {name=l155 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 1806 0 0 {name=l156 sig_type=std_logic lab=vdda}
T {reset switch tap-in (not across C1): R_on ~5 kOhm (>= 3 k), channel
charge ~2.6 fC; rst high closes it; out stays at its operating point} 1110 1746 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1806 0 0 {name=Msd l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1776 0 0 {name=l157 sig_type=std_logic lab=h}
C {lab_pin.sym} 1540 1806 0 0 {name=l158 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 1836 0 0 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 1806 0 0 {name=l160 sig_type=std_logic lab=vssa}
T {standby detector: on while ib carries current} 1630 1746 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1806 0 0 {name=Mhl l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1776 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 1806 0 0 {name=l162 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 1836 0 0 {name=l163 sig_type=std_logic lab=h}
C {lab_pin.sym} 2100 1806 0 0 {name=l164 sig_type=std_logic lab=vdda}
T {weak pull-up of h (~1 uA while biased, none in standby)} 2150 1746 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1806 0 0 {name=Mgp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1776 0 0 {name=l165 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 1806 0 0 {name=l166 sig_type=std_logic lab=h}
C {lab_pin.sym} 2620 1836 0 0 {name=l167 sig_type=std_logic lab=g}
C {lab_pin.sym} 2620 1806 0 0 {name=l168 sig_type=std_logic lab=vdda}
T {inverter: g high while biased} 2670 1746 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2066 0 0 {name=Mgn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2036 0 0 {name=l169 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 2066 0 0 {name=l170 sig_type=std_logic lab=h}
C {lab_pin.sym} 20 2096 0 0 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2066 0 0 {name=l172 sig_type=std_logic lab=vssa}
T {inverter: g low in standby} 70 2006 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2066 0 0 {name=Mxu l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2036 0 0 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 2066 0 0 {name=l174 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 2096 0 0 {name=l175 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 2066 0 0 {name=l176 sig_type=std_logic lab=vdda}
T {standby (ib = 0): x to vdda, follower off, so the leakage parks in high;
off once ib flows} 590 2006 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2066 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2036 0 0 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 2066 0 0 {name=l178 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 2096 0 0 {name=l179 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1060 2066 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {rst inverter (rstb low = reset closed)} 1110 2006 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2066 0 0 {name=Min l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2036 0 0 {name=l181 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1540 2066 0 0 {name=l182 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 2096 0 0 {name=l183 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 2066 0 0 {name=l184 sig_type=std_logic lab=vssa}
T {rst inverter} 1630 2006 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2066 0 0 {name=Mib l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2036 0 0 {name=l185 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2060 2066 0 0 {name=l186 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 2096 0 0 {name=l187 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2100 2066 0 0 {name=l188 sig_type=std_logic lab=vssa}
T {ib input: 10 uA into a degenerated NMOS diode (ib pin ~1.6 V tt)} 2150 2006 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 2066 0 0 {name=Rr w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 2036 0 0 {name=l189 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2600 2096 0 0 {name=l190 sig_type=std_logic lab=vssa}
T {reference degeneration 50 kOhm (0.5 V)} 2670 2006 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2326 0 0 {name=Mb6 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2296 0 0 {name=l191 sig_type=std_logic lab=pr6}
C {lab_pin.sym} -20 2326 0 0 {name=l192 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2356 0 0 {name=l193 sig_type=std_logic lab=sb6}
C {lab_pin.sym} 20 2326 0 0 {name=l194 sig_type=std_logic lab=vssa}
T {10 uA to the sink reference branch} 70 2266 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 2326 0 0 {name=Rb6 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2296 0 0 {name=l195 sig_type=std_logic lab=sb6}
C {lab_pin.sym} 520 2356 0 0 {name=l196 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 590 2266 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2326 0 0 {name=Mp6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2296 0 0 {name=l197 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 2326 0 0 {name=l198 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 1060 2356 0 0 {name=l199 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 1060 2326 0 0 {name=l200 sig_type=std_logic lab=vdda}
T {PMOS diode of the sink reference branch} 1110 2266 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2326 0 0 {name=Mp7 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2296 0 0 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 2326 0 0 {name=l202 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 1580 2356 0 0 {name=l203 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1580 2326 0 0 {name=l204 sig_type=std_logic lab=vdda}
T {50 uA into the sink reference (charges the filter in 0.4 us at wake-up)} 1630 2266 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2326 0 0 {name=Mrefs l=2.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2296 0 0 {name=l205 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2060 2326 0 0 {name=l206 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2100 2356 0 0 {name=l207 sig_type=std_logic lab=srefs}
C {lab_pin.sym} 2100 2326 0 0 {name=l208 sig_type=std_logic lab=vssa}
T {sink reference diode: Ms / 46 at 50 uA} 2150 2266 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 2326 0 0 {name=Rrefs w=1u l=38.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 2296 0 0 {name=l209 sig_type=std_logic lab=srefs}
C {lab_pin.sym} 2600 2356 0 0 {name=l210 sig_type=std_logic lab=vssa}
T {10 kOhm = Rs x 46} 2670 2266 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2586 0 0 {name=Mfn l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2556 0 0 {name=l211 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 2586 0 0 {name=l212 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2616 0 0 {name=l213 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 20 2586 0 0 {name=l214 sig_type=std_logic lab=vssa}
T {sink gate filter R: NMOS in triode, ~10 MOhm
(the 46x mirror would copy the reference noise)} 70 2526 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2586 0 0 {name=Mbn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2556 0 0 {name=l215 sig_type=std_logic lab=nref}
C {lab_pin.sym} 500 2586 0 0 {name=l216 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 2616 0 0 {name=l217 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 540 2586 0 0 {name=l218 sig_type=std_logic lab=vssa}
T {filter bypass while rst is high (wake-up: nbf settles in the reset time)} 590 2526 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2586 0 0 {name=Cgn l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2556 0 0 {name=l219 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 2586 0 0 {name=l220 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1060 2616 0 0 {name=l221 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 2586 0 0 {name=l222 sig_type=std_logic lab=vssa}
T {sink gate filter C: NMOS gate ~5 pF (+ Ms Cgs 7 pF)} 1110 2526 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2586 0 0 {name=Mb1 l=2.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2556 0 0 {name=l223 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 2586 0 0 {name=l224 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 2616 0 0 {name=l225 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1580 2586 0 0 {name=l226 sig_type=std_logic lab=vssa}
T {20 uA to the load reference} 1630 2526 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2080 2586 0 0 {name=Rb1 w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2556 0 0 {name=l227 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2080 2616 0 0 {name=l228 sig_type=std_logic lab=vssa}
T {25 kOhm (Rr / 2)} 2150 2526 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2586 0 0 {name=Mrl l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2556 0 0 {name=l229 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 2586 0 0 {name=l230 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2620 2616 0 0 {name=l231 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2620 2586 0 0 {name=l232 sig_type=std_logic lab=vdda}
T {load reference diode (Mpl / 15)} 2670 2526 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2846 0 0 {name=Mfp l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2816 0 0 {name=l233 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 2846 0 0 {name=l234 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2876 0 0 {name=l235 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 20 2846 0 0 {name=l236 sig_type=std_logic lab=vdda}
T {load gate filter R: PMOS in triode} 70 2786 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2846 0 0 {name=Mbp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2816 0 0 {name=l237 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 2846 0 0 {name=l238 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 540 2876 0 0 {name=l239 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 540 2846 0 0 {name=l240 sig_type=std_logic lab=vdda}
T {load filter bypass while rst is high} 590 2786 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2846 0 0 {name=Cgp l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2816 0 0 {name=l241 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 2846 0 0 {name=l242 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1060 2876 0 0 {name=l243 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 2846 0 0 {name=l244 sig_type=std_logic lab=vdda}
T {load gate filter C: PMOS gate ~5 pF} 1110 2786 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2846 0 0 {name=Mb2 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2816 0 0 {name=l245 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1540 2846 0 0 {name=l246 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 2876 0 0 {name=l247 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1580 2846 0 0 {name=l248 sig_type=std_logic lab=vssa}
T {10 uA to the follower-source reference} 1630 2786 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2080 2846 0 0 {name=Rb2 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2816 0 0 {name=l249 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 2080 2876 0 0 {name=l250 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 2150 2786 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2846 0 0 {name=Mrs2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2816 0 0 {name=l251 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 2846 0 0 {name=l252 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 2620 2876 0 0 {name=l253 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 2620 2846 0 0 {name=l254 sig_type=std_logic lab=vdda}
T {follower-source reference diode (Mfs / 60)} 2670 2786 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3106 0 0 {name=Mb3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3076 0 0 {name=l255 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3106 0 0 {name=l256 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 20 3136 0 0 {name=l257 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 20 3106 0 0 {name=l258 sig_type=std_logic lab=vdda}
T {20 uA into the NMOS cascode bias} 70 3046 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3106 0 0 {name=Mcb l=2.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3076 0 0 {name=l259 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 500 3106 0 0 {name=l260 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 540 3136 0 0 {name=l261 sig_type=std_logic lab=scb}
C {lab_pin.sym} 540 3106 0 0 {name=l262 sig_type=std_logic lab=vssa}
T {NMOS cascode bias: nbc = 0.5 V + Vgs(W/L 2/2.6 at 20 uA) -> f ~0.94 V
(sink Vds 0.45, Vdsat 0.31)} 590 3046 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 3106 0 0 {name=Rcb w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3076 0 0 {name=l263 sig_type=std_logic lab=scb}
C {lab_pin.sym} 1040 3136 0 0 {name=l264 sig_type=std_logic lab=vssa}
T {25 kOhm: tracks the sink's 0.5 V drop} 1110 3046 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3106 0 0 {name=Cnbc l=10u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3076 0 0 {name=l265 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 3106 0 0 {name=l266 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 1580 3136 0 0 {name=l267 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 3106 0 0 {name=l268 sig_type=std_logic lab=vssa}
T {nbc bypass ~7.5 pF: keeps the cascode gate quiet (its noise moves f)} 1630 3046 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 3106 0 0 {name=Mb4 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3076 0 0 {name=l269 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 2060 3106 0 0 {name=l270 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 3136 0 0 {name=l271 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2100 3106 0 0 {name=l272 sig_type=std_logic lab=vssa}
T {10 uA to the PMOS cascode bias} 2150 3046 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 3106 0 0 {name=Rb4 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 3076 0 0 {name=l273 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2600 3136 0 0 {name=l274 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 2670 3046 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3366 0 0 {name=Mpcb l=1.35u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3336 0 0 {name=l275 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3366 0 0 {name=l276 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 3396 0 0 {name=l277 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 3366 0 0 {name=l278 sig_type=std_logic lab=vdda}
T {PMOS cascode bias: pbc = vdda - 1.6 V (tt); load Vsd 0.5} 70 3306 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3366 0 0 {name=Cpbc l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3336 0 0 {name=l279 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 3366 0 0 {name=l280 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 540 3396 0 0 {name=l281 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 3366 0 0 {name=l282 sig_type=std_logic lab=vdda}
T {pbc bypass ~2.5 pF} 590 3306 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3366 0 0 {name=Mb5 l=2.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3336 0 0 {name=l283 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1020 3366 0 0 {name=l284 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 3396 0 0 {name=l285 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 1060 3366 0 0 {name=l286 sig_type=std_logic lab=vssa}
T {20 uA to the input-cascode bias} 1110 3306 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 3366 0 0 {name=Rb5 w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 3336 0 0 {name=l287 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 1560 3396 0 0 {name=l288 sig_type=std_logic lab=vssa}
T {25 kOhm (Rr / 2)} 1630 3306 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 3366 0 0 {name=M1cb l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3336 0 0 {name=l289 sig_type=std_logic lab=v1r}
C {lab_pin.sym} 2060 3366 0 0 {name=l290 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 2100 3396 0 0 {name=l291 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 2100 3366 0 0 {name=l292 sig_type=std_logic lab=vdda}
T {input-cascode bias: M1c density (M1c / 100)} 2150 3306 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 3366 0 0 {name=R1cb w=1u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 3336 0 0 {name=l293 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2600 3396 0 0 {name=l294 sig_type=std_logic lab=v1r}
T {12.5 kOhm: M1 Vsd = 0.25 V} 2670 3306 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3626 0 0 {name=Cvb1 l=10u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3596 0 0 {name=l295 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3626 0 0 {name=l296 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 20 3656 0 0 {name=l297 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 3626 0 0 {name=l298 sig_type=std_logic lab=vdda}
T {vb1 bypass ~10 pF: vb1 noise moves d1, and M1 at Vsd 0.25 V has gds = gm/100} 70 3566 0 0 0.18 0.18 {}
T {Saturation detector (sat, to bias: ready is held low while sat is high): the CSA output saturated high (x at vdda) while in is not parked high.} 0 3500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3626 0 0 {name=Mde l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3596 0 0 {name=l299 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 3626 0 0 {name=l300 sig_type=std_logic lab=h}
C {lab_pin.sym} 540 3656 0 0 {name=l301 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 540 3626 0 0 {name=l302 sig_type=std_logic lab=vdda}
T {saturation detector supply: on while ib flows (h low); off in
standby, so no detector path} 570 3566 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3626 0 0 {name=Mdx l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3596 0 0 {name=l303 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1020 3626 0 0 {name=l304 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 3656 0 0 {name=l305 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1060 3626 0 0 {name=l306 sig_type=std_logic lab=vdda}
T {x comparator: xa low (saturated) once vdda - x < 0.72 V tt
(0.60 fast_hot, 0.84 slow_cold); x sits 1.11 / 0.92 / 1.32 V below
vdda, at vdda when the CSA is saturated high: 0.32 V margin or more} 1090 3566 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3626 0 0 {name=Mwa l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3596 0 0 {name=l307 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1540 3626 0 0 {name=l308 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 3656 0 0 {name=l309 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 3626 0 0 {name=l310 sig_type=std_logic lab=vssa}
T {xa sink ~0.65 uA from the ib gate (0.55-0.8 uA over corners);
off in standby} 1610 3566 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 3626 0 0 {name=Mha l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3596 0 0 {name=l311 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2060 3626 0 0 {name=l312 sig_type=std_logic lab=h}
C {lab_pin.sym} 2100 3656 0 0 {name=l313 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 3626 0 0 {name=l314 sig_type=std_logic lab=vssa}
T {xa low in standby (no current: Mde off)} 2130 3566 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 3626 0 0 {name=Md l=0.5u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3596 0 0 {name=l315 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2580 3626 0 0 {name=l316 sig_type=std_logic lab=in}
C {lab_pin.sym} 2620 3656 0 0 {name=l317 sig_type=std_logic lab=na}
C {lab_pin.sym} 2620 3626 0 0 {name=l318 sig_type=std_logic lab=vdda}
T {in comparator: one M1 finger (25 um, L 0.5 u), M1's density:
na high while vdda - in > 0.55 V tt (0.42 fast_hot, 0.69 slow_cold),
so at the in level (0.65 / 0.54 / 0.77) and below; low while in is
parked high (standby, first microsecond of a wake)} 2650 3566 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3886 0 0 {name=Mwb l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3856 0 0 {name=l319 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 3886 0 0 {name=l320 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 3916 0 0 {name=l321 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 3886 0 0 {name=l322 sig_type=std_logic lab=vssa}
T {na sink ~0.65 uA, as Mwa} 50 3826 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3886 0 0 {name=Mhb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3856 0 0 {name=l323 sig_type=std_logic lab=na}
C {lab_pin.sym} 500 3886 0 0 {name=l324 sig_type=std_logic lab=h}
C {lab_pin.sym} 540 3916 0 0 {name=l325 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 3886 0 0 {name=l326 sig_type=std_logic lab=vssa}
T {na low in standby} 570 3826 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3886 0 0 {name=Mnp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3856 0 0 {name=l327 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 3886 0 0 {name=l328 sig_type=std_logic lab=na}
C {lab_pin.sym} 1060 3916 0 0 {name=l329 sig_type=std_logic lab=nab}
C {lab_pin.sym} 1060 3886 0 0 {name=l330 sig_type=std_logic lab=vdda}
T {inverter na -> nab (switching current only)} 1090 3826 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3886 0 0 {name=Mnn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3856 0 0 {name=l331 sig_type=std_logic lab=nab}
C {lab_pin.sym} 1540 3886 0 0 {name=l332 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 3916 0 0 {name=l333 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 3886 0 0 {name=l334 sig_type=std_logic lab=vssa}
T {inverter} 1610 3826 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 3886 0 0 {name=Msp1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3856 0 0 {name=l335 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 3886 0 0 {name=l336 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2100 3916 0 0 {name=l337 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2100 3886 0 0 {name=l338 sig_type=std_logic lab=vdda}
T {sat = NOR(xa, nab): high while x is at vdda and in is not parked high} 2130 3826 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 3886 0 0 {name=Msp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3856 0 0 {name=l339 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2580 3886 0 0 {name=l340 sig_type=std_logic lab=nab}
C {lab_pin.sym} 2620 3916 0 0 {name=l341 sig_type=std_logic lab=sat}
C {lab_pin.sym} 2620 3886 0 0 {name=l342 sig_type=std_logic lab=vdda}
T {NOR series PMOS (twice the inverter width)} 2650 3826 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4146 0 0 {name=Msn1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4116 0 0 {name=l343 sig_type=std_logic lab=sat}
C {lab_pin.sym} -20 4146 0 0 {name=l344 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 4176 0 0 {name=l345 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 4146 0 0 {name=l346 sig_type=std_logic lab=vssa}
T {NOR} 50 4086 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 4146 0 0 {name=Msn2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4116 0 0 {name=l347 sig_type=std_logic lab=sat}
C {lab_pin.sym} 500 4146 0 0 {name=l348 sig_type=std_logic lab=nab}
C {lab_pin.sym} 540 4176 0 0 {name=l349 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 4146 0 0 {name=l350 sig_type=std_logic lab=vssa}
T {NOR; sat = 0 in standby (nab high), no static current} 570 4086 0 0 0.18 0.18 {}
