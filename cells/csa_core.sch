v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_core} -300 -1420 0 0 0.6 0.6 {}
T {The charge-sensitive amplifier core of oshin-shaper: the drawn cell (layout/csa_core.tcl); design notes doc/csa_core.md. Signal left to right, vdda on top, vssa at the bottom.} -300 -1330 0 0 0.25 0.25 {}
T {Folded cascode: the input array M1 (gates ing, sources vdda) and its cascode M1c fold 2.01 mA into f; the sink Ms + Rs takes it with the 0.30 mA of the load branch} -300 -1305 0 0 0.25 0.25 {}
T {(Mpl, Mpc); Mnc carries the difference to the high-impedance node x (about 90 dB open loop). The follower Mf copies x to out (+0.73 V) for C2, the tap and R_T.} -300 -1280 0 0 0.25 0.25 {}
T {Compensation (review of release 0.3, G1: the loop holds for any detector, 0 to 400 pF): C1 from x to in is the Miller capacitor, so the follower leaves the loop;} -300 -1255 0 0 0.25 0.25 {}
T {Cc + Rc load x with a zero at 1/(2 pi Rc Cc) = 320 MHz. Loop factor C1/(C1 + Cin): 0.41 with no detector (Cin ~11 pF, the input array), 0.027 at 280 pF.} -300 -1230 0 0 0.25 0.25 {}
T {Feedback and pole-zero network: C1 (x to in, 8 pF) and R_T1 (tap to in), C2 (out to pz, 24 pF) and R_T2 (tap to pz, three units): C1 R_T1 = C2 R_T2. The tap sits at} -300 -1205 0 0 0.25 0.25 {}
T {the in potential (tap = out - I_a R_a), so R_T1 and R_T2 share one bias. The follower's gain (0.984-0.992) is outside the loop; C2T trims C2 for it (C2 R_T2 = C1 R_T1 / A). Reset: Mrs, tap to in.} -300 -1180 0 0 0.25 0.25 {}
T {in and ing are two ports: the level above joins them (the CSA loop); benches/stab_csa.spice opens them for its probe. Bias lines from csa_bias. No ideal element.} -300 -1155 0 0 0.25 0.25 {}
T {Blue figures: operating point at tt (3.3 V, 27 C), 280 pF, 50 nA, rst low, the stab_csa bench's DC point (signoff sim signoff/oshin.toml stab_csa --corner tt --schematic).} -300 -1130 0 0 0.25 0.25 {layer=4}
C {iopin.sym} 3360 -220 0 1 {name=p1 lab=in}
C {ipin.sym} -300 -500 0 0 {name=p2 lab=ing}
C {opin.sym} 5500 -470 0 0 {name=p3 lab=out}
C {iopin.sym} 5500 -350 0 0 {name=p4 lab=pz}
C {ipin.sym} 5160 -580 0 1 {name=p5 lab=vg_rt}
C {ipin.sym} 4100 -650 0 0 {name=p6 lab=rstb}
C {ipin.sym} 2800 -470 0 0 {name=p7 lab=vb1}
C {ipin.sym} 3000 -400 0 0 {name=p8 lab=nbf}
C {ipin.sym} 3000 -490 0 0 {name=p9 lab=nbc}
C {ipin.sym} 3000 -610 0 0 {name=p10 lab=pbc}
C {ipin.sym} 3000 -700 0 0 {name=p11 lab=pbf}
C {ipin.sym} 3660 -620 0 0 {name=p12 lab=pbs}
C {ipin.sym} 4000 -320 0 0 {name=p13 lab=nb}
C {ipin.sym} 3360 -700 0 0 {name=p14 lab=act}
C {iopin.sym} -300 -800 0 1 {name=p15 lab=vdda}
C {iopin.sym} -300 600 0 1 {name=p16 lab=vssa}
N -300 -800 5500 -800 {lab=vdda}
N -300 600 5500 600 {lab=vssa}
T {vdda} 5420 -830 0 0 0.3 0.3 {}
T {vssa} 5420 610 0 0 0.3 0.3 {}
T {input device M1: 20 units W 500 u (20 fingers of 25 um), L 0.5 u: 10 mm, 2.01 mA, gm 32.5 mS, gm/ID 16 (tt); Cgg 0.45 pF a unit after layout. Twenty instances, not one of 400 fingers:} 80 -470 0 0 0.2 0.2 {}
T {the kit's gate and bulk resistances are per instance (one instance: twice the white noise); each unit keeps its own mismatch draw. in and ing: 2.651 V; d1: 3.047 V (M1 Vsd 0.25 V)} 80 -445 0 0 0.2 0.2 {}
T {0.100 mA a unit} 2500 -660 0 0 0.2 0.2 {layer=4}
T {ing 2.651 V} 2200 -515 0 0 0.2 0.2 {layer=4}
T {d1 3.047 V, 2.01 mA} 2600 -570 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -650 0 0 {name=M1_1 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -680 120 -800 {lab=vdda}
N 120 -650 140 -650 {lab=vdda}
N 140 -650 140 -800 {lab=vdda}
N 120 -620 120 -540 {lab=d1}
N 80 -650 80 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -650 0 0 {name=M1_2 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 -680 240 -800 {lab=vdda}
N 240 -650 260 -650 {lab=vdda}
N 260 -650 260 -800 {lab=vdda}
N 240 -620 240 -540 {lab=d1}
N 200 -650 200 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -650 0 0 {name=M1_3 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 360 -680 360 -800 {lab=vdda}
N 360 -650 380 -650 {lab=vdda}
N 380 -650 380 -800 {lab=vdda}
N 360 -620 360 -540 {lab=d1}
N 320 -650 320 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -650 0 0 {name=M1_4 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -680 480 -800 {lab=vdda}
N 480 -650 500 -650 {lab=vdda}
N 500 -650 500 -800 {lab=vdda}
N 480 -620 480 -540 {lab=d1}
N 440 -650 440 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -650 0 0 {name=M1_5 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -680 600 -800 {lab=vdda}
N 600 -650 620 -650 {lab=vdda}
N 620 -650 620 -800 {lab=vdda}
N 600 -620 600 -540 {lab=d1}
N 560 -650 560 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -650 0 0 {name=M1_6 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -680 720 -800 {lab=vdda}
N 720 -650 740 -650 {lab=vdda}
N 740 -650 740 -800 {lab=vdda}
N 720 -620 720 -540 {lab=d1}
N 680 -650 680 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -650 0 0 {name=M1_7 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 840 -680 840 -800 {lab=vdda}
N 840 -650 860 -650 {lab=vdda}
N 860 -650 860 -800 {lab=vdda}
N 840 -620 840 -540 {lab=d1}
N 800 -650 800 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -650 0 0 {name=M1_8 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -680 960 -800 {lab=vdda}
N 960 -650 980 -650 {lab=vdda}
N 980 -650 980 -800 {lab=vdda}
N 960 -620 960 -540 {lab=d1}
N 920 -650 920 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -650 0 0 {name=M1_9 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 -680 1080 -800 {lab=vdda}
N 1080 -650 1100 -650 {lab=vdda}
N 1100 -650 1100 -800 {lab=vdda}
N 1080 -620 1080 -540 {lab=d1}
N 1040 -650 1040 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -650 0 0 {name=M1_10 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1200 -680 1200 -800 {lab=vdda}
N 1200 -650 1220 -650 {lab=vdda}
N 1220 -650 1220 -800 {lab=vdda}
N 1200 -620 1200 -540 {lab=d1}
N 1160 -650 1160 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -650 0 0 {name=M1_11 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 -680 1320 -800 {lab=vdda}
N 1320 -650 1340 -650 {lab=vdda}
N 1340 -650 1340 -800 {lab=vdda}
N 1320 -620 1320 -540 {lab=d1}
N 1280 -650 1280 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -650 0 0 {name=M1_12 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1440 -680 1440 -800 {lab=vdda}
N 1440 -650 1460 -650 {lab=vdda}
N 1460 -650 1460 -800 {lab=vdda}
N 1440 -620 1440 -540 {lab=d1}
N 1400 -650 1400 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -650 0 0 {name=M1_13 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 -680 1560 -800 {lab=vdda}
N 1560 -650 1580 -650 {lab=vdda}
N 1580 -650 1580 -800 {lab=vdda}
N 1560 -620 1560 -540 {lab=d1}
N 1520 -650 1520 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -650 0 0 {name=M1_14 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1680 -680 1680 -800 {lab=vdda}
N 1680 -650 1700 -650 {lab=vdda}
N 1700 -650 1700 -800 {lab=vdda}
N 1680 -620 1680 -540 {lab=d1}
N 1640 -650 1640 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -650 0 0 {name=M1_15 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 -680 1800 -800 {lab=vdda}
N 1800 -650 1820 -650 {lab=vdda}
N 1820 -650 1820 -800 {lab=vdda}
N 1800 -620 1800 -540 {lab=d1}
N 1760 -650 1760 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -650 0 0 {name=M1_16 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 -680 1920 -800 {lab=vdda}
N 1920 -650 1940 -650 {lab=vdda}
N 1940 -650 1940 -800 {lab=vdda}
N 1920 -620 1920 -540 {lab=d1}
N 1880 -650 1880 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -650 0 0 {name=M1_17 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2040 -680 2040 -800 {lab=vdda}
N 2040 -650 2060 -650 {lab=vdda}
N 2060 -650 2060 -800 {lab=vdda}
N 2040 -620 2040 -540 {lab=d1}
N 2000 -650 2000 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -650 0 0 {name=M1_18 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2160 -680 2160 -800 {lab=vdda}
N 2160 -650 2180 -650 {lab=vdda}
N 2180 -650 2180 -800 {lab=vdda}
N 2160 -620 2160 -540 {lab=d1}
N 2120 -650 2120 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -650 0 0 {name=M1_19 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2280 -680 2280 -800 {lab=vdda}
N 2280 -650 2300 -650 {lab=vdda}
N 2300 -650 2300 -800 {lab=vdda}
N 2280 -620 2280 -540 {lab=d1}
N 2240 -650 2240 -500 {lab=ing}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -650 0 0 {name=M1_20 l=0.5u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2400 -680 2400 -800 {lab=vdda}
N 2400 -650 2420 -650 {lab=vdda}
N 2420 -650 2420 -800 {lab=vdda}
N 2400 -620 2400 -540 {lab=d1}
N 2360 -650 2360 -500 {lab=ing}
N -300 -500 2360 -500 {lab=ing}
N 120 -540 2920 -540 {lab=d1}
C {lab_wire.sym} 2560 -540 0 0 {name=l1 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -470 0 0 {name=M1c l=0.5u w=2000u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2920 -540 2920 -500 {lab=d1}
N 2920 -470 2950 -470 {lab=vdda}
N 2950 -470 2950 -800 {lab=vdda}
N 2800 -470 2880 -470 {lab=vb1}
N 2920 -440 3120 -440 {lab=f}
C {lab_wire.sym} 2990 -440 0 0 {name=l2 sig_type=std_logic lab=f}
T {M1c 2000/0.5 u (200 fingers): input cascode,} 2500 -420 0 0 0.2 0.2 {}
T {gate vb1 2.171 V; d1 at vdda - 0.25 V: no} 2500 -400 0 0 0.2 0.2 {}
T {Miller gain on M1's Cgd; gm + gmb 27.5 mS} 2500 -380 0 0 0.2 0.2 {}
T {over d1's 4.5 pF: pole 0.9 GHz} 2500 -360 0 0 0.2 0.2 {}
T {f 0.948 V} 3000 -455 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -700 0 0 {name=Mpl l=3u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 -730 3120 -800 {lab=vdda}
N 3120 -700 3150 -700 {lab=vdda}
N 3150 -700 3150 -800 {lab=vdda}
N 3000 -700 3080 -700 {lab=pbf}
N 3120 -670 3120 -640 {lab=xp}
C {lab_wire.sym} 3120 -655 0 0 {name=l3 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -610 0 0 {name=Mpc l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 -610 3150 -610 {lab=vdda}
N 3150 -610 3150 -700 {lab=vdda}
N 3000 -610 3080 -610 {lab=pbc}
N 3120 -580 3120 -520 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -490 0 0 {name=Mnc l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 -490 3080 -490 {lab=nbc}
N 3120 -490 3150 -490 {lab=vssa}
N 3150 -490 3150 600 {lab=vssa}
N 3120 -460 3120 -430 {lab=f}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -400 0 0 {name=Ms l=2.5u w=920u ng=92 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 -400 3080 -400 {lab=nbf}
N 3120 -400 3150 -400 {lab=vssa}
N 3120 -370 3120 -340 {lab=ss}
C {lab_wire.sym} 3120 -355 0 0 {name=l4 sig_type=std_logic lab=ss}
C {sg13g2_pr/rppd.sym} 3120 -310 0 0 {name=Rs w=20u l=16.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 3120 -280 3150 -280 {lab=vssa}
T {Mpl 300/3 u: the load, 0.30 mA at Vov 0.33 V} 3000 -780 0 0 0.2 0.2 {}
T {(gm 1.2 mS: little noise); pbf RC-filtered} 3000 -760 0 0 0.2 0.2 {}
T {xp 2.790 V} 3180 -670 0 0 0.2 0.2 {layer=4}
T {Mpc 400/1 u: load cascode} 3180 -640 0 0 0.2 0.2 {}
T {0.30 mA} 3180 -615 0 0 0.2 0.2 {layer=4}
T {Mnc 200/1 u: NMOS cascode, 0.30 mA;} 2500 -320 0 0 0.2 0.2 {}
T {gm + gmb 3.7 mS over f's 1.3 pF:} 2500 -300 0 0 0.2 0.2 {}
T {folding-node pole 450 MHz} 2500 -280 0 0 0.2 0.2 {}
T {Ms 920/2.5 u + Rs 20/16.4 u (217 Ohm,} 2500 -240 0 0 0.2 0.2 {}
T {0.50 V): folding sink 2.31 mA; gm_eff} 2500 -220 0 0 0.2 0.2 {}
T {3.6 mS = 0.11 gm1 (noise), 2300 um2 (1/f)} 2500 -200 0 0 0.2 0.2 {}
T {2.31 mA, ss 0.500 V} 3130 -335 0 0 0.2 0.2 {layer=4}
N 3120 -550 3700 -550 {lab=x}
C {lab_wire.sym} 3220 -550 0 0 {name=l5 sig_type=std_logic lab=x}
T {x 2.068 V} 3210 -580 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 3300 -490 0 0 {name=Rc w=10u l=3.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 3300 -550 3300 -520 {lab=x}
N 3300 -460 3300 -430 {lab=cz}
C {lab_wire.sym} 3300 -445 0 0 {name=l6 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 3300 -400 0 0 {name=Cc model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
N 3300 -370 3300 600 {lab=vssa}
T {Cc 5.0 pF (MIM 57.7 um) + Rc 100 Ohm (rppd 10/3.6 u): the load of x.} 3180 -150 0 0 0.2 0.2 {}
T {Loop: T = gm1 C1 (1 + s Rc Cc) / (s [(Cc + Cx)(C1 + Cin) + C1 Cin]): 210 MHz at 0 pF, 10 MHz at 280 pF;} 3180 -128 0 0 0.2 0.2 {}
T {the zero (320 MHz) gives back what the folding node (450 MHz), d1 (0.9 GHz) and the C1 feedthrough (gm1/C1, 650 MHz) take.} 3180 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 -700 0 0 {name=Mxu l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3470 -730 3470 -800 {lab=vdda}
N 3470 -700 3500 -700 {lab=vdda}
N 3500 -700 3500 -800 {lab=vdda}
N 3470 -670 3470 -550 {lab=x}
N 3360 -700 3430 -700 {lab=act}
T {Mxu 0.5/0.45 u: act low (standby) pulls} 3200 -900 0 0 0.2 0.2 {}
T {x to vdda: the follower off} 3200 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -250 2 0 {name=C1_1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3480 -250 2 0 {name=C1_2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3560 -250 2 0 {name=C1_3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3640 -250 2 0 {name=C1_4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 3400 -550 3400 -280 {lab=x}
N 3400 -280 3640 -280 {lab=x}
N 3360 -220 3640 -220 {lab=in}
T {C1_1..C1_4: 4 MIM units of 2.0 pF (36.5 um), C1 = 8 pF:} 3400 -200 0 0 0.2 0.2 {}
T {1 pC gives -125 mV at x and out. Miller: C1 returns} 3400 -180 0 0 0.2 0.2 {}
T {from x (the dominant pole), not from the follower.} 3400 -160 0 0 0.2 0.2 {}
T {Top plate (TopMetal1, the small parasitic) on in, the summing node: charge coupled there is integrated;} 3400 -140 0 0 0.2 0.2 {}
T {bottom plate (Metal5 over the substrate) on x, the amplifier's output, held by the loop (drawn upside down).} 3400 -120 0 0 0.2 0.2 {}
T {in 2.651 V} 3270 -250 0 0 0.2 0.2 {layer=4}
N 3700 -550 3700 -420 {lab=x}
N 3700 -420 3740 -420 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -420 0 0 {name=Mf l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3780 -390 3780 600 {lab=vssa}
N 3780 -420 3810 -420 {lab=out}
N 3810 -420 3810 -500 {lab=out}
N 3810 -500 3780 -500 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -620 0 0 {name=Mfs l=1u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3780 -650 3780 -800 {lab=vdda}
N 3780 -620 3810 -620 {lab=vdda}
N 3810 -620 3810 -800 {lab=vdda}
N 3660 -620 3740 -620 {lab=pbs}
N 3780 -590 3780 -450 {lab=out}
N 3780 -470 5500 -470 {lab=out}
T {Mfs 600/1 u: the follower's source, 0.60 mA; pbs is} 3560 -960 0 0 0.2 0.2 {}
T {RC-filtered in csa_bias: outside the loop, its noise} 3560 -940 0 0 0.2 0.2 {}
T {would reach out (and C2) unsuppressed} 3560 -920 0 0 0.2 0.2 {}
T {Mf 400/0.4 u, body at} 3795 -330 0 0 0.2 0.2 {}
T {its source: follower,} 3795 -310 0 0 0.2 0.2 {}
T {gm 4.8 mS, gain 0.990;} 3795 -290 0 0 0.2 0.2 {}
T {out = x + 0.73 V} 3795 -270 0 0 0.2 0.2 {}
T {out 2.801 V} 3820 -490 0 0 0.2 0.2 {layer=4}
T {0.48 mA} 3795 -355 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 4100 -410 0 0 {name=Ra w=4u l=15.2u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 4100 -470 4100 -440 {lab=out}
N 4100 -380 4100 -350 {lab=tap}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 -320 0 0 {name=Ma l=2.5u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4000 -320 4060 -320 {lab=nb}
N 4100 -320 4130 -320 {lab=vssa}
N 4130 -320 4130 600 {lab=vssa}
N 4100 -290 4100 -260 {lab=sa}
C {lab_wire.sym} 4100 -275 0 0 {name=l7 sig_type=std_logic lab=sa}
C {sg13g2_pr/rppd.sym} 4100 -230 0 0 {name=Rsa w=1u l=15.8u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 4100 -200 4130 -200 {lab=vssa}
N 4100 -365 4260 -365 {lab=tap}
C {lab_wire.sym} 4200 -365 0 0 {name=l8 sig_type=std_logic lab=tap}
N 4260 -365 4260 -720 {lab=tap}
T {tap: Ra 1.0 kOhm (rppd 4/15.2 u) from out, sink Ma 48/2.5 u + Rsa 3.2 kOhm (1/15.8 u) on nb: 0.12 mA;} 4150 -180 0 0 0.2 0.2 {}
T {tap = out - 0.12 V = the in potential; Ra < R_T2/100. Ra sets out's level: Mfs keeps 0.17 V over its Vdsat at fast_hot (gds 51 uS; 1.5 kOhm left 0.10 V and 105 uS), follower gain 0.991 tt / 0.984 fast_hot} 4150 -160 0 0 0.2 0.2 {}
T {tap 2.623 V, 0.12 mA} 4140 -345 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -650 0 0 {name=Mrs l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4200 -680 4200 -720 {lab=tap}
N 4200 -650 4230 -650 {lab=vdda}
N 4230 -650 4230 -800 {lab=vdda}
N 4200 -620 4200 -590 {lab=in}
C {lab_pin.sym} 4200 -590 0 0 {name=l9 sig_type=std_logic lab=in}
N 4100 -650 4160 -650 {lab=rstb}
T {Mrs 1.2/0.45 u: reset switch, tap to in while} 4040 -900 0 0 0.2 0.2 {}
T {rstb is low (R_on 5.6 kOhm tt)} 4040 -880 0 0 0.2 0.2 {}
N 4200 -720 5000 -720 {lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -650 0 0 {name=RTd1 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4360 -650 4380 -650 {lab=vdda}
N 4380 -650 4380 -800 {lab=vdda}
N 4360 -680 4380 -680 {lab=vdda}
N 4320 -650 4320 -690 {lab=vdda}
N 4320 -690 4380 -690 {lab=vdda}
N 4360 -620 4380 -620 {lab=vdda}
N 4380 -620 4380 -650 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -650 0 0 {name=RT2_1 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4440 -650 4460 -650 {lab=vdda}
N 4460 -650 4460 -800 {lab=vdda}
N 4440 -680 4440 -720 {lab=tap}
N 4400 -650 4400 -580 {lab=vg_rt}
N 4440 -620 4440 -540 {lab=pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -650 0 0 {name=RT2_2 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4520 -650 4540 -650 {lab=vdda}
N 4540 -650 4540 -800 {lab=vdda}
N 4520 -680 4520 -720 {lab=tap}
N 4480 -650 4480 -580 {lab=vg_rt}
N 4520 -620 4520 -540 {lab=pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 -650 0 0 {name=RT1_1 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4600 -650 4620 -650 {lab=vdda}
N 4620 -650 4620 -800 {lab=vdda}
N 4600 -680 4600 -720 {lab=tap}
N 4560 -650 4560 -580 {lab=vg_rt}
N 4600 -620 4600 -600 {lab=in}
C {lab_pin.sym} 4600 -600 0 0 {name=l110 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 -650 0 0 {name=RT2_3 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4680 -650 4700 -650 {lab=vdda}
N 4700 -650 4700 -800 {lab=vdda}
N 4680 -680 4680 -720 {lab=tap}
N 4640 -650 4640 -580 {lab=vg_rt}
N 4680 -620 4680 -540 {lab=pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 -650 0 0 {name=RT2_4 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4760 -650 4780 -650 {lab=vdda}
N 4780 -650 4780 -800 {lab=vdda}
N 4760 -680 4760 -720 {lab=tap}
N 4720 -650 4720 -580 {lab=vg_rt}
N 4760 -620 4760 -540 {lab=pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 -650 0 0 {name=RT1_2 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4840 -650 4860 -650 {lab=vdda}
N 4860 -650 4860 -800 {lab=vdda}
N 4840 -680 4840 -720 {lab=tap}
N 4800 -650 4800 -580 {lab=vg_rt}
N 4840 -620 4840 -600 {lab=in}
C {lab_pin.sym} 4840 -600 0 0 {name=l120 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -650 0 0 {name=RT2_5 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4920 -650 4940 -650 {lab=vdda}
N 4940 -650 4940 -800 {lab=vdda}
N 4920 -680 4920 -720 {lab=tap}
N 4880 -650 4880 -580 {lab=vg_rt}
N 4920 -620 4920 -540 {lab=pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -650 0 0 {name=RT2_6 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5000 -650 5020 -650 {lab=vdda}
N 5020 -650 5020 -800 {lab=vdda}
N 5000 -680 5000 -720 {lab=tap}
N 4960 -650 4960 -580 {lab=vg_rt}
N 5000 -620 5000 -540 {lab=pz}
C {sg13g2_pr/sg13_hv_pmos.sym} 5060 -650 0 0 {name=RTd2 l=26u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5080 -650 5100 -650 {lab=vdda}
N 5100 -650 5100 -800 {lab=vdda}
N 5080 -680 5100 -680 {lab=vdda}
N 5040 -650 5040 -690 {lab=vdda}
N 5040 -690 5100 -690 {lab=vdda}
N 5080 -620 5100 -620 {lab=vdda}
N 5100 -620 5100 -650 {lab=vdda}
N 4400 -580 5160 -580 {lab=vg_rt}
N 4440 -540 5240 -540 {lab=pz}
N 5240 -540 5240 -350 {lab=pz}
T {R_T row, the layout's order: RTd1 RT2_1 RT2_2 RT1_1 RT2_3 RT2_4 RT1_2 RT2_5 RT2_6 RTd2 (common centroid: both at the middle). Each unit PMOS 1/26 u, body vdda,} 4300 -1000 0 0 0.2 0.2 {}
T {gate vg_rt 1.092 V (rt_bias, whose replica is 20 of the same unit). R_T1 = RT1_1 || RT1_2 (tap to in, 2/26 u = the former 1/13 u, 563 kOhm at tt; carries the 50 nA leakage);} 4300 -980 0 0 0.2 0.2 {}
T {R_T2 = RT2_1..RT2_6 in parallel (tap to pz): R_T2 = R_T1/3 from six equal units against two. Dummies: every terminal on vdda. L 26 u: 2 units of 26 u rather than 1 of 13 u,} 4300 -960 0 0 0.2 0.2 {}
T {so that R_T1 has two units to put about the row's centre. Separate instances, never m= copies: each unit keeps its own mismatch draw.} 4300 -940 0 0 0.2 0.2 {}
T {vg_rt 1.092 V} 5060 -600 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 4300 -380 2 0 {name=C2_1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4380 -380 2 0 {name=C2_2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4460 -380 2 0 {name=C2_3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4540 -380 2 0 {name=C2_4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4620 -380 2 0 {name=C2_5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4700 -380 2 0 {name=C2_6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4780 -380 2 0 {name=C2_7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4860 -380 2 0 {name=C2_8 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4940 -380 2 0 {name=C2_9 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5020 -380 2 0 {name=C2_10 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5100 -380 2 0 {name=C2_11 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5180 -380 2 0 {name=C2_12 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 4300 -470 4300 -410 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 5280 -380 2 0 {name=C2T model=cap_cmim w=16.94u l=16.94u m=1 spiceprefix=X}
N 5180 -410 5280 -410 {lab=out}
N 4300 -410 5180 -410 {lab=out}
N 4300 -350 5500 -350 {lab=pz}
T {C2_1..C2_12: 12 MIM units of 2.0 pF, C2 = 24 pF = 3 C1 (R_T2 = R_T1/3): C2 R_T2 = C1 R_T1; one 4 x 4 common-centroid} 4300 -320 0 0 0.2 0.2 {}
T {array with C1 at its centre. C1 hangs on x, R_T1 and C2 on the follower's output (gain A below 1, outside the loop): the CSA's pole is A/(R_T1 C1), so C2 R_T2 = C1 R_T1 / A.} 4300 -300 0 0 0.2 0.2 {}
T {pz 2.652 V (to se_int)} 5320 -330 0 0 0.2 0.2 {layer=4}
T {C2T 16.94 x 16.94 um, 0.433 pF = 1.8 % of the 12 units: the trim for A. Read from the baseline's drift after the reset opens (model bench, tt): 100 uV in 3 us without it, 42 uV with 1.0 %, -5 uV with 1.8 %.} 4300 -240 0 0 0.2 0.2 {}
T {Top plate (TopMetal1, the small parasitic) on pz, which R_s feeds into se_int; bottom plate (Metal5 over the substrate, the larger parasitic) on out,} 4300 -280 0 0 0.2 0.2 {}
T {the follower's low-impedance output, which drives it (drawn upside down, as C1; issue 11).} 4300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CD1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 500 0 0 {name=CD2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 500 0 0 {name=CD3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 500 0 0 {name=CD4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 500 0 0 {name=CD5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CD6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 500 0 0 {name=CD7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 500 0 0 {name=CD8 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 500 0 0 {name=CD9 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 500 0 0 {name=CD10 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CD11 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 500 0 0 {name=CD12 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 500 0 0 {name=CD13 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 500 0 0 {name=CD14 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 500 0 0 {name=CD15 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=CD16 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 500 0 0 {name=CD17 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 500 0 0 {name=CD18 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1540 500 0 0 {name=CD19 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1620 500 0 0 {name=CD20 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 60 470 1620 470 {lab=vssa}
N 60 530 1620 530 {lab=vssa}
N 60 470 60 600 {lab=vssa}
T {CD1..CD20: shorted dummy MIM units (both plates on vssa), the ring of the 6 x 6 MIM array around C1 and C2 in the layout} 80 430 0 0 0.2 0.2 {}
