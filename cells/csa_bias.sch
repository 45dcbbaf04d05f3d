v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_bias} -300 -1000 0 0 0.6 0.6 {}
T {The bias of csa_core (schematic only; design notes doc/csa_core.md). ib (10 uA from bias's ib_csa) flows into the degenerated diode Mib + Rr; every current of csa_core} -300 -910 0 0 0.25 0.25 {}
T {is a ratio of it: the NMOS sinks on the ib line (10 or 20 uA each, sources degenerated 0.5 V) feed the PMOS diodes whose gates are csa_core's bias lines, left to right:} -300 -885 0 0 0.25 0.25 {}
T {the standby detector (act), the folding sink's reference (nbf), the load's (pbf), the follower source's (pbs) with the NMOS cascode's (nbc), the cascodes' (pbc, vb1).} -300 -860 0 0 0.25 0.25 {}
T {nbf, pbf and pbs reach csa_core through RC filters (a MOS in triode, ~10 MOhm, and a MOS gate capacitor): their mirrors are 46 to 60 times the reference, which would copy} -300 -835 0 0 0.25 0.25 {}
T {its noise; each filter is bypassed while rst is high, so it settles in the reset time. pbs's filter since the review of release 0.3 (G1): the follower is outside the CSA loop now.} -300 -810 0 0 0.25 0.25 {}
T {ib = 0 (standby): no current path; h rises, act falls and csa_core's Mxu pulls x to vdda (follower off). Blue: operating point at tt, rst low (stab_csa bench, schematic).} -300 -785 0 0 0.25 0.25 {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ib}
C {ipin.sym} -300 -190 0 0 {name=p2 lab=rst}
C {opin.sym} -40 -190 0 0 {name=p3 lab=rstb}
C {opin.sym} 4000 -200 0 0 {name=p4 lab=vb1}
C {opin.sym} 1400 -100 0 0 {name=p5 lab=nbf}
C {opin.sym} 2500 -60 0 0 {name=p6 lab=nbc}
C {opin.sym} 3500 -200 0 0 {name=p7 lab=pbc}
C {opin.sym} 1960 -200 0 0 {name=p8 lab=pbf}
C {opin.sym} 3080 -200 0 0 {name=p9 lab=pbs}
C {opin.sym} 560 -190 0 0 {name=p10 lab=act}
C {iopin.sym} -300 -600 0 1 {name=p11 lab=vdda}
C {iopin.sym} -300 400 0 1 {name=p12 lab=vssa}
N -300 -600 4100 -600 {lab=vdda}
N -300 400 4100 400 {lab=vssa}
N -300 40 3680 40 {lab=ib}
T {ib line 1.582 V} 3300 20 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -250 0 0 {name=Mip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -130 -280 -130 -600 {lab=vdda}
N -130 -250 -110 -250 {lab=vdda}
N -110 -250 -110 -600 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -130 0 0 {name=Min l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -130 -100 -130 400 {lab=vssa}
N -130 -130 -110 -130 {lab=vssa}
N -110 -130 -110 400 {lab=vssa}
N -170 -250 -190 -250 {lab=rst}
N -190 -250 -190 -130 {lab=rst}
N -190 -130 -170 -130 {lab=rst}
N -300 -190 -190 -190 {lab=rst}
N -130 -220 -130 -160 {lab=rstb}
N -130 -190 -40 -190 {lab=rstb}
T {rst inverter 1/0.45 u, 0.5/0.45 u:} -280 -380 0 0 0.2 0.2 {}
T {rstb low closes csa_core's reset} -280 -360 0 0 0.2 0.2 {}
T {switch; it also drives the} -280 -340 0 0 0.2 0.2 {}
T {filter bypasses Mbp, Mbf} -280 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=Mib l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 120 120 40 {lab=ib}
N 80 150 80 40 {lab=ib}
N 120 150 140 150 {lab=vssa}
N 140 150 140 400 {lab=vssa}
N 120 180 120 210 {lab=sr}
C {lab_wire.sym} 120 195 0 0 {name=l1 sig_type=std_logic lab=sr}
C {sg13g2_pr/rppd.sym} 120 240 0 0 {name=Rr w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 120 270 120 400 {lab=vssa}
T {Mib 4/2.5 u + Rr 50 kOhm (1/190 u):} -40 300 0 0 0.2 0.2 {}
T {the 10 uA of ib_csa; its gate line} -40 320 0 0 0.2 0.2 {}
T {is csa_core's nb (the tap sink)} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=Msd l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 150 280 40 {lab=ib}
N 320 180 320 400 {lab=vssa}
N 320 150 340 150 {lab=vssa}
N 340 150 340 400 {lab=vssa}
N 320 120 320 -450 {lab=h}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=Mhl l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -510 320 -600 {lab=vdda}
N 320 -480 340 -480 {lab=vdda}
N 340 -480 340 -600 {lab=vdda}
N 280 -480 260 -480 {lab=vssa}
N 260 -480 260 400 {lab=vssa}
C {lab_wire.sym} 370 -190 0 0 {name=l2 sig_type=std_logic lab=h}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -250 0 0 {name=Mgp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -280 480 -600 {lab=vdda}
N 480 -250 500 -250 {lab=vdda}
N 500 -250 500 -600 {lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -130 0 0 {name=Mgn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 -100 480 400 {lab=vssa}
N 480 -130 500 -130 {lab=vssa}
N 500 -130 500 400 {lab=vssa}
N 480 -220 480 -160 {lab=act}
N 480 -190 560 -190 {lab=act}
N 440 -250 420 -250 {lab=h}
N 420 -250 420 -130 {lab=h}
N 420 -130 440 -130 {lab=h}
N 320 -190 420 -190 {lab=h}
T {standby detector: Msd 1/1 u on the ib line} 200 -720 0 0 0.2 0.2 {}
T {sinks more than the weak pull-up Mhl 0.3/50 u} 200 -700 0 0 0.2 0.2 {}
T {(~1 uA, none in standby): h low, act high} 200 -680 0 0 0.2 0.2 {}
T {h 0.05 V, act 3.3 V} 330 -230 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=Mb6 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 150 680 40 {lab=ib}
N 720 150 740 150 {lab=vssa}
N 740 150 740 400 {lab=vssa}
N 720 180 720 210 {lab=sb6}
C {lab_wire.sym} 720 195 0 0 {name=l3 sig_type=std_logic lab=sb6}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=Rb6 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 720 270 720 400 {lab=vssa}
N 720 120 720 -450 {lab=pr6}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -480 0 0 {name=Mp6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -510 720 -600 {lab=vdda}
N 720 -480 740 -480 {lab=vdda}
N 740 -480 740 -600 {lab=vdda}
N 680 -480 680 -420 {lab=pr6}
N 680 -420 720 -420 {lab=pr6}
N 720 -420 800 -420 {lab=pr6}
C {lab_wire.sym} 760 -420 0 0 {name=l4 sig_type=std_logic lab=pr6}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -480 0 0 {name=Mp7 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 840 -510 840 -600 {lab=vdda}
N 840 -480 860 -480 {lab=vdda}
N 860 -480 860 -600 {lab=vdda}
N 800 -480 800 -420 {lab=pr6}
N 840 -450 840 120 {lab=nref}
C {lab_wire.sym} 840 -100 0 0 {name=l5 sig_type=std_logic lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 150 0 0 {name=Mrefs l=2.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 150 800 90 {lab=nref}
N 800 90 840 90 {lab=nref}
N 840 150 860 150 {lab=vssa}
N 860 150 860 400 {lab=vssa}
N 840 180 840 210 {lab=srefs}
C {lab_wire.sym} 840 195 0 0 {name=l6 sig_type=std_logic lab=srefs}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=Rrefs w=1u l=38.4u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 840 270 840 400 {lab=vssa}
T {Mb6 4/2.5 u + Rb6 50 kOhm: 10 uA into the PMOS diode Mp6 10/1 u;} 620 -760 0 0 0.2 0.2 {}
T {Mp7 50/1 u: 50 uA into the sink reference Mrefs 20/2.5 u +} 620 -740 0 0 0.2 0.2 {}
T {Rrefs 10 kOhm (1/38.4 u) = Ms / 46 with Rs x 46 (charges the filter} 620 -720 0 0 0.2 0.2 {}
T {in 0.4 us at wake-up)} 620 -700 0 0 0.2 0.2 {}
T {10 uA} 730 60 0 0 0.2 0.2 {layer=4}
T {50 uA} 850 60 0 0 0.2 0.2 {layer=4}
N 840 -230 1100 -230 {lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 1 {name=Mfn l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -200 1020 -600 {lab=vdda}
N 980 -200 960 -200 {lab=vssa}
N 960 -200 960 400 {lab=vssa}
N 980 -170 980 -100 {lab=nbf}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -200 0 1 {name=Mbn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -200 1180 -200 {lab=rst}
C {lab_pin.sym} 1180 -200 0 1 {name=l7 sig_type=std_logic lab=rst}
N 1100 -200 1080 -200 {lab=vssa}
N 1080 -200 1080 400 {lab=vssa}
N 1100 -170 1100 -100 {lab=nbf}
N 980 -100 1400 -100 {lab=nbf}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 0 0 0 {name=Cgn l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 0 1200 -100 {lab=nbf}
N 1240 -30 1270 -30 {lab=vssa}
N 1270 -30 1270 400 {lab=vssa}
N 1240 0 1270 0 {lab=vssa}
N 1240 30 1270 30 {lab=vssa}
T {sink filter: Mfn 0.3/100 u, NMOS in triode (~10 MOhm),} 1040 -340 0 0 0.2 0.2 {}
T {Cgn 200/10 u, NMOS gate (~5 pF, + Ms's Cgs 7 pF);} 1040 -320 0 0 0.2 0.2 {}
T {Mbn 1/0.45 u bypasses it while rst is high} 1040 -300 0 0 0.2 0.2 {}
T {nbf 1.600 V} 1280 -120 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=Mb1 l=2.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1480 150 1480 40 {lab=ib}
N 1520 150 1540 150 {lab=vssa}
N 1540 150 1540 400 {lab=vssa}
N 1520 180 1520 210 {lab=sb1}
C {lab_wire.sym} 1520 195 0 0 {name=l8 sig_type=std_logic lab=sb1}
C {sg13g2_pr/rppd.sym} 1520 240 0 0 {name=Rb1 w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 1520 270 1520 400 {lab=vssa}
N 1520 120 1520 -450 {lab=pb}
C {lab_wire.sym} 1520 -100 0 0 {name=l9 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -480 0 0 {name=Mrl l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -510 1520 -600 {lab=vdda}
N 1520 -480 1540 -480 {lab=vdda}
N 1540 -480 1540 -600 {lab=vdda}
N 1480 -480 1480 -420 {lab=pb}
N 1480 -420 1520 -420 {lab=pb}
T {Mb1 8/2.5 u + Rb1 25 kOhm (1/95 u): 20 uA} 1420 -760 0 0 0.2 0.2 {}
T {into the load reference Mrl 20/3 u (Mpl / 15)} 1420 -740 0 0 0.2 0.2 {}
T {20 uA} 1530 60 0 0 0.2 0.2 {layer=4}
N 1520 -330 1740 -330 {lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -300 0 1 {name=Mfp l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -300 1600 -300 {lab=vdda}
N 1600 -300 1600 -600 {lab=vdda}
N 1660 -300 1660 400 {lab=vssa}
N 1620 -270 1620 -200 {lab=pbf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 1 {name=Mbp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1740 -300 1720 -300 {lab=vdda}
N 1720 -300 1720 -600 {lab=vdda}
N 1780 -300 1820 -300 {lab=rstb}
C {lab_pin.sym} 1820 -300 0 1 {name=l10 sig_type=std_logic lab=rstb}
N 1740 -270 1740 -200 {lab=pbf}
N 1620 -200 1960 -200 {lab=pbf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -480 0 0 {name=Cgp l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 -480 1860 -200 {lab=pbf}
N 1900 -510 1900 -600 {lab=vdda}
N 1900 -480 1920 -480 {lab=vdda}
N 1920 -480 1920 -600 {lab=vdda}
N 1900 -450 1920 -450 {lab=vdda}
N 1920 -450 1920 -480 {lab=vdda}
T {load filter: Mfp 0.3/100 u (PMOS in triode), Cgp 200/10 u;} 1580 -160 0 0 0.2 0.2 {}
T {Mbp 1/0.45 u bypasses it while rst is high} 1580 -140 0 0 0.2 0.2 {}
T {pbf 2.181 V} 1860 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=Mb2 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 150 2080 40 {lab=ib}
N 2120 150 2140 150 {lab=vssa}
N 2140 150 2140 400 {lab=vssa}
N 2120 180 2120 210 {lab=sb2}
C {lab_wire.sym} 2120 195 0 0 {name=l11 sig_type=std_logic lab=sb2}
C {sg13g2_pr/rppd.sym} 2120 240 0 0 {name=Rb2 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 2120 270 2120 400 {lab=vssa}
N 2120 120 2120 -450 {lab=ps}
C {lab_wire.sym} 2120 -100 0 0 {name=l12 sig_type=std_logic lab=ps}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -480 0 0 {name=Mrs2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2120 -510 2120 -600 {lab=vdda}
N 2120 -480 2140 -480 {lab=vdda}
N 2140 -480 2140 -600 {lab=vdda}
N 2080 -480 2080 -420 {lab=ps}
N 2080 -420 2120 -420 {lab=ps}
N 2120 -420 2200 -420 {lab=ps}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -480 0 0 {name=Mb3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2240 -510 2240 -600 {lab=vdda}
N 2240 -480 2260 -480 {lab=vdda}
N 2260 -480 2260 -600 {lab=vdda}
N 2200 -480 2200 -420 {lab=ps}
N 2240 -450 2240 120 {lab=nbc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 150 0 0 {name=Mcb l=2.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2200 150 2200 90 {lab=nbc}
N 2200 90 2240 90 {lab=nbc}
N 2240 150 2260 150 {lab=vssa}
N 2260 150 2260 400 {lab=vssa}
N 2240 180 2240 210 {lab=scb}
C {lab_wire.sym} 2240 195 0 0 {name=l13 sig_type=std_logic lab=scb}
C {sg13g2_pr/rppd.sym} 2240 240 0 0 {name=Rcb w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 2240 270 2240 400 {lab=vssa}
N 2240 -60 2500 -60 {lab=nbc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=Cnbc l=10u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2360 0 2360 -60 {lab=nbc}
N 2400 -30 2420 -30 {lab=vssa}
N 2420 -30 2420 400 {lab=vssa}
N 2400 0 2420 0 {lab=vssa}
N 2400 30 2420 30 {lab=vssa}
T {Mb2 4/2.5 u + Rb2 50 kOhm: 10 uA into the follower-source} 2020 -800 0 0 0.2 0.2 {}
T {reference Mrs2 10/1 u (Mfs / 60); Mb3 20/1 u: 20 uA into} 2020 -780 0 0 0.2 0.2 {}
T {the NMOS cascode bias Mcb 2/2.6 u + Rcb 25 kOhm: nbc = 0.5 V} 2020 -760 0 0 0.2 0.2 {}
T {+ Vgs, f at 0.94 V (the sink's Vds 0.45 V, Vdsat 0.31 V);} 2020 -740 0 0 0.2 0.2 {}
T {Cnbc 300/10 u (~7.5 pF): its noise would move f} 2020 -720 0 0 0.2 0.2 {}
T {nbc 1.952 V} 2380 -80 0 0 0.2 0.2 {layer=4}
T {10 uA} 2130 60 0 0 0.2 0.2 {layer=4}
T {20 uA} 2250 60 0 0 0.2 0.2 {layer=4}
N 2120 -330 2760 -330 {lab=ps}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -300 0 1 {name=Mff l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 -300 2620 -300 {lab=vdda}
N 2620 -300 2620 -600 {lab=vdda}
N 2680 -300 2680 400 {lab=vssa}
N 2640 -270 2640 -200 {lab=pbs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -300 0 1 {name=Mbf l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2760 -300 2740 -300 {lab=vdda}
N 2740 -300 2740 -600 {lab=vdda}
N 2800 -300 2840 -300 {lab=rstb}
C {lab_pin.sym} 2840 -300 0 1 {name=l14 sig_type=std_logic lab=rstb}
N 2760 -270 2760 -200 {lab=pbs}
N 2640 -200 3080 -200 {lab=pbs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -480 0 0 {name=Cgf l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2960 -480 2960 -200 {lab=pbs}
N 3000 -510 3000 -600 {lab=vdda}
N 3000 -480 3020 -480 {lab=vdda}
N 3020 -480 3020 -600 {lab=vdda}
N 3000 -450 3020 -450 {lab=vdda}
N 3020 -450 3020 -480 {lab=vdda}
T {follower-source filter (review of release 0.3, G1): Mff 0.3/100 u (PMOS} 2600 -160 0 0 0.2 0.2 {}
T {in triode), Cgf 200/10 u (+ Mfs's Cgs 1.4 pF): pole ~2 kHz; the 60x} 2600 -140 0 0 0.2 0.2 {}
T {mirror of Mrs2 put 13 nV/rtHz on csa_core's out (ENC 0.76 fC);} 2600 -120 0 0 0.2 0.2 {}
T {Mbf 1/0.45 u bypasses it while rst is high} 2600 -100 0 0 0.2 0.2 {}
T {pbs 2.410 V} 2960 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 150 0 0 {name=Mb4 l=2.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3180 150 3180 40 {lab=ib}
N 3220 150 3240 150 {lab=vssa}
N 3240 150 3240 400 {lab=vssa}
N 3220 180 3220 210 {lab=sb4}
C {lab_wire.sym} 3220 195 0 0 {name=l15 sig_type=std_logic lab=sb4}
C {sg13g2_pr/rppd.sym} 3220 240 0 0 {name=Rb4 w=1u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 3220 270 3220 400 {lab=vssa}
N 3220 120 3220 -450 {lab=pbc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -480 0 0 {name=Mpcb l=1.35u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 -510 3220 -600 {lab=vdda}
N 3220 -480 3240 -480 {lab=vdda}
N 3240 -480 3240 -600 {lab=vdda}
N 3180 -480 3180 -420 {lab=pbc}
N 3180 -420 3220 -420 {lab=pbc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -480 0 0 {name=Cpbc l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -480 3320 -380 {lab=pbc}
N 3220 -380 3320 -380 {lab=pbc}
N 3360 -510 3360 -600 {lab=vdda}
N 3360 -480 3380 -480 {lab=vdda}
N 3380 -480 3380 -600 {lab=vdda}
N 3360 -450 3380 -450 {lab=vdda}
N 3380 -450 3380 -480 {lab=vdda}
N 3220 -200 3500 -200 {lab=pbc}
T {Mb4 4/2.5 u + Rb4 50 kOhm: 10 uA into the PMOS} 3120 -760 0 0 0.2 0.2 {}
T {cascode bias Mpcb 1/1.35 u: pbc = vdda - 1.6 V (the} 3120 -740 0 0 0.2 0.2 {}
T {load's Vsd 0.5 V); Cpbc 100/10 u (~2.5 pF) bypass} 3120 -720 0 0 0.2 0.2 {}
T {pbc 1.714 V} 3380 -220 0 0 0.2 0.2 {layer=4}
T {10 uA} 3230 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 150 0 0 {name=Mb5 l=2.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3680 150 3680 40 {lab=ib}
N 3720 150 3740 150 {lab=vssa}
N 3740 150 3740 400 {lab=vssa}
N 3720 180 3720 210 {lab=sb5}
C {lab_wire.sym} 3720 195 0 0 {name=l16 sig_type=std_logic lab=sb5}
C {sg13g2_pr/rppd.sym} 3720 240 0 0 {name=Rb5 w=1u l=95u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 3720 270 3720 400 {lab=vssa}
C {sg13g2_pr/rppd.sym} 3720 -540 0 0 {name=R1cb w=1u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 3720 -570 3720 -600 {lab=vdda}
N 3720 -510 3720 -480 {lab=v1r}
C {lab_wire.sym} 3720 -495 0 0 {name=l17 sig_type=std_logic lab=v1r}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -450 0 0 {name=M1cb l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3720 -450 3740 -450 {lab=vdda}
N 3740 -450 3740 -600 {lab=vdda}
N 3680 -450 3680 -390 {lab=vb1}
N 3680 -390 3720 -390 {lab=vb1}
N 3720 -420 3720 120 {lab=vb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -480 0 0 {name=Cvb1 l=10u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3840 -480 3840 -300 {lab=vb1}
N 3720 -300 3840 -300 {lab=vb1}
N 3880 -510 3880 -600 {lab=vdda}
N 3880 -480 3900 -480 {lab=vdda}
N 3900 -480 3900 -600 {lab=vdda}
N 3880 -450 3900 -450 {lab=vdda}
N 3900 -450 3900 -480 {lab=vdda}
N 3720 -200 4000 -200 {lab=vb1}
T {Mb5 8/2.5 u + Rb5 25 kOhm: 20 uA into the input-cascode bias} 3620 -800 0 0 0.2 0.2 {}
T {M1cb 20/0.5 u (M1c / 100) + R1cb 12.5 kOhm (1/48 u): M1 at} 3620 -780 0 0 0.2 0.2 {}
T {Vsd 0.25 V; Cvb1 400/10 u (~10 pF): vb1's noise moves d1,} 3620 -760 0 0 0.2 0.2 {}
T {and M1 at Vsd 0.25 V has gds = gm/100} 3620 -740 0 0 0.2 0.2 {}
T {vb1 2.171 V} 3880 -220 0 0 0.2 0.2 {layer=4}
T {20 uA} 3730 60 0 0 0.2 0.2 {layer=4}
