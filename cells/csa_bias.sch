v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_bias} -400 -700 0 0 0.5 0.5 {}
T {csa_bias: the bias of csa_core (release 0.2: split from the drawn core; schematic only).} -400 -590 0 0 0.25 0.25 {}
T {ib (10 uA from bias ib_csa) into Mib + Rr; every current of csa_core is a ratio of it. ib = 0: no current path, act low (csa_core x to vdda).} -400 -568 0 0 0.25 0.25 {}
T {Outputs to csa_core: vb1 (input cascode), nbf (folding sink, RC-filtered), nbc (NMOS cascode), pbc (PMOS cascode), pbf (load, RC-filtered),} -400 -546 0 0 0.25 0.25 {}
T {pbs (follower source), rstb (reset switch gate, from the rst inverter), act (standby pull-up gate). The sink and load filters are bypassed while rst is high.} -400 -524 0 0 0.25 0.25 {}
T {Release 0.2: the saturation flag sat (release 0.1: ready held low while the CSA output was saturated) is retired: bias's own power-on} -400 -502 0 0 0.25 0.25 {}
T {condition (vdda threshold with hysteresis, settled reference) and the reset held until then do its work (doc/logic.md). Design notes: doc/csa_core.md.} -400 -480 0 0 0.25 0.25 {}
C {ipin.sym} -400 -418 0 0 {name=p1 lab=ib}
C {ipin.sym} -400 -388 0 0 {name=p2 lab=rst}
C {opin.sym} -400 -268 0 0 {name=p6 lab=rstb}
C {opin.sym} -400 -238 0 0 {name=p7 lab=vb1}
C {opin.sym} -400 -208 0 0 {name=p8 lab=nbf}
C {opin.sym} -400 -178 0 0 {name=p9 lab=nbc}
C {opin.sym} -400 -148 0 0 {name=p10 lab=pbc}
C {opin.sym} -400 -118 0 0 {name=p11 lab=pbf}
C {opin.sym} -400 -88 0 0 {name=p12 lab=pbs}
C {opin.sym} -400 -58 0 0 {name=p13 lab=act}
C {iopin.sym} -400 -28 0 0 {name=p14 lab=vdda}
C {iopin.sym} -400 2 0 0 {name=p15 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 182 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 152 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 182 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 212 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 182 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {rst inverter (rstb low = reset closed)} 70 122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 182 0 0 {name=Min l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 152 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 500 182 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 212 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 182 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {rst inverter} 590 122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 182 0 0 {name=Mib l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 152 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 182 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 212 0 0 {name=l11 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1060 182 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {ib input: 10 uA into a degenerated NMOS diode (ib pin ~1.6 V tt); its gate line is also csa_core nb (tap sink)} 1110 122 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 182 0 0 {name=Rr w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 152 0 0 {name=l13 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1560 212 0 0 {name=l14 sig_type=std_logic lab=vssa}
T {reference degeneration 50 kOhm (0.5 V)} 1630 122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 182 0 0 {name=Msd l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 152 0 0 {name=l15 sig_type=std_logic lab=h}
C {lab_pin.sym} 2060 182 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 212 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 182 0 0 {name=l18 sig_type=std_logic lab=vssa}
T {standby detector: on while ib carries current} 2150 122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 182 0 0 {name=Mhl l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 152 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 182 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 212 0 0 {name=l21 sig_type=std_logic lab=h}
C {lab_pin.sym} 2620 182 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {weak pull-up of h (~1 uA while biased, none in standby)} 2670 122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 442 0 0 {name=Mgp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 412 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 442 0 0 {name=l24 sig_type=std_logic lab=h}
C {lab_pin.sym} 20 472 0 0 {name=l25 sig_type=std_logic lab=act}
C {lab_pin.sym} 20 442 0 0 {name=l26 sig_type=std_logic lab=vdda}
T {inverter: act high while biased (gate of csa_core Mxu and of Mvr)} 70 382 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 442 0 0 {name=Mgn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 412 0 0 {name=l27 sig_type=std_logic lab=act}
C {lab_pin.sym} 500 442 0 0 {name=l28 sig_type=std_logic lab=h}
C {lab_pin.sym} 540 472 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 442 0 0 {name=l30 sig_type=std_logic lab=vssa}
T {inverter: act low in standby} 590 382 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 442 0 0 {name=Mb6 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 412 0 0 {name=l31 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 1020 442 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 472 0 0 {name=l33 sig_type=std_logic lab=sb6}
C {lab_pin.sym} 1060 442 0 0 {name=l34 sig_type=std_logic lab=vssa}
T {10 uA to the sink reference branch} 1110 382 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 442 0 0 {name=Rb6 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 412 0 0 {name=l35 sig_type=std_logic lab=sb6}
C {lab_pin.sym} 1560 472 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 1630 382 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 442 0 0 {name=Mp6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 412 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 442 0 0 {name=l38 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 2100 472 0 0 {name=l39 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 2100 442 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {PMOS diode of the sink reference branch} 2150 382 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 442 0 0 {name=Mp7 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 412 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 442 0 0 {name=l42 sig_type=std_logic lab=pr6}
C {lab_pin.sym} 2620 472 0 0 {name=l43 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2620 442 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {50 uA into the sink reference (charges the filter in 0.4 us at wake-up)} 2670 382 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 702 0 0 {name=Mrefs l=2.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 672 0 0 {name=l45 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 702 0 0 {name=l46 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 732 0 0 {name=l47 sig_type=std_logic lab=srefs}
C {lab_pin.sym} 20 702 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {sink reference diode: Ms / 46 at 50 uA} 70 642 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 702 0 0 {name=Rrefs w=1u l=38.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 672 0 0 {name=l49 sig_type=std_logic lab=srefs}
C {lab_pin.sym} 520 732 0 0 {name=l50 sig_type=std_logic lab=vssa}
T {10 kOhm = Rs x 46} 590 642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 702 0 0 {name=Mfn l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 672 0 0 {name=l51 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1020 702 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 732 0 0 {name=l53 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1060 702 0 0 {name=l54 sig_type=std_logic lab=vssa}
T {sink gate filter R: NMOS in triode, ~10 MOhm
(the 46x mirror would copy the reference noise)} 1110 642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 702 0 0 {name=Mbn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 672 0 0 {name=l55 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1540 702 0 0 {name=l56 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 732 0 0 {name=l57 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1580 702 0 0 {name=l58 sig_type=std_logic lab=vssa}
T {filter bypass while rst is high (wake-up: nbf settles in the reset time)} 1630 642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 702 0 0 {name=Cgn l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 672 0 0 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2060 702 0 0 {name=l60 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 2100 732 0 0 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 702 0 0 {name=l62 sig_type=std_logic lab=vssa}
T {sink gate filter C: NMOS gate ~5 pF (+ Ms Cgs 7 pF)} 2150 642 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 702 0 0 {name=Mb1 l=2.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 672 0 0 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2580 702 0 0 {name=l64 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 732 0 0 {name=l65 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2620 702 0 0 {name=l66 sig_type=std_logic lab=vssa}
T {20 uA to the load reference} 2670 642 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 962 0 0 {name=Rb1 w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 932 0 0 {name=l67 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 0 992 0 0 {name=l68 sig_type=std_logic lab=vssa}
T {25 kOhm (Rr / 2)} 70 902 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 962 0 0 {name=Mrl l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 932 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 962 0 0 {name=l70 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 992 0 0 {name=l71 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 962 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {load reference diode (Mpl / 15)} 590 902 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 962 0 0 {name=Mfp l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 932 0 0 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 962 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 992 0 0 {name=l75 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1060 962 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {load gate filter R: PMOS in triode} 1110 902 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 962 0 0 {name=Mbp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 932 0 0 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 962 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1580 992 0 0 {name=l79 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 1580 962 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {load filter bypass while rst is high} 1630 902 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 962 0 0 {name=Cgp l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 932 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 962 0 0 {name=l82 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 2100 992 0 0 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2100 962 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {load gate filter C: PMOS gate ~5 pF} 2150 902 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 962 0 0 {name=Mb2 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 932 0 0 {name=l85 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 2580 962 0 0 {name=l86 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 992 0 0 {name=l87 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 2620 962 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {10 uA to the follower-source reference} 2670 902 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1222 0 0 {name=Rb2 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1192 0 0 {name=l89 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 0 1252 0 0 {name=l90 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 70 1162 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1222 0 0 {name=Mrs2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1192 0 0 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1222 0 0 {name=l92 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 540 1252 0 0 {name=l93 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 540 1222 0 0 {name=l94 sig_type=std_logic lab=vdda}
T {follower-source reference diode (Mfs / 60)} 590 1162 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1222 0 0 {name=Mb3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1192 0 0 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 1222 0 0 {name=l96 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1060 1252 0 0 {name=l97 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 1060 1222 0 0 {name=l98 sig_type=std_logic lab=vdda}
T {20 uA into the NMOS cascode bias} 1110 1162 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1222 0 0 {name=Mcb l=2.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1192 0 0 {name=l99 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 1540 1222 0 0 {name=l100 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 1580 1252 0 0 {name=l101 sig_type=std_logic lab=scb}
C {lab_pin.sym} 1580 1222 0 0 {name=l102 sig_type=std_logic lab=vssa}
T {NMOS cascode bias: nbc = 0.5 V + Vgs(W/L 2/2.6 at 20 uA) -> f ~0.94 V
(sink Vds 0.45, Vdsat 0.31)} 1630 1162 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2080 1222 0 0 {name=Rcb w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1192 0 0 {name=l103 sig_type=std_logic lab=scb}
C {lab_pin.sym} 2080 1252 0 0 {name=l104 sig_type=std_logic lab=vssa}
T {25 kOhm: tracks the sink's 0.5 V drop} 2150 1162 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1222 0 0 {name=Cnbc l=10u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1192 0 0 {name=l105 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2580 1222 0 0 {name=l106 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 2620 1252 0 0 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 1222 0 0 {name=l108 sig_type=std_logic lab=vssa}
T {nbc bypass ~7.5 pF: keeps the cascode gate quiet (its noise moves f)} 2670 1162 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1482 0 0 {name=Mb4 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1452 0 0 {name=l109 sig_type=std_logic lab=pbc}
C {lab_pin.sym} -20 1482 0 0 {name=l110 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1512 0 0 {name=l111 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 20 1482 0 0 {name=l112 sig_type=std_logic lab=vssa}
T {10 uA to the PMOS cascode bias} 70 1422 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 1482 0 0 {name=Rb4 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1452 0 0 {name=l113 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 520 1512 0 0 {name=l114 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 590 1422 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1482 0 0 {name=Mpcb l=1.35u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1452 0 0 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 1482 0 0 {name=l116 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1060 1512 0 0 {name=l117 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1060 1482 0 0 {name=l118 sig_type=std_logic lab=vdda}
T {PMOS cascode bias: pbc = vdda - 1.6 V (tt); load Vsd 0.5} 1110 1422 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1482 0 0 {name=Cpbc l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1452 0 0 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1482 0 0 {name=l120 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1580 1512 0 0 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1482 0 0 {name=l122 sig_type=std_logic lab=vdda}
T {pbc bypass ~2.5 pF} 1630 1422 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1482 0 0 {name=Mb5 l=2.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1452 0 0 {name=l123 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 2060 1482 0 0 {name=l124 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 1512 0 0 {name=l125 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 2100 1482 0 0 {name=l126 sig_type=std_logic lab=vssa}
T {20 uA to the input-cascode bias} 2150 1422 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 1482 0 0 {name=Rb5 w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1452 0 0 {name=l127 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 2600 1512 0 0 {name=l128 sig_type=std_logic lab=vssa}
T {25 kOhm (Rr / 2)} 2670 1422 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1742 0 0 {name=M1cb l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1712 0 0 {name=l129 sig_type=std_logic lab=v1r}
C {lab_pin.sym} -20 1742 0 0 {name=l130 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 20 1772 0 0 {name=l131 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 20 1742 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {input-cascode bias: M1c density (M1c / 100)} 70 1682 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 1742 0 0 {name=R1cb w=1u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1712 0 0 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 1772 0 0 {name=l134 sig_type=std_logic lab=v1r}
T {12.5 kOhm: M1 Vsd = 0.25 V} 590 1682 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1742 0 0 {name=Cvb1 l=10u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1712 0 0 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 1742 0 0 {name=l136 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1060 1772 0 0 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 1742 0 0 {name=l138 sig_type=std_logic lab=vdda}
T {vb1 bypass ~10 pF: vb1 noise moves d1, and M1 at Vsd 0.25 V has gds = gm/100} 1110 1682 0 0 0.18 0.18 {}
