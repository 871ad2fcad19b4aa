v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grenlo_mixload: the LNA's load, a transistor copy of the mixer's input pair (simulated, never drawn)} 0 -140 0 0 0.35 0.35 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -500 40 0 0 {name=p2 lab=VCM}
C {iopin.sym} -500 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=IN}
N 20 30 20 50 {lab=TAIL}
C {lab_pin.sym} 20 50 0 1 {name=l7 sig_type=std_logic lab=TAIL}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MA: the mixer's input device, 16/0.13 um as 8 fingers of 2 um (architecture);
drain to VDD stands for the switching quad's low impedance} 70 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 820 -50 {lab=VDD}
C {lab_pin.sym} 820 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 780 0 760 0 {lab=INB}
C {lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=INB}
N 820 30 820 50 {lab=TAIL}
C {lab_pin.sym} 820 50 0 1 {name=l11 sig_type=std_logic lab=TAIL}
N 820 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MB: the pair's other half, same size; its gate is AC-grounded by CB} 870 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RA w=1e-6 l=76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 330 0 310 {lab=VCM}
C {lab_pin.sym} 0 310 0 0 {name=l13 sig_type=std_logic lab=VCM}
N 0 390 0 410 {lab=IN}
C {lab_pin.sym} 0 410 0 0 {name=l14 sig_type=std_logic lab=IN}
T {RA rppd 1 x 76 um = 19.6 kohm (20 kohm): VCM to the IN gate} 70 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 360 0 0 {name=RB w=1e-6 l=76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 330 800 310 {lab=VCM}
C {lab_pin.sym} 800 310 0 0 {name=l15 sig_type=std_logic lab=VCM}
N 800 390 800 410 {lab=INB}
C {lab_pin.sym} 800 410 0 0 {name=l16 sig_type=std_logic lab=INB}
T {RB rppd 1 x 76 um = 19.6 kohm: VCM to the other gate} 870 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 360 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 1600 330 1600 310 {lab=INB}
C {lab_pin.sym} 1600 310 0 0 {name=l17 sig_type=std_logic lab=INB}
N 1600 390 1600 410 {lab=VSS}
C {lab_pin.sym} 1600 410 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {CB 20 x 20 um cap_cmim = 0.60 pF: AC ground of MB's gate
(30 x its gate capacitance)} 1670 315 0 0 0.2 0.2 {}
C {isource.sym} 1600 0 0 0 {name=I0 value=0.5m}
N 1600 -30 1600 -50 {lab=TAIL}
C {lab_pin.sym} 1600 -50 0 0 {name=l19 sig_type=std_logic lab=TAIL}
N 1600 30 1600 50 {lab=VSS}
C {lab_pin.sym} 1600 50 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {I0 0.5 mA tail: an ideal current source (xschem devices isource.sym) is
acceptable here because this load copy is simulated, never drawn;
the mixer's own tail is its designer's} 1670 -45 0 0 0.2 0.2 {}
