v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=pz}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=se}
C {opin.sym} -400 -740 0 0 {name=p7 lab=se_f}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=clamp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=vssa}
T {se_int: differentiator R_s and single-ended integrator R_i1 || C_i1 (CR-RC shaping, tau ~77 ns each, gain 5.5); PMOS common-source input at the CSA input current density, PMOS cascode, compensation on node x; project standard PMOS follower output. clamp high shorts C_i1. se_f (the follower output) and se (the feedback network R_i1 || C_i1 and the output to fd_int) are separate ports joined at the level above: the stability bench breaks the loop between them (benches/stab_se.spice); no probe sits in the cell} -400 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mnb l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {bias: takes ib (10 uA) in a diode; unit 4u/4u (two of them; release 0.3: 2u/2u before): its threshold mismatch against Mn1 sets se - vrefb (mirror error / gm/ID of M1, times ~7 at the output): four times the area at the same W/L halves it} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mn1 l=4u w=200u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {input-device sink: 25 units of Mnb (4u/4u x2 each) = 250 uA, the CSA input density on 1/8 of its width; gate on the filtered line ibf} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mn2 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {10 uA for the cascode bias diode (same unit as Mnb)} 1270 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Mpc l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l13 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {cascode bias: Vsg about 1.25 V at 10 uA puts M1's drain 0.33 V below vdda (M1 Vdsat ~0.12 V)} 1870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mn3 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vssa}
T {20 uA into the follower current-source diode (two units of Mnb)} 2470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mpd l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=vpf}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {follower current-source diode, 20 uA} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=Mps l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l25 sig_type=std_logic lab=se_f}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=vpf}
C {lab_pin.sym} 620 270 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {follower current source: x10 = 200 uA (project standard follower)} 670 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M1 l=0.5u w=1250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l29 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 270 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {input device: 250 uA in 1250u/0.5u, 50 fingers of 25 um: the CSA input's finger width and current density (0.20 uA/um), so vg = vdda - Vsg = the CSA input potential (2.65 V at tt); gm/ID 15} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 300 0 0 {name=l34 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 270 0 0 {name=l35 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1820 300 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {cascode: removes the Miller capacitance of M1 and gives open-loop gain ~55 dB} 1870 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cc model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 2400 330 0 0 {name=l38 sig_type=std_logic lab=vssa}
T {compensation 5.4 pF on the high-impedance node: loop crossover ~55 MHz at loop factor 0.5-0.75 (DR1), closed-loop pole >= 30 MHz} 2470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mf l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=se_f}
C {lab_pin.sym} 20 600 0 0 {name=l42 sig_type=std_logic lab=se_f}
T {project standard PMOS follower (matches rt_bias's vrefb follower), body tied to its source, 200 uA} 70 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Ci1 model=cap_cmim w=50.99u l=50.99u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l51 sig_type=std_logic lab=se}
C {lab_pin.sym} 0 930 0 0 {name=l52 sig_type=std_logic lab=vg}
T {C_i1 3.91 pF (50.99 um square): tau_1 = R_i1 C_i1 = 67.8 ns. Release 0.4: scaled with fd_int's capacitors (area -9.3 %: -8.4 %, then -1.0 % for csa_core's trim C2T) so that slow_hot and fast_cold sit symmetrically in the 200 to 300 ns peaking window; tau_d (74 ns, C2 in csa_core) left as it is} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=Mi1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l53 sig_type=std_logic lab=clb}
C {lab_pin.sym} 580 900 0 0 {name=l54 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 620 870 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 900 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {clamp inverter (no static current)} 670 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=Mi2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l57 sig_type=std_logic lab=clb}
C {lab_pin.sym} 1180 900 0 0 {name=l58 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1220 930 0 0 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 900 0 0 {name=l60 sig_type=std_logic lab=vssa}
T {clamp inverter} 1270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=Msw l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l61 sig_type=std_logic lab=se}
C {lab_pin.sym} 1780 900 0 0 {name=l62 sig_type=std_logic lab=clb}
C {lab_pin.sym} 1820 870 0 0 {name=l63 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1820 900 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {clamp switch across C_i1: PMOS since se and vg sit 0.3-0.6 V below vdda} 1870 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rf w=0.5e-6 l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l65 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 1230 0 0 {name=l66 sig_type=std_logic lab=ibf}
T {bias-line filter (release 0.3, issue 7): R_f ~100 kOhm rppd, no DC current (gates only), so no mirror error. With C_f a pole at 200 kHz (tau 0.8 us): the ib_se line's noise (bias core, its output MO3, the diode Mnb) reached vg times 25 through Mn1 and the output through se_int's in-band gain; below ~100 kHz it stays common with the replica's vrefb and cancels in fd_int, so a low pole lost that cancellation (ideal RC at fast_hot: 1.6 kHz 0.669 fC, 50 kHz 0.656, 100 kHz 0.654, 300 kHz 0.657); at a given pole a smaller R makes less noise of its own (100 kHz: 200 k / 8 pF 0.654, 400 k / 4 pF 0.656, 800 k / 2 pF 0.661). 200 kOhm (100 kHz) was tried first: one mismatch sample of 30 (undershoot bench, tt, seed 16) found no operating point with it (doc/failures.md)} 70 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=Cf model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l67 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 600 1230 0 0 {name=l68 sig_type=std_logic lab=vssa}
T {C_f ~8 pF MIM, to vssa (the mirror's source rail: no supply coupling into the gates)} 670 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=Mbp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l69 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1220 1230 0 0 {name=l71 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1220 1200 0 0 {name=l72 sig_type=std_logic lab=vssa}
T {filter bypass: shorts R_f while clamp is high (held from enable until 2 us after the CSA reset's release, so also while the reset is held): ibf follows ib on wake-up and the 10 us wake stays; NMOS, ib sits near 1 V (Vgs >= 1.8 V at slow_cold); 1/0.45 for little charge at its release (~1 fC on 8 pF)} 1270 1140 0 0 0.2 0.2 {}
T {Shaper resistors as series strings of short rppd units, each its own device: the two end contacts of each unit (-950 ppm/K, no process corner in the kit) cancel its body's +170 ppm/K when they are about 15 % of the unit (170/(170+950) = 15.2 %), so R x C holds over temperature (doc/shaper.md, Peaking time over five corners). Unit length from benches/shaper_rc.py.} 0 1440 0 0 0.25 0.25 {}
T {R_s 3.09 kOhm: 7 units of rppd 1 x 1.445 um (contacts 15.9 %); tau_d = C2 R_s = 74 ns (C2 in csa_core). One 1 x 11.74 um bar before (contacts 2.3 %, +140 ppm/K)} 0 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rs_1 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=Rs_2 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=Rs_3 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=Rs_4 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=Rs_5 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rs_6 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=Rs_7 w=1e-6 l=1.445u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 0 1630 0 1650 {}
N 0 1710 0 1730 {}
N 0 1790 0 1810 {}
N 0 1870 0 1890 {}
N 0 1950 0 1970 {}
N 0 2030 0 2050 {}
C {lab_pin.sym} 0 1570 0 0 {name=lRsa sig_type=std_logic lab=pz}
C {lab_pin.sym} 0 2110 0 0 {name=lRsb sig_type=std_logic lab=vg}
T {R_i1 17.35 kOhm: 38 units of rppd 1 x 1.505 um (contacts 15.3 %); gain R_i1/R_s = 5.6. One 1 x 67.33 um bar before} 1000 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=Ri1_1 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 1680 0 0 {name=Ri1_2 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 1760 0 0 {name=Ri1_3 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 1840 0 0 {name=Ri1_4 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 1920 0 0 {name=Ri1_5 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 2000 0 0 {name=Ri1_6 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 2080 0 0 {name=Ri1_7 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 2160 0 0 {name=Ri1_8 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 2240 0 0 {name=Ri1_9 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 2240 0 0 {name=Ri1_10 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 2160 0 0 {name=Ri1_11 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 2080 0 0 {name=Ri1_12 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 2000 0 0 {name=Ri1_13 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 1920 0 0 {name=Ri1_14 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 1840 0 0 {name=Ri1_15 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 1760 0 0 {name=Ri1_16 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 1680 0 0 {name=Ri1_17 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 1600 0 0 {name=Ri1_18 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 1600 0 0 {name=Ri1_19 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 1680 0 0 {name=Ri1_20 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 1760 0 0 {name=Ri1_21 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 1840 0 0 {name=Ri1_22 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 1920 0 0 {name=Ri1_23 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 2000 0 0 {name=Ri1_24 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 2080 0 0 {name=Ri1_25 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 2160 0 0 {name=Ri1_26 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 2240 0 0 {name=Ri1_27 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 2240 0 0 {name=Ri1_28 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 2160 0 0 {name=Ri1_29 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 2080 0 0 {name=Ri1_30 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 2000 0 0 {name=Ri1_31 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 1920 0 0 {name=Ri1_32 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 1840 0 0 {name=Ri1_33 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 1760 0 0 {name=Ri1_34 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 1680 0 0 {name=Ri1_35 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 1600 0 0 {name=Ri1_36 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1640 1600 0 0 {name=Ri1_37 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1640 1680 0 0 {name=Ri1_38 w=1e-6 l=1.505u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 1000 1630 1000 1650 {}
N 1000 1710 1000 1730 {}
N 1000 1790 1000 1810 {}
N 1000 1870 1000 1890 {}
N 1000 1950 1000 1970 {}
N 1000 2030 1000 2050 {}
N 1000 2110 1000 2130 {}
N 1000 2190 1000 2210 {}
N 1000 2270 1000 2290 {}
N 1000 2290 1160 2290 {}
N 1160 2290 1160 2270 {}
N 1160 2210 1160 2190 {}
N 1160 2130 1160 2110 {}
N 1160 2050 1160 2030 {}
N 1160 1970 1160 1950 {}
N 1160 1890 1160 1870 {}
N 1160 1810 1160 1790 {}
N 1160 1730 1160 1710 {}
N 1160 1650 1160 1630 {}
N 1160 1570 1160 1550 {}
N 1160 1550 1320 1550 {}
N 1320 1550 1320 1570 {}
N 1320 1630 1320 1650 {}
N 1320 1710 1320 1730 {}
N 1320 1790 1320 1810 {}
N 1320 1870 1320 1890 {}
N 1320 1950 1320 1970 {}
N 1320 2030 1320 2050 {}
N 1320 2110 1320 2130 {}
N 1320 2190 1320 2210 {}
N 1320 2270 1320 2290 {}
N 1320 2290 1480 2290 {}
N 1480 2290 1480 2270 {}
N 1480 2210 1480 2190 {}
N 1480 2130 1480 2110 {}
N 1480 2050 1480 2030 {}
N 1480 1970 1480 1950 {}
N 1480 1890 1480 1870 {}
N 1480 1810 1480 1790 {}
N 1480 1730 1480 1710 {}
N 1480 1650 1480 1630 {}
N 1480 1570 1480 1550 {}
N 1480 1550 1640 1550 {}
N 1640 1550 1640 1570 {}
N 1640 1630 1640 1650 {}
C {lab_pin.sym} 1000 1570 0 0 {name=lRi1a sig_type=std_logic lab=se}
C {lab_pin.sym} 1640 1710 0 0 {name=lRi1b sig_type=std_logic lab=vg}
