v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=a}
C {opin.sym} -400 -760 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=vssa}
T {ls_down: 3.3 V logic (a, vdda) to 1.2 V (y, vddd), for ready. Two inverters on vddd, sg13_hv devices (their gates take the 3.3 V input). With a at vdda the first PMOS sees Vsg = vddd - vdda < 0 and is off, so neither level draws static current. vdda absent (a = 0) gives y = 0: ready low, the sequencer holds.} -400 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {first inverter ab = not a: threshold near vddd/2, far below a 3.3 V high} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Mp1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vddd}
T {its PMOS: Vsg only vddd (1.08 V at slow_cold) when a is low, so twice the NMOS width} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {second inverter y = a, restores the polarity; drives the d_cosim bridge or the sequencer's input} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=Mp2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l13 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 300 0 0 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 330 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 300 0 0 {name=l16 sig_type=std_logic lab=vddd}
T {its PMOS} 670 270 0 0 0.2 0.2 {}
