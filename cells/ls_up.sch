v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -600 340 -540 340 {}
N -560 -180 -480 -180 {}
N -560 860 -480 860 {}
N -540 -60 -540 20 {}
N -540 -60 -520 -60 {}
N -540 20 -540 100 {}
N -540 20 -520 20 {}
N -540 100 -540 180 {}
N -540 100 -520 100 {}
N -540 180 -540 260 {}
N -540 180 -520 180 {}
N -540 260 -540 300 {}
N -540 260 -520 260 {}
N -540 300 -480 300 {}
N -540 340 -540 420 {}
N -540 340 -520 340 {}
N -540 420 -540 500 {}
N -540 420 -520 420 {}
N -540 500 -540 580 {}
N -540 500 -520 500 {}
N -540 580 -540 660 {}
N -540 580 -520 580 {}
N -540 660 -540 780 {}
N -540 660 -520 660 {}
N -540 780 -520 780 {}
N -480 -180 -480 -90 {}
N -480 -180 -450 -180 {}
N -480 -60 -450 -60 {}
N -480 -30 -480 -10 {}
N -480 20 -450 20 {}
N -480 50 -480 70 {}
N -480 100 -450 100 {}
N -480 130 -480 150 {}
N -480 180 -450 180 {}
N -480 210 -480 230 {}
N -480 260 -450 260 {}
N -480 290 -480 300 {}
N -480 300 -480 310 {}
N -480 340 -450 340 {}
N -480 370 -480 390 {}
N -480 420 -450 420 {}
N -480 450 -480 470 {}
N -480 500 -450 500 {}
N -480 530 -480 550 {}
N -480 580 -450 580 {}
N -480 610 -480 630 {}
N -480 660 -450 660 {}
N -480 690 -480 710 {}
N -480 710 -480 750 {}
N -480 710 -380 710 {}
N -480 780 -450 780 {}
N -480 810 -480 860 {}
N -480 860 -450 860 {}
N -450 -180 -450 -60 {}
N -450 -60 -450 20 {}
N -450 20 -450 100 {}
N -450 100 -450 180 {}
N -450 180 -450 260 {}
N -450 260 -450 340 {}
N -450 340 -450 420 {}
N -450 420 -450 500 {}
N -450 500 -450 580 {}
N -450 580 -450 650 {}
N -450 650 -450 660 {}
N -450 650 -380 650 {}
N -450 780 -450 860 {}
N -380 710 -300 710 {}
N -100 -50 -20 -50 {}
N -20 -160 20 -160 {}
N -20 -100 -20 -50 {}
N -20 -50 -20 0 {}
N -20 120 20 120 {}
N 20 -160 20 -130 {}
N 20 -160 50 -160 {}
N 20 -100 50 -100 {}
N 20 -70 20 -50 {}
N 20 -50 20 -30 {}
N 20 -50 100 -50 {}
N 20 0 50 0 {}
N 20 30 20 120 {}
N 20 120 50 120 {}
N 50 -160 50 -100 {}
N 50 0 50 120 {}
N 220 0 280 0 {}
N 240 -220 320 -220 {}
N 240 120 320 120 {}
N 260 -180 260 -100 {}
N 260 -180 490 -180 {}
N 260 -100 280 -100 {}
N 320 -220 320 -130 {}
N 320 -220 350 -220 {}
N 320 -100 350 -100 {}
N 320 -70 320 -50 {}
N 320 -50 320 -40 {}
N 320 -50 400 -50 {}
N 320 -40 320 -30 {}
N 320 -40 470 -40 {}
N 320 0 350 0 {}
N 320 30 320 120 {}
N 320 120 350 120 {}
N 350 -220 350 -100 {}
N 350 -220 560 -220 {}
N 350 0 350 120 {}
N 350 120 560 120 {}
N 470 -100 470 -40 {}
N 470 -100 520 -100 {}
N 470 -40 470 60 {}
N 470 60 700 60 {}
N 490 -180 490 -60 {}
N 490 -60 560 -60 {}
N 500 0 520 0 {}
N 560 -220 560 -130 {}
N 560 -220 590 -220 {}
N 560 -100 590 -100 {}
N 560 -70 560 -60 {}
N 560 -60 560 -50 {}
N 560 -50 560 -30 {}
N 560 -50 760 -50 {}
N 560 0 590 0 {}
N 560 30 560 120 {}
N 560 120 590 120 {}
N 590 -220 590 -100 {}
N 590 0 590 120 {}
N 590 120 760 120 {}
N 700 0 700 60 {}
N 700 0 720 0 {}
N 760 -50 760 -30 {}
N 760 -50 940 -50 {}
N 760 0 790 0 {}
N 760 30 760 120 {}
N 760 120 790 120 {}
N 790 0 790 120 {}
N 790 120 940 120 {}
N 860 0 900 0 {}
N 940 -50 940 -30 {}
N 940 0 970 0 {}
N 940 30 940 120 {}
N 940 120 970 120 {}
N 970 0 970 120 {}
N 1120 -50 1180 -50 {}
N 1160 -220 1220 -220 {}
N 1160 120 1220 120 {}
N 1180 -100 1180 -50 {}
N 1180 -50 1180 0 {}
N 1220 -220 1220 -130 {}
N 1220 -220 1250 -220 {}
N 1220 -100 1250 -100 {}
N 1220 -70 1220 -50 {}
N 1220 -50 1220 -30 {}
N 1220 -50 1300 -50 {}
N 1220 0 1250 0 {}
N 1220 30 1220 120 {}
N 1220 120 1250 120 {}
N 1250 -220 1250 -100 {}
N 1250 0 1250 120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=Mpi l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mni l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=Mp1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mn1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -100 0 0 {name=Mp2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=Mn2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=Mn4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=Mnd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=Mpo l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mno l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -60 0 0 {name=Mpd1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 20 0 0 {name=Mpd2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 100 0 0 {name=Mpd3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 180 0 0 {name=Mpd4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 260 0 0 {name=Mpd5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 340 0 0 {name=Mpw1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 420 0 0 {name=Mpw2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 500 0 0 {name=Mpw3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 580 0 0 {name=Mpw4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 660 0 0 {name=Mpw5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 780 0 0 {name=Mdl l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -380 680 0 0 {name=Cd w=3u l=3u model=cap_cmim m=1 spiceprefix=X}
C {ipin.sym} -100 -50 0 0 {name=p0 lab=a}
C {lab_pin.sym} 100 -50 0 1 {name=l1 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 120 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l5 sig_type=std_logic lab=ab}
C {lab_pin.sym} 860 0 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 240 -220 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 120 0 0 {name=l8 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 -50 0 0 {name=l9 sig_type=std_logic lab=x}
C {opin.sym} 1300 -50 0 0 {name=p10 lab=y}
C {lab_pin.sym} 1160 -220 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1160 120 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 400 -50 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} -560 -180 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -600 340 0 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -300 710 0 1 {name=l16 sig_type=std_logic lab=d}
C {lab_pin.sym} -560 860 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_wire.sym} -480 300 0 0 {name=w18 lab=s}
C {lab_wire.sym} -480 -30 0 0 {name=w19 lab=s1}
C {lab_wire.sym} -480 370 0 0 {name=w20 lab=w1}
C {lab_wire.sym} -480 50 0 0 {name=w21 lab=s2}
C {lab_wire.sym} -480 450 0 0 {name=w22 lab=w2}
C {lab_wire.sym} -480 130 0 0 {name=w23 lab=s3}
C {lab_wire.sym} -480 530 0 0 {name=w24 lab=w3}
C {lab_wire.sym} -480 210 0 0 {name=w25 lab=s4}
C {lab_wire.sym} -480 610 0 0 {name=w26 lab=w4}
C {lab_wire.sym} 560 -50 0 0 {name=w27 lab=xb}
C {iopin.sym} -100 -400 0 0 {name=p28 lab=vddd}
C {iopin.sym} -100 -370 0 0 {name=p29 lab=vdda}
C {iopin.sym} -100 -340 0 0 {name=p30 lab=vssa}
T {ls_up: 1.2 V logic (a, vddd) to 3.3 V (y, vdda). Left to right: the vddd-absent detector (d), the input inverter on vddd (ab = not
a), the latch (Mn1 and Mn2 against the weak cross-coupled loads Mp1, Mp2; Mn4: xb = not x; Mnd: the default), the output inverter
(y = not x).} -700 -700 0 0 0.3 0.3 {}
T {No static current through the latch in either state. Default (design review DR6): with vddd absent (a = 0, vddd = 0) Mdl is off,
the chain and Cd pull d to vdda, Mnd pulls xb low, Mp1 pulls x high: y = 0, the standby state of pwr_en; Mn4 holds it.} -700 -640 0 0 0.3 0.3 {}
T {d is static in use (at vssa while vddd is present): no device of the long chain sees the latch's edges. The chain on x (release
0.3) let the quasi-static charge of its 10 um channels throw its joints to -5 V at every edge of x and stop transients
(doc/failures.md).} -700 -580 0 0 0.3 0.3 {}
T {Levels with vddd present, tt (ls_up bench): s 2.44 V, d under 0.015 V; chain current 5.8 nA (slow_cold 1.0, fast_hot 14.0)} -700 -520 0 0 0.3 0.3 {}
T {Mpd1-5: diode part, five 0.3/10 in series (one 0.3/50),
gates at s: it takes about half of vdda - vddd, so the
switch part below runs at Vsg = s - vddd, near
threshold: nA} -440 -80 0 0 0.2 0.2 {}
T {s 2.44 V (tt)} -620 280 0 0 0.2 0.2 {}
T {Mpw1-5: switch part, five 0.3/10, gates at vddd: Vsg =
s - vddd with vddd present (nA), about s with vddd
absent} -440 320 0 0 0.2 0.2 {}
T {chain current 5.8 nA (tt), from vdda into Mdl} -440 520 0 0 0.2 0.2 {}
T {Cd: MIM 3 x 3 um, about 14 fF: d follows a
vdda ramp with vddd absent, so the default
holds from the ramp's start; with the chain
it sets the default's delay} -350 600 0 0 0.2 0.2 {}
T {d under 0.015 V with vddd present} -350 692 0 0 0.2 0.2 {}
T {Mdl: holds d at vssa while vddd is present (sinks the
chain's nA from vddd of about 0.6 V)} -440 790 0 0 0.2 0.2 {}
T {input inverter on vddd (ab = not
a): drives Mn2 only; vddd 1.08 V at
the slow corners} -80 170 0 0 0.2 0.2 {}
T {Mpi: twice the NMOS width
(hole mobility)} 60 -200 0 0 0.2 0.2 {}
T {Mn1, Mn2: W/L 8.9 against Mp1, Mp2's 0.15 (ratio 59): Vgs 1.08 V at
slow_cold must beat a load at Vsg 3.0 V} 240 160 0 0 0.2 0.2 {}
T {Mp1, Mp2: weak loads, minimum width, L 2 um: they set the 3-6 ns fall delay} 240 -320 0 0 0.2 0.2 {}
T {Mn4: xb = not x with Mp2, holds the default once x is
high (Mn2 is off with vddd absent)} 680 210 0 0 0.2 0.2 {}
T {Mnd: the default, on while d is high (vddd absent); W/L
2.2 against Mp2's 0.15} 680 270 0 0 0.2 0.2 {}
T {x} 330 -90 0 0 0.25 0.25 {}
T {xb} 570 -90 0 0 0.25 0.25 {}
T {output inverter y = not x: about 1 ns
into 0.5 pF of switch gates} 1140 -320 0 0 0.2 0.2 {}
