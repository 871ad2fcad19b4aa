v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grenlo_mixload: the LNA's load, a transistor copy of the mixer's input pair, with its own tail
(drawn: layout/grenlo_mixload.tcl; sizing in design/mixload_notes.md)} -560 -420 0 0 0.4 0.4 {}
T {Signal path: IN - MA gate; MA and MB share TAIL; MB's gate INB held by CB.
Bias path: VGS(MR) across RR sets the reference; MP1-MP3 copy it into MD; MT sinks 14 x MD from TAIL.} -560 -340 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=VCM}
C {iopin.sym} -400 -260 0 1 {name=p3 lab=VDD}
C {iopin.sym} -400 360 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} -400 -260 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 360 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -400 0 -200 0 {lab=IN}
N -200 0 -20 0 {lab=IN}
N -400 -160 -200 -160 {lab=VCM}
N -200 -160 300 -160 {lab=VCM}
N -200 -160 -200 -90 {lab=VCM}
N 300 -160 300 -90 {lab=VCM}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=RA w=0.5e-6 l=38.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -200 -30 -200 0 {lab=IN}
T {RA rppd 0.5 x 38.31 um = 19.6 kohm (the kit's least width, Rppd.a): VCM to MA's gate;
its body capacitance is part of Cin, so it is drawn narrow: a quarter of 1 x 76 um's body
(l set for 1 x 76 um's 19.6 kohm at typ, wcs and bcs within 0.05 %, ngspice)} -380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MA: the mixer's input device, 16/0.13 um as 8 fingers of 2 um (architecture);
drain to VDD stands for the switching quad's low impedance} -140 -260 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=VDD}
N 20 -60 100 -60 {lab=VDD}
N 100 -60 180 -60 {lab=VDD}
N 180 -60 180 -30 {lab=VDD}
N 100 -60 100 -90 {lab=VDD}
C {lab_pin.sym} 100 -90 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=MB l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 0 160 0 {lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {MB: the pair's other half, same size, common-centroid with MA (B A A B in the layout);
its gate INB is AC-grounded by CB} 80 -230 0 0 0.2 0.2 {}
N 220 0 300 0 {lab=INB}
N 300 0 360 0 {lab=INB}
N 360 0 420 0 {lab=INB}
C {lab_pin.sym} 360 0 3 0 {name=l6 sig_type=std_logic lab=INB}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RB w=0.5e-6 l=38.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 -30 300 0 {lab=INB}
T {RB rppd 0.5 x 38.31 um = 19.6 kohm: VCM to MB's gate, RA's twin (matched)} 320 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 60 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 420 0 420 30 {lab=INB}
N 420 90 420 120 {lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {CB 20 x 20 um cap_cmim = 0.60 pF: AC ground of MB's gate
(30 x its gate capacitance); top plate INB, bottom plate VSS} 460 40 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=TAIL}
N 20 60 100 60 {lab=TAIL}
N 100 60 180 60 {lab=TAIL}
N 180 60 180 30 {lab=TAIL}
N 100 60 100 120 {lab=TAIL}
N 100 120 100 210 {lab=TAIL}
C {lab_pin.sym} 100 120 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 240 0 0 {name=MT l=0.5u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 240 120 240 {lab=VSS}
C {lab_pin.sym} 120 240 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 100 270 100 300 {lab=VSS}
C {lab_pin.sym} 100 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {MT tail, 140/0.5 um as 28 fingers of 5 um: 14 x MD, 0.5 mA.
Wide for a low VDS,sat (0.12 V at ss_cold), which VCM 0.9 V
clears by 0.1 V; L 0.5 um keeps TAIL's capacitance down} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 240 0 1 {name=MD l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 240 -180 240 {lab=VSS}
C {lab_pin.sym} -180 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -160 270 -160 300 {lab=VSS}
C {lab_pin.sym} -160 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -120 240 -100 240 {lab=NB}
N -100 240 -20 240 {lab=NB}
N -20 240 60 240 {lab=NB}
N -160 210 -160 180 {lab=NB}
N -160 180 -100 180 {lab=NB}
N -100 180 -100 240 {lab=NB}
C {lab_pin.sym} -20 240 3 0 {name=l13 sig_type=std_logic lab=NB}
T {MD mirror diode, MT's 5/0.5 um finger twice,
at the centre of MT's row} -360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 120 0 1 {name=MP3 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 150 -160 180 {lab=NB}
N -160 90 -160 60 {lab=VDD}
C {lab_pin.sym} -160 60 3 0 {name=l14 sig_type=std_logic lab=VDD}
N -160 120 -180 120 {lab=VDD}
C {lab_pin.sym} -180 120 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -120 120 -80 120 {lab=P}
C {lab_pin.sym} -80 120 0 1 {name=l16 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 120 0 0 {name=MP1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 120 0 1 {name=MP2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1-MP3 unit mirror, 60/0.5 um each, wide so that MP2
stays saturated over X at ss_cold (interleaved, MP1 at the centre)} -1100 -20 0 0 0.2 0.2 {}
N -880 90 -880 60 {lab=VDD}
N -880 60 -780 60 {lab=VDD}
N -780 60 -680 60 {lab=VDD}
N -680 60 -680 90 {lab=VDD}
C {lab_pin.sym} -780 60 3 0 {name=l17 sig_type=std_logic lab=VDD}
N -680 120 -660 120 {lab=VDD}
C {lab_pin.sym} -660 120 0 1 {name=l18 sig_type=std_logic lab=VDD}
N -880 120 -900 120 {lab=VDD}
C {lab_pin.sym} -900 120 0 0 {name=l19 sig_type=std_logic lab=VDD}
N -840 120 -760 120 {lab=P}
N -760 120 -720 120 {lab=P}
N -760 120 -760 170 {lab=P}
N -760 170 -680 170 {lab=P}
N -680 150 -680 170 {lab=P}
N -680 170 -680 200 {lab=P}
C {lab_pin.sym} -760 120 3 0 {name=l20 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 230 0 0 {name=MF l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N -680 230 -660 230 {lab=VSS}
C {lab_pin.sym} -660 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {MF follower: holds RR at VGS(MR); wide, so that
MP1 + MF + RR fit under 1.08 V at ss_cold} -640 150 0 0 0.2 0.2 {}
N -880 150 -880 230 {lab=X}
N -880 230 -880 300 {lab=X}
N -880 230 -720 230 {lab=X}
C {lab_pin.sym} -800 230 3 0 {name=l22 sig_type=std_logic lab=X}
N -680 260 -680 330 {lab=Y}
N -840 330 -680 330 {lab=Y}
N -680 330 -600 330 {lab=Y}
C {lab_pin.sym} -760 330 3 0 {name=l23 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 330 0 1 {name=MR l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -880 330 -900 330 {lab=VSS}
C {lab_pin.sym} -900 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
N -880 360 -880 390 {lab=VSS}
C {lab_pin.sym} -880 390 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {MR: its VGS, the reference voltage, at MD's density} -1100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 360 0 0 {name=RR w=1e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -600 390 -600 420 {lab=VSS}
C {lab_pin.sym} -600 420 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {RR rppd 1 x 38 um = 9.9 kohm: I = VGS(MR) / RR = 36 uA, so VDD drops out.
ss_cold raises VGS(MR) and RR (wcs) alike, ff_hot lowers them alike;
MT's lower VDS than MD's takes back the rest at ss_cold.
36 uA, not more, keeps MF 50 mV above its VDS,sat at ss_cold} -560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 200 0 0 {name=MS l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -960 170 -960 140 {lab=VDD}
C {lab_pin.sym} -960 140 3 0 {name=l27 sig_type=std_logic lab=VDD}
N -1000 200 -1020 200 {lab=VDD}
C {lab_pin.sym} -1020 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
N -960 200 -940 200 {lab=VSS}
C {lab_pin.sym} -940 200 3 0 {name=l29 sig_type=std_logic lab=VSS}
N -960 230 -960 260 {lab=X}
N -960 260 -880 260 {lab=X}
T {MS start-up: lifts X from the zero-current state;
off once X is up (0.7 uA at tt)} -1180 260 0 0 0.2 0.2 {}
