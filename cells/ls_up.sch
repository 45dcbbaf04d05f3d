v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=a}
C {opin.sym} -400 -760 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=vddd}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=vssa}
T {ls_up: 1.2 V logic (a, vddd) to 3.3 V (y, vdda). Cross-coupled level shifter: strong NMOS pull-downs from a and its inverse, weak cross-coupled PMOS loads (W/L ratio 59). xb = not x through Mp2/Mn4, y = not x. No static current with vddd present and y low. Default (design review DR6): with vddd absent (a = 0, vddd = 0) both pull-downs are off; the chain Mpd1-5/Mpw1-5, on while vddd is 0, pulls x up, Mn4 pulls xb down, the latch settles at y = 0 (the standby state of pwr_en) and then carries no current. Its price: with vddd present and y high the chain conducts (Vsg of Mpw = vdda - vddd, shared with the diode Mpd): 13 nA at fast_hot, 5 nA at tt.} -400 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mni l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {input inverter on vddd (ab = not a): drives Mn2 only, 1.08 V at slow_cold} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Mpi l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vddd}
T {its PMOS, twice the NMOS width (hole mobility)} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mn1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {set: W/L 8.9 against Mp1's 0.15 (ratio 59): Vgs 1.08 V at slow_cold must beat Mp1 at Vsg 3.0 V} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=Mn2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 300 0 0 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 330 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 300 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {reset: same ratio against Mp2} 670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mp1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {weak load, minimum width, L 2 um: sets the 3-4 ns fall delay} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=Mp2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 630 0 0 {name=l23 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 600 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {weak load, as Mp1} 670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=Mn4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 600 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 630 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 600 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {xb = not x with Mp2: completes the default once x rises with vddd absent (Mn2 is off then); off whenever x is low} 1270 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mno l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 900 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 930 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 900 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {output inverter y = not x: about 1 ns into 0.5 pF of switch gates} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=Mpo l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 900 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 930 0 0 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 900 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {its PMOS} 670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mpd1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l38 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1230 0 0 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1200 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {default chain, diode part: Mpd1-5 in series, gates at s, one 0.3/50 device built from five 0.3/10 (L in the usual model range); it takes about half of vdda - vddd, which cuts the chain current to 13 nA at fast_hot (Mpw alone at 0.3/50: 240 nA)} 70 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=Mpd2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 1200 0 0 {name=l42 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 1230 0 0 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 1200 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=Mpd3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 1200 0 0 {name=l46 sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 1230 0 0 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 1200 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=Mpd4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l49 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 1200 0 0 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 1820 1230 0 0 {name=l51 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 1200 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=Mpd5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l53 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2380 1200 0 0 {name=l54 sig_type=std_logic lab=s}
C {lab_pin.sym} 2420 1230 0 0 {name=l55 sig_type=std_logic lab=s}
C {lab_pin.sym} 2420 1200 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Mpw1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1500 0 0 {name=l58 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1530 0 0 {name=l59 sig_type=std_logic lab=w1}
C {lab_pin.sym} 20 1500 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {default chain, switch part: Mpw1-5 in series (0.3/50), gates at vddd: Vsg near vdda with vddd absent, x rises within 0.4 us of vddd reaching 0 (slow_cold); with vddd present it conducts only while Mn1 holds x low} 70 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=Mpw2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l61 sig_type=std_logic lab=w1}
C {lab_pin.sym} 580 1500 0 0 {name=l62 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 1530 0 0 {name=l63 sig_type=std_logic lab=w2}
C {lab_pin.sym} 620 1500 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=Mpw3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l65 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1180 1500 0 0 {name=l66 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 1530 0 0 {name=l67 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1220 1500 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=Mpw4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l69 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1780 1500 0 0 {name=l70 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 1530 0 0 {name=l71 sig_type=std_logic lab=w4}
C {lab_pin.sym} 1820 1500 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=Mpw5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l73 sig_type=std_logic lab=w4}
C {lab_pin.sym} 2380 1500 0 0 {name=l74 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 1530 0 0 {name=l75 sig_type=std_logic lab=x}
C {lab_pin.sym} 2420 1500 0 0 {name=l76 sig_type=std_logic lab=vdda}
