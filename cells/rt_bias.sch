v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_bias} -400 -700 0 0 0.5 0.5 {}
T {rt_bias: replica bias of the R_T gates and of vrefb (release 0.1, first cut at tt).} -400 -590 0 0 0.25 0.25 {}
T {Replica: 1/40 copy of the csa_core amplifier core (input at the CSA input current density and Vsd, input cascode, degenerated sink,} -400 -568 0 0 0.25 0.25 {}
T {cascodes) with its own dominant-pole capacitor for loop factor 1 (DR1), driving the standard PMOS follower (as se_int), in unity} -400 -546 0 0 0.25 0.25 {}
T {feedback: vrefb = the CSA input potential. No RC filter in the vrefb path (DR2).} -400 -524 0 0 0.25 0.25 {}
T {vg_rt: diode-connected R_T units (20 x the unit, 10 x R_T1, at 10 x I_rt, I_rt = 0.4 uA) from vrefb: the R_T units of csa_core get Vov ~0.4 V and R_T1 ~550 kOhm.} -400 -502 0 0 0.25 0.25 {}
T {pwr_en_a low: PMOS gates and vg_rt to vdda, NMOS gates to vssa: no current path. Supply current 0.34 mA at tt (follower 200 uA).} -400 -480 0 0 0.25 0.25 {}
T {Loop break: vrefb_f (follower source) and vrefb (replica input, R_T diodes, the output) are separate ports joined at the level above; benches/stab_rep.spice breaks the loop between them. No probe in the cell.} -400 -458 0 0 0.25 0.25 {}
C {iopin.sym} -400 -396 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -366 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -336 0 0 {name=p3 lab=pwr_en_a}
C {ipin.sym} -400 -306 0 0 {name=p4 lab=ib}
C {opin.sym} -400 -276 0 0 {name=p5 lab=vg_rt}
C {iopin.sym} -400 -246 0 0 {name=p6 lab=vrefb}
C {opin.sym} -400 -216 0 0 {name=p7 lab=vrefb_f}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -96 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -126 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -96 0 0 {name=l2 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 20 -66 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -96 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {enable inverter: enb high in standby} 70 -156 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -96 0 0 {name=Min l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -126 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 -96 0 0 {name=l6 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 540 -66 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 -96 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {enable inverter} 590 -156 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -96 0 0 {name=Mib l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -126 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -96 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 -66 0 0 {name=l11 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1060 -96 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {ib input: 10 uA into a degenerated NMOS diode (as csa_core)} 1110 -156 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1560 -96 0 0 {name=Rr w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -126 0 0 {name=l13 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1560 -66 0 0 {name=l14 sig_type=std_logic lab=vssa}
T {reference degeneration 50 kOhm (0.5 V)} 1630 -156 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -96 0 0 {name=Moffn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -126 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2060 -96 0 0 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2100 -66 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 -96 0 0 {name=l18 sig_type=std_logic lab=vssa}
T {standby: NMOS mirror gates to vssa} 2150 -156 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -96 0 0 {name=Mr1 l=0.5u w=250u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -126 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 -96 0 0 {name=l20 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 2620 -66 0 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 -96 0 0 {name=l22 sig_type=std_logic lab=vdda}
T {replica input: 1/40 of the CSA input (10 mm, 25 um fingers) at 50 uA =
the same current density and Vsd, so vrefb = the CSA input potential} 2670 -156 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 164 0 0 {name=Mr1c l=0.5u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 134 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 164 0 0 {name=l24 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 20 194 0 0 {name=l25 sig_type=std_logic lab=f}
C {lab_pin.sym} 20 164 0 0 {name=l26 sig_type=std_logic lab=vdda}
T {input cascode, 1/40 of M1c: d1 at vdda - 0.25 V as in csa_core} 70 104 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 164 0 0 {name=Ms l=2.5u w=23u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 134 0 0 {name=l27 sig_type=std_logic lab=f}
C {lab_pin.sym} 500 164 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 194 0 0 {name=l29 sig_type=std_logic lab=ss}
C {lab_pin.sym} 540 164 0 0 {name=l30 sig_type=std_logic lab=vssa}
T {folding sink 57.5 uA = 5.75 x ib (1/40 of the CSA sink)} 590 104 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 164 0 0 {name=Rs w=1u l=33.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 134 0 0 {name=l31 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1040 194 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {sink degeneration 8.7 kOhm (0.5 V, as the CSA)} 1110 104 0 0 0.18 0.18 {}
C {capa.sym} 1560 164 0 0 {name=Cwf m=1 value=0.1p}
C {lab_pin.sym} 1560 134 0 0 {name=l33 sig_type=std_logic lab=f}
C {lab_pin.sym} 1560 194 0 0 {name=l34 sig_type=std_logic lab=vssa}
T {ESTIMATED wire load on the folding node (0.1 pF, ideal capacitor, schematic only: it leaves the cell when rt_bias is drawn)} 1630 104 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 164 0 0 {name=Mnc l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 134 0 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 2060 164 0 0 {name=l36 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 2100 194 0 0 {name=l37 sig_type=std_logic lab=f}
C {lab_pin.sym} 2100 164 0 0 {name=l38 sig_type=std_logic lab=vssa}
T {NMOS cascode 7.5 uA (1/40)} 2150 104 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 164 0 0 {name=Mpc l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 134 0 0 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2580 164 0 0 {name=l40 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 2620 194 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 2620 164 0 0 {name=l42 sig_type=std_logic lab=vdda}
T {PMOS cascode 7.5 uA} 2670 104 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 424 0 0 {name=Mpl l=3u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 394 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 424 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 454 0 0 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 424 0 0 {name=l46 sig_type=std_logic lab=vdda}
T {PMOS load 7.5 uA (Mrl x 0.75)} 70 364 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 424 0 0 {name=Cc model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 520 394 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 454 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {own dominant pole for loop factor 1 (DR1): 5.4 pF,
crossover 20 MHz, PM 64 deg at tt} 590 364 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 424 0 0 {name=Mf l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 394 0 0 {name=l49 sig_type=std_logic lab=vrefb_f}
C {lab_pin.sym} 1020 424 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 454 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1060 424 0 0 {name=l52 sig_type=std_logic lab=vrefb_f}
T {standard follower (as se_int): W 40 L 0.45 ng 4, body at its source} 1110 364 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 424 0 0 {name=Mfs l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 394 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 424 0 0 {name=l54 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1580 454 0 0 {name=l55 sig_type=std_logic lab=vrefb_f}
C {lab_pin.sym} 1580 424 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {follower current 200 uA = 20 x 10 uA (Mrs2); vrefb sources
30-55 uA into fd_int's reference network} 1630 364 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 684 0 0 {name=Mrt1 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 654 0 0 {name=l61 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} -20 684 0 0 {name=l62 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 714 0 0 {name=l63 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 684 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {diode-connected R_T units (csa_core's unit, PMOS 1/26 u; R_T1 is two of them), 20 in parallel at 10 x 0.4 uA, source at the
replica potential: the density of R_T1's two units at I_rt, 10x lower vg_rt impedance; Vov ~0.4 V, R_T1 ~550 kOhm} 70 624 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 684 0 0 {name=Mrt2 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 654 0 0 {name=l65 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 500 684 0 0 {name=l66 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 714 0 0 {name=l67 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 684 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {R_T diode unit 2 of 20} 590 624 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 684 0 0 {name=Mrt3 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 654 0 0 {name=l69 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1020 684 0 0 {name=l70 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 714 0 0 {name=l71 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 684 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {R_T diode unit 3 of 20} 1110 624 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 684 0 0 {name=Mrt4 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 654 0 0 {name=l73 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1540 684 0 0 {name=l74 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 714 0 0 {name=l75 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 684 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {R_T diode unit 4 of 20} 1630 624 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 684 0 0 {name=Mrt5 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 654 0 0 {name=l77 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 2060 684 0 0 {name=l78 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2100 714 0 0 {name=l79 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2100 684 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {R_T diode unit 5 of 20} 2150 624 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 684 0 0 {name=Mrt6 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 654 0 0 {name=l81 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 2580 684 0 0 {name=l82 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2620 714 0 0 {name=l83 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2620 684 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {R_T diode unit 6 of 20} 2670 624 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 944 0 0 {name=Mrt7 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 914 0 0 {name=l85 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} -20 944 0 0 {name=l86 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 974 0 0 {name=l87 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 944 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {R_T diode unit 7 of 20} 70 884 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 944 0 0 {name=Mrt8 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 914 0 0 {name=l89 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 500 944 0 0 {name=l90 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 974 0 0 {name=l91 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 944 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {R_T diode unit 8 of 20} 590 884 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 944 0 0 {name=Mrt9 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 914 0 0 {name=l93 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1020 944 0 0 {name=l94 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 974 0 0 {name=l95 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 944 0 0 {name=l96 sig_type=std_logic lab=vdda}
T {R_T diode unit 9 of 20} 1110 884 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 944 0 0 {name=Mrt10 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 914 0 0 {name=l97 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1540 944 0 0 {name=l98 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 974 0 0 {name=l99 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 944 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {R_T diode unit 10 of 20} 1630 884 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 944 0 0 {name=Mrtn l=4u w=8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 914 0 0 {name=l101 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2060 944 0 0 {name=l102 sig_type=std_logic lab=nrt}
C {lab_pin.sym} 2100 974 0 0 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 944 0 0 {name=l104 sig_type=std_logic lab=vssa}
T {10 x I_rt = 4 uA (10 of the 25 equal fingers of Mrtd)} 2150 884 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 944 0 0 {name=Mrtd l=4u w=20u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 914 0 0 {name=l105 sig_type=std_logic lab=nrt}
C {lab_pin.sym} 2580 944 0 0 {name=l106 sig_type=std_logic lab=nrt}
C {lab_pin.sym} 2620 974 0 0 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2620 944 0 0 {name=l108 sig_type=std_logic lab=vssa}
T {I_rt mirror reference: 25 fingers of 0.8/4 at 10 uA} 2670 884 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1204 0 0 {name=Mrtp l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1174 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1204 0 0 {name=l110 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 20 1234 0 0 {name=l111 sig_type=std_logic lab=nrt}
C {lab_pin.sym} 20 1204 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {10 uA into the I_rt mirror} 70 1144 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 1204 0 0 {name=Crt model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1174 0 0 {name=l113 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 520 1234 0 0 {name=l114 sig_type=std_logic lab=vssa}
T {vg_rt capacitor 1.35 pF: holds the gate against coupling from the R_T units} 590 1144 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1204 0 0 {name=Moffv l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1174 0 0 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 1204 0 0 {name=l116 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 1060 1234 0 0 {name=l117 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 1204 0 0 {name=l118 sig_type=std_logic lab=vdda}
T {standby: vg_rt to vdda, so R_T1 and R_T2 are off and the detector leakage parks in high (architecture, Budgets: Standby); at wake-up the I_rt sink brings vg_rt down in ~0.5 us} 1110 1144 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1204 0 0 {name=Mb1 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1174 0 0 {name=l119 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 1204 0 0 {name=l120 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1580 1234 0 0 {name=l121 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1580 1204 0 0 {name=l122 sig_type=std_logic lab=vssa}
T {10 uA to the load reference} 1630 1144 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2080 1204 0 0 {name=Rb1 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1174 0 0 {name=l123 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 2080 1234 0 0 {name=l124 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 2150 1144 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1204 0 0 {name=Mrl l=3u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1174 0 0 {name=l125 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 1204 0 0 {name=l126 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2620 1234 0 0 {name=l127 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2620 1204 0 0 {name=l128 sig_type=std_logic lab=vdda}
T {load reference diode} 2670 1144 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1464 0 0 {name=Mb2 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1434 0 0 {name=l129 sig_type=std_logic lab=pbs}
C {lab_pin.sym} -20 1464 0 0 {name=l130 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1494 0 0 {name=l131 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 20 1464 0 0 {name=l132 sig_type=std_logic lab=vssa}
T {10 uA to the PMOS source reference} 70 1404 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 1464 0 0 {name=Rb2 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1434 0 0 {name=l133 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 520 1494 0 0 {name=l134 sig_type=std_logic lab=vssa}
T {50 kOhm (as Rr)} 590 1404 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1464 0 0 {name=Mrs2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1434 0 0 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 1464 0 0 {name=l136 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1060 1494 0 0 {name=l137 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1060 1464 0 0 {name=l138 sig_type=std_logic lab=vdda}
T {PMOS source reference diode} 1110 1404 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1464 0 0 {name=Mb3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1434 0 0 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1464 0 0 {name=l140 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1580 1494 0 0 {name=l141 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 1580 1464 0 0 {name=l142 sig_type=std_logic lab=vdda}
T {10 uA into the NMOS cascode bias} 1630 1404 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1464 0 0 {name=Mcb l=2.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1434 0 0 {name=l143 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 2060 1464 0 0 {name=l144 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 2100 1494 0 0 {name=l145 sig_type=std_logic lab=scb}
C {lab_pin.sym} 2100 1464 0 0 {name=l146 sig_type=std_logic lab=vssa}
T {NMOS cascode bias (as csa_core): f ~0.94 V} 2150 1404 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2600 1464 0 0 {name=Rcb w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1434 0 0 {name=l147 sig_type=std_logic lab=scb}
C {lab_pin.sym} 2600 1494 0 0 {name=l148 sig_type=std_logic lab=vssa}
T {50 kOhm} 2670 1404 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1724 0 0 {name=Cnbc l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1694 0 0 {name=l149 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1724 0 0 {name=l150 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 20 1754 0 0 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1724 0 0 {name=l152 sig_type=std_logic lab=vssa}
T {nbc bypass ~0.5 pF} 70 1664 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1724 0 0 {name=Mb4 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1694 0 0 {name=l153 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 500 1724 0 0 {name=l154 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 1754 0 0 {name=l155 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 540 1724 0 0 {name=l156 sig_type=std_logic lab=vssa}
T {10 uA to the PMOS cascode bias} 590 1664 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1724 0 0 {name=Rb4 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1694 0 0 {name=l157 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1040 1754 0 0 {name=l158 sig_type=std_logic lab=vssa}
T {50 kOhm} 1110 1664 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1724 0 0 {name=Mpcb l=1.35u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1694 0 0 {name=l159 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1724 0 0 {name=l160 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1580 1754 0 0 {name=l161 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1580 1724 0 0 {name=l162 sig_type=std_logic lab=vdda}
T {PMOS cascode bias (as csa_core)} 1630 1664 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1724 0 0 {name=Cpbc l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1694 0 0 {name=l163 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 1724 0 0 {name=l164 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 2100 1754 0 0 {name=l165 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2100 1724 0 0 {name=l166 sig_type=std_logic lab=vdda}
T {pbc bypass ~0.5 pF} 2150 1664 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1724 0 0 {name=Mb5 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1694 0 0 {name=l167 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 2580 1724 0 0 {name=l168 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 1754 0 0 {name=l169 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 2620 1724 0 0 {name=l170 sig_type=std_logic lab=vssa}
T {10 uA to the input-cascode bias} 2670 1664 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1984 0 0 {name=Rb5 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1954 0 0 {name=l171 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 0 2014 0 0 {name=l172 sig_type=std_logic lab=vssa}
T {50 kOhm} 70 1924 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1984 0 0 {name=M1cb l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1954 0 0 {name=l173 sig_type=std_logic lab=v1r}
C {lab_pin.sym} 500 1984 0 0 {name=l174 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 540 2014 0 0 {name=l175 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 540 1984 0 0 {name=l176 sig_type=std_logic lab=vdda}
T {input-cascode bias (as csa_core)} 590 1924 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1984 0 0 {name=R1cb w=1u l=96u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1954 0 0 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1040 2014 0 0 {name=l178 sig_type=std_logic lab=v1r}
T {25 kOhm: Mr1 Vsd = 0.25 V as M1} 1110 1924 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1984 0 0 {name=Cvb1 l=10u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1954 0 0 {name=l179 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1984 0 0 {name=l180 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1580 2014 0 0 {name=l181 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1984 0 0 {name=l182 sig_type=std_logic lab=vdda}
T {vb1 bypass ~1 pF} 1630 1924 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1984 0 0 {name=Moff1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1954 0 0 {name=l183 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 1984 0 0 {name=l184 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 2100 2014 0 0 {name=l185 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 1984 0 0 {name=l186 sig_type=std_logic lab=vdda}
T {standby: PMOS gates to vdda} 2150 1924 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1984 0 0 {name=Moff2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1954 0 0 {name=l187 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2580 1984 0 0 {name=l188 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 2620 2014 0 0 {name=l189 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 2620 1984 0 0 {name=l190 sig_type=std_logic lab=vdda}
T {standby: PMOS gates to vdda} 2670 1924 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2244 0 0 {name=Moff3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2214 0 0 {name=l191 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2244 0 0 {name=l192 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 20 2274 0 0 {name=l193 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 20 2244 0 0 {name=l194 sig_type=std_logic lab=vdda}
T {standby: PMOS gates to vdda} 70 2184 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2244 0 0 {name=Moff4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2214 0 0 {name=l195 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 2244 0 0 {name=l196 sig_type=std_logic lab=pwr_en_a}
C {lab_pin.sym} 540 2274 0 0 {name=l197 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 540 2244 0 0 {name=l198 sig_type=std_logic lab=vdda}
T {standby: PMOS gates to vdda} 590 2184 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=Mrt11 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l199 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} -20 2600 0 0 {name=l200 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 2630 0 0 {name=l201 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 2600 0 0 {name=l202 sig_type=std_logic lab=vdda}
T {R_T diode unit 11 of 20} 70 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2600 0 0 {name=Mrt12 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l203 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 500 2600 0 0 {name=l204 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 2630 0 0 {name=l205 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 2600 0 0 {name=l206 sig_type=std_logic lab=vdda}
T {R_T diode unit 12 of 20} 590 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2600 0 0 {name=Mrt13 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l207 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1020 2600 0 0 {name=l208 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 2630 0 0 {name=l209 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 2600 0 0 {name=l210 sig_type=std_logic lab=vdda}
T {R_T diode unit 13 of 20} 1110 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2600 0 0 {name=Mrt14 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l211 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1540 2600 0 0 {name=l212 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 2630 0 0 {name=l213 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 2600 0 0 {name=l214 sig_type=std_logic lab=vdda}
T {R_T diode unit 14 of 20} 1630 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2600 0 0 {name=Mrt15 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l215 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 2060 2600 0 0 {name=l216 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2100 2630 0 0 {name=l217 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2100 2600 0 0 {name=l218 sig_type=std_logic lab=vdda}
T {R_T diode unit 15 of 20} 2150 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2600 0 0 {name=Mrt16 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2570 0 0 {name=l219 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 2580 2600 0 0 {name=l220 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2620 2630 0 0 {name=l221 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 2620 2600 0 0 {name=l222 sig_type=std_logic lab=vdda}
T {R_T diode unit 16 of 20} 2670 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=Mrt17 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l223 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} -20 2860 0 0 {name=l224 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 2890 0 0 {name=l225 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 20 2860 0 0 {name=l226 sig_type=std_logic lab=vdda}
T {R_T diode unit 17 of 20} 70 2800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2860 0 0 {name=Mrt18 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l227 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 500 2860 0 0 {name=l228 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 2890 0 0 {name=l229 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 540 2860 0 0 {name=l230 sig_type=std_logic lab=vdda}
T {R_T diode unit 18 of 20} 590 2800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2860 0 0 {name=Mrt19 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 0 {name=l231 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1020 2860 0 0 {name=l232 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 2890 0 0 {name=l233 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1060 2860 0 0 {name=l234 sig_type=std_logic lab=vdda}
T {R_T diode unit 19 of 20} 1110 2800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2860 0 0 {name=Mrt20 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2830 0 0 {name=l235 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 1540 2860 0 0 {name=l236 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 2890 0 0 {name=l237 sig_type=std_logic lab=vg_rt}
C {lab_pin.sym} 1580 2860 0 0 {name=l238 sig_type=std_logic lab=vdda}
T {R_T diode unit 20 of 20} 1630 2800 0 0 0.18 0.18 {}
