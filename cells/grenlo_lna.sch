v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grenlo_lna: 2.45 GHz inductively degenerated cascode LNA core
(coils Lg, Ls, Ld outside the cell, in spice/grenlo.spice)} -1720 -560 0 0 0.6 0.6 {}
T {Ports} -1720 -460 0 0 0.4 0.4 {}
C {iopin.sym} -1720 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1720 -340 0 1 {name=p2 lab=VSS}
C {ipin.sym} 600 740 0 0 {name=p3 lab=EN}
C {ipin.sym} 1280 740 0 0 {name=p4 lab=PCHG}
C {ipin.sym} -1360 80 0 0 {name=p5 lab=VBIAS}
C {ipin.sym} -600 160 0 0 {name=p6 lab=VCAS}
C {ipin.sym} -1600 700 0 0 {name=p7 lab=VBP}
C {iopin.sym} -1720 400 0 1 {name=p8 lab=RFG}
C {iopin.sym} 20 680 1 0 {name=p9 lab=SRC}
C {iopin.sym} 20 -280 3 0 {name=p10 lab=DRN}
C {opin.sym} 1120 -120 0 0 {name=p11 lab=OUT}
T {Signal path: RFG - Cin - G - M1 - M2 - DRN - Cout - OUT} -1400 -160 0 0 0.4 0.4 {}
N -1720 400 -1430 400 {lab=RFG}
C {sg13g2_pr/cap_cmim.sym} -1400 400 3 0 {name=CIN model=cap_cmim w=23.67e-6 l=23.67e-6 m=9 spiceprefix=X}
T {CIN 9 x (23.67 x 23.67 um) cmim = 7.57 pF, RFG to G (F4):
the area of 71 x 71 um, in units of <= 30 um a side (layout);
>= 10 x Cgs,tot; <= 8 pF for wake-up;
Rb (Cin + Cgs,tot) = 84 ns <= 85 ns} -1720 440 0 0 0.25 0.25 {}
N -1370 400 -1200 400 {lab=G}
N -1200 400 -960 400 {lab=G}
N -960 400 -840 400 {lab=G}
N -480 400 -320 400 {lab=G}
N -320 400 -20 400 {lab=G}
C {lab_pin.sym} -840 400 0 0 {name=l1 sig_type=std_logic lab=G}
N -1360 80 -1200 80 {lab=VBIAS}
N -1200 80 -1200 270 {lab=VBIAS}
C {sg13g2_pr/rppd.sym} -1200 300 0 0 {name=RB w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1200 330 -1200 400 {lab=G}
T {RB rppd 1 x 38.5 um = 10.0 kohm, VBIAS to G:
0.04 dB of NF at tt (.noise)} -1160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.2u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 400 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {M1 common source, 300/0.2 um, 60 fingers of 5 um:
gm 38 mS at 3 mA, VGS 0.469 V, VDS 0.4 V;
L 0.2 um for lower DIBL (F3); Cgg 0.49 pF
(Cgs 0.25 + Cgd 0.13 + Cgb 0.03) at 2.45 GHz} 160 360 0 0 0.25 0.25 {}
N 20 190 20 280 {lab=D1}
N 20 280 20 370 {lab=D1}
C {lab_pin.sym} 20 280 0 1 {name=l3 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 160 80 160 {lab=VSS}
C {lab_pin.sym} 80 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M2 cascode, 300/0.13 um, 60 fingers of 5 um (M1's finger):
VCAS 0.85 V leaves M1 VDS 0.33 V (body effect: VGS2 0.52 V);
minimum L keeps its drain C low (tank) and the pole at D1 high;
400 um would buy 17 mV of VDS for 13 % more power-down leakage} 160 100 0 0 0.25 0.25 {}
N -600 160 -200 160 {lab=VCAS}
N -200 160 -20 160 {lab=VCAS}
C {sg13g2_pr/cap_cmim.sym} -200 260 0 0 {name=CDEC model=cap_cmim w=25e-6 l=25e-6 m=16 spiceprefix=X}
N -200 160 -200 230 {lab=VCAS}
C {lab_pin.sym} -200 290 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {CDEC 16 x (25 x 25 um) cmim = 15.0 pF, the area of 100 x 100 um: AC ground of M2's gate;
M2's Cgd couples 8 V/V of drain swing into VCAS: 3.76 pF (17 ohm at 2.45 GHz)
cost 0.47 dB of gain at ss_cold against an ideal VCAS, 15 pF is 4.3 ohm;
the generator's VCAS branch charges it at wake-up} -720 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -320 500 0 0 {name=CEX model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N -320 400 -320 470 {lab=G}
N -320 530 -320 600 {lab=SRC}
N -320 600 20 600 {lab=SRC}
N 20 430 20 600 {lab=SRC}
N 20 600 20 680 {lab=SRC}
T {CEX 14 x 14 um cmim = 0.30 pF, G to SRC:
Cgs,tot = 0.49 + 0.30 = 0.79 pF >= 0.75 (F4);
Lg 4.43 nH (6.8 ohm), input Q about 1} -300 620 0 0 0.25 0.25 {}
T {Drain tank (Ld outside) and output coupling} 160 -480 0 0 0.4 0.4 {}
N 20 130 20 -120 {lab=DRN}
N 20 -120 20 -280 {lab=DRN}
N 20 -120 320 -120 {lab=DRN}
N 320 -120 600 -120 {lab=DRN}
N 600 -120 840 -120 {lab=DRN}
C {sg13g2_pr/rppd.sym} 320 -240 0 0 {name=RSH w=2e-6 l=5.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -270 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 320 -210 320 -120 {lab=DRN}
T {RSH rppd 2 x 5.9 um = 800 ohm, DRN to VDD:
with Ld's loss (1.39 kohm) and M2, Rp 416 ohm
= 3 w0 Ld: loaded Q 3; carries only the DC
that Ld's resistance drops} 360 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CT model=cap_cmim w=10.9e-6 l=10.9e-6 m=1 spiceprefix=X}
N 600 -120 600 -90 {lab=DRN}
C {lab_pin.sym} 600 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {CT 10.9 x 10.9 um cmim = 0.18 pF, DRN to VSS:
centres the drain tank at 2.450 GHz with Ld 9.0 nH, the drawn DRN's
wiring and the mixer load at VCM 0.9 V (tt, 27 C); a cmim,
not M2's junctions, sets much of it} 640 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 870 -120 1 0 {name=COUT model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 900 -120 1120 -120 {lab=OUT}
T {COUT 12 x 12 um cmim = 0.22 pF, top plate OUT, bottom plate DRN:
11.6 x the mixer load's 19 fF (>= 5 x): -0.7 dB; the bottom
plate's pull to the substrate lands on the tank, not on OUT} 760 -250 0 0 0.25 0.25 {}
T {Gate pull-down} -640 880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1000 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -480 400 -480 970 {lab=G}
C {lab_pin.sym} -520 1000 0 0 {name=l18 sig_type=std_logic lab=ENB}
N -480 1000 -440 1000 {lab=VSS}
C {lab_pin.sym} -440 1000 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 1030 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MPD 2/0.13 um: holds G at VSS while EN
is low; off in operation (leak x Rb < 0.1 mV)} -640 1070 0 0 0.25 0.25 {}
T {Logic: EN -> ENB, PCHG -> PCHGB -> PCHGD} 600 540 0 0 0.4 0.4 {}
N 600 740 700 740 {lab=EN}
N 700 640 700 740 {lab=EN}
N 700 740 700 840 {lab=EN}
N 700 640 740 640 {lab=EN}
N 700 840 740 840 {lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 640 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 610 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 780 640 820 640 {lab=VDD}
C {lab_pin.sym} 820 640 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 840 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 840 820 840 {lab=VSS}
C {lab_pin.sym} 820 840 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 870 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 780 670 780 740 {lab=ENB}
N 780 740 780 810 {lab=ENB}
N 780 740 900 740 {lab=ENB}
C {lab_pin.sym} 900 740 0 1 {name=l25 sig_type=std_logic lab=ENB}
T {MENP/MENN 1/0.13 and 0.5/0.13 um:
EN -> ENB for MPD; leaks about 1 nA
at ff 85 C 1.32 V} 600 920 0 0 0.25 0.25 {}
N 1280 740 1380 740 {lab=PCHG}
N 1380 640 1380 740 {lab=PCHG}
N 1380 740 1380 840 {lab=PCHG}
N 1380 640 1420 640 {lab=PCHG}
N 1380 840 1420 840 {lab=PCHG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 640 0 0 {name=MPCP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1460 640 1500 640 {lab=VDD}
C {lab_pin.sym} 1500 640 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 840 0 0 {name=MPCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 840 1500 840 {lab=VSS}
C {lab_pin.sym} 1500 840 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 870 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1460 670 1460 740 {lab=PCHGB}
N 1460 740 1460 810 {lab=PCHGB}
N 1460 740 1580 740 {lab=PCHGB}
C {lab_pin.sym} 1580 740 0 1 {name=l30 sig_type=std_logic lab=PCHGB}
T {MPCP/MPCN 4/0.13 (2 fingers) and 2/0.13 um:
PCHG -> PCHGB; sized for PCHGB's drawn load (11 fF of
wiring): a slower PCHGB lets MNSD open late and I(LNA)
dip out of its 2 % band after release (1/0.5 um did)} 1280 920 0 0 0.25 0.25 {}
N -840 400 -700 400 {lab=G}
N -700 400 -480 400 {lab=G}
C {sg13g2_pr/cap_cmim.sym} -700 450 0 0 {name=CG model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
N -700 400 -700 420 {lab=G}
C {lab_pin.sym} -700 480 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {CG 6.3 x 6.3 um cmim = 60 fF, G to VSS: the drain
capacitance that the clamp put on G before it moved
behind RC; keeps the input match (S11 -23.5 dB at tt)} -680 440 0 0 0.25 0.25 {}
T {Pre-charge clamp (F5, R1): while PCHG is high, MPM (gate VBPC,
tracking VBP) runs 4 unit currents into MNR, a diode twin of the
generator's VBIAS diode NM5, on GC; GC holds G through RC} -1720 540 0 0 0.4 0.4 {}
N -1600 700 -1440 700 {lab=VBP}
N -1440 700 -1280 700 {lab=VBP}
N -1440 700 -1440 730 {lab=VBP}
N -1280 700 -1280 730 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -1460 760 0 0 {name=MSHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 760 0 0 {name=l32 sig_type=std_logic lab=PCHGB}
N -1440 760 -1400 760 {lab=VDD}
C {lab_pin.sym} -1400 760 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 760 0 0 {name=MSHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 760 0 0 {name=l34 sig_type=std_logic lab=PCHG}
N -1280 760 -1240 760 {lab=VSS}
C {lab_pin.sym} -1240 760 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {MSHP/MSHN 2/0.13 um: VBPC tracks VBP while
PCHG is high (PMOS for VBP near VDD at start,
NMOS for VBP 0.48 V at ss_cold, 1.08 V); open,
they keep MPM's turn-off charge off VBP (R1)} -1720 640 0 0 0.25 0.25 {}
N -1440 790 -1440 820 {lab=VBPC}
N -1440 820 -1360 820 {lab=VBPC}
N -1360 820 -1280 820 {lab=VBPC}
N -1280 790 -1280 820 {lab=VBPC}
N -1280 820 -1180 820 {lab=VBPC}
C {lab_pin.sym} -1360 820 0 0 {name=l36 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 680 0 0 {name=MRS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 650 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1220 680 0 0 {name=l38 sig_type=std_logic lab=PCHG}
N -1180 680 -1140 680 {lab=VDD}
C {lab_pin.sym} -1140 680 0 1 {name=l39 sig_type=std_logic lab=VDD}
N -1180 710 -1180 820 {lab=VBPC}
N -1180 820 -1160 820 {lab=VBPC}
T {MRS 8/0.13 um: VBPC to VDD while PCHG is low:
MPM off with no switch in its source, so its VSG
is PM5's; 8 um turns MPM off as MNS opens} -1100 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 820 0 0 {name=MPM l=1u w=74.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 790 0 1 {name=l40 sig_type=std_logic lab=VDD}
N -1120 820 -1080 820 {lab=VDD}
C {lab_pin.sym} -1080 820 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {MPM 74.4/1 um, 8 fingers of 9.3 um: PM5's copy
(4 units of 20/1 um, gate VBP, about 100 uA) less 7 %:
its VSD (0.5-0.8 V) exceeds cascoded PM5's (0.2 V);
channel-length modulation gave 5-8 % more current} -1720 860 0 0 0.25 0.25 {}
N -1120 850 -1120 900 {lab=GC}
N -1120 900 -1120 960 {lab=GC}
N -1200 900 -1120 900 {lab=GC}
N -1200 900 -1200 990 {lab=GC}
N -1200 990 -1160 990 {lab=GC}
N -1120 900 -1040 900 {lab=GC}
N -1040 900 -960 900 {lab=GC}
C {lab_pin.sym} -960 900 0 1 {name=l42 sig_type=std_logic lab=GC}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 990 0 0 {name=MNR l=0.6u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1120 990 -1080 990 {lab=VSS}
C {lab_pin.sym} -1080 990 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {MNR 8.6/0.6 um, 2 fingers: diode twin of NM5
(which sets VBIAS) at NM5's current density:
holds GC at VBIAS through 1/gm (1.1 kohm)} -1720 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -1040 950 0 0 {name=CGC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N -1040 900 -1040 920 {lab=GC}
C {lab_pin.sym} -1040 980 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {CGC 26 x 26 um cmim = 1.0 pF, GC to VSS: takes the
switches' charge at release, which reaches G
through RC in 10 ns, not as a 1 ns spike} -1000 930 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -960 700 0 0 {name=RC w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -960 400 -960 670 {lab=G}
N -960 730 -960 900 {lab=GC}
T {RC rppd 1 x 38.5 um = 10 kohm (Rb's twin), GC to G:
clamp time constant 93 ns; at RF a second Rb} -920 620 0 0 0.25 0.25 {}
N -1120 1020 -1120 1060 {lab=NRS}
N -1120 1060 -1120 1100 {lab=NRS}
N -1120 1060 -1020 1060 {lab=NRS}
N -1020 1060 -920 1060 {lab=NRS}
N -920 1060 -920 1100 {lab=NRS}
C {lab_pin.sym} -1020 1060 0 0 {name=l45 sig_type=std_logic lab=NRS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 1130 0 0 {name=MNS l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1160 1130 0 0 {name=l46 sig_type=std_logic lab=PCHG}
N -1120 1130 -1080 1130 {lab=VSS}
C {lab_pin.sym} -1080 1130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1120 1160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 1130 0 0 {name=MNSD l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -960 1130 0 0 {name=l49 sig_type=std_logic lab=PCHGD}
N -920 1130 -880 1130 {lab=VSS}
C {lab_pin.sym} -880 1130 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 1160 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {MNS, MNSD 40/0.13 um, 4 fingers each: the switch at VSS
(80 um drops 0.8 mV at 100 uA), split so that half opens
one inverter later (PCHGD): MNR then stops as MPM does
at every corner, and G moves <= 1.5 mV at release} -1720 1200 0 0 0.25 0.25 {}
N 1960 740 2060 740 {lab=PCHGB}
N 2060 640 2060 740 {lab=PCHGB}
N 2060 740 2060 840 {lab=PCHGB}
N 2060 640 2100 640 {lab=PCHGB}
N 2060 840 2100 840 {lab=PCHGB}
C {lab_pin.sym} 1960 740 0 0 {name=l52 sig_type=std_logic lab=PCHGB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 640 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 610 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 2140 640 2180 640 {lab=VDD}
C {lab_pin.sym} 2180 640 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 840 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 840 2180 840 {lab=VSS}
C {lab_pin.sym} 2180 840 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 870 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 2140 670 2140 740 {lab=PCHGD}
N 2140 740 2140 810 {lab=PCHGD}
N 2140 740 2260 740 {lab=PCHGD}
C {lab_pin.sym} 2260 740 0 1 {name=l57 sig_type=std_logic lab=PCHGD}
T {MDP/MDN 2/0.13 and 1/0.13 um:
PCHGB -> PCHGD, the delay for MNSD} 1960 920 0 0 0.25 0.25 {}
