v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grenlo_lna: 2.45 GHz inductively degenerated cascode LNA core (coils Lg, Ls, Ld outside, in spice/grenlo.spice)} 0 -140 0 0 0.35 0.35 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -500 120 0 0 {name=p4 lab=PCHG}
C {ipin.sym} -500 160 0 0 {name=p5 lab=VBIAS}
C {ipin.sym} -500 200 0 0 {name=p6 lab=VCAS}
C {ipin.sym} -500 240 0 0 {name=p7 lab=VBP}
C {iopin.sym} -500 280 0 0 {name=p8 lab=RFG}
C {iopin.sym} -500 320 0 0 {name=p9 lab=SRC}
C {iopin.sym} -500 360 0 0 {name=p10 lab=DRN}
C {opin.sym} -500 400 0 0 {name=p11 lab=OUT}
T {Signal path} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
N 0 -30 0 -50 {lab=RFG}
C {lab_pin.sym} 0 -50 0 0 {name=l12 sig_type=std_logic lab=RFG}
N 0 30 0 50 {lab=G}
C {lab_pin.sym} 0 50 0 0 {name=l13 sig_type=std_logic lab=G}
T {CIN 71 x 71 um cap_cmim = 7.57 pF, RFG to the gate (F4):
>= 10 x Cgs,tot and <= 8 pF (wake-up);
Rb x (Cin + Cgs,tot) = 10.0k x 8.36 pF = 84 ns <= 85 ns} 70 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 -30 800 -50 {lab=VBIAS}
C {lab_pin.sym} 800 -50 0 0 {name=l14 sig_type=std_logic lab=VBIAS}
N 800 30 800 50 {lab=G}
C {lab_pin.sym} 800 50 0 0 {name=l15 sig_type=std_logic lab=G}
T {RB rppd 1 x 38.5 um = 10.0 kohm: feeds VBIAS to the gate;
its noise costs 0.04 dB of NF at tt (checked in .noise)} 870 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.2u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -30 1620 -50 {lab=D1}
C {lab_pin.sym} 1620 -50 0 1 {name=l16 sig_type=std_logic lab=D1}
N 1580 0 1560 0 {lab=G}
C {lab_pin.sym} 1560 0 0 0 {name=l17 sig_type=std_logic lab=G}
N 1620 30 1620 50 {lab=SRC}
C {lab_pin.sym} 1620 50 0 1 {name=l18 sig_type=std_logic lab=SRC}
N 1620 0 1640 0 {lab=VSS}
C {lab_pin.sym} 1640 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {M1 common source, 300/0.2 um, 60 fingers of 5 um (lead):
gm 38 mS at 3 mA, VGS 0.469 V, VDS 0.4 V; L 0.2 um for lower DIBL (F3);
Cgg 0.49 pF (Cgs 0.25 + Cgd 0.13 + Cgb 0.03) at 2.45 GHz} 1670 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CEX model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 2400 -30 2400 -50 {lab=G}
C {lab_pin.sym} 2400 -50 0 0 {name=l20 sig_type=std_logic lab=G}
N 2400 30 2400 50 {lab=SRC}
C {lab_pin.sym} 2400 50 0 0 {name=l21 sig_type=std_logic lab=SRC}
T {CEX 14 x 14 um cap_cmim = 0.30 pF gate to source:
Cgs,tot = Cgg(M1) 0.49 + 0.30 = 0.79 pF >= 0.75 pF (F4),
so Lg is 4.43 nH (R 6.8 ohm) and Qin is about 1} 2470 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 -30 3220 -50 {lab=DRN}
C {lab_pin.sym} 3220 -50 0 1 {name=l22 sig_type=std_logic lab=DRN}
N 3180 0 3160 0 {lab=VCAS}
C {lab_pin.sym} 3160 0 0 0 {name=l23 sig_type=std_logic lab=VCAS}
N 3220 30 3220 50 {lab=D1}
C {lab_pin.sym} 3220 50 0 1 {name=l24 sig_type=std_logic lab=D1}
N 3220 0 3240 0 {lab=VSS}
C {lab_pin.sym} 3240 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {M2 cascode, 300/0.13 um, 60 fingers of 5 um (M1's finger, a twin in layout):
at VCAS 0.85 V leaves M1 VDS 0.33 V (body effect: VGS2 0.52 V);
minimum L keeps its drain C low (tank) and its pole at M1's drain high;
400 um would buy 17 mV of VDS for 13 % more power-down leakage} 3270 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=CDEC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
N 4000 -30 4000 -50 {lab=VCAS}
C {lab_pin.sym} 4000 -50 0 0 {name=l26 sig_type=std_logic lab=VCAS}
N 4000 30 4000 50 {lab=VSS}
C {lab_pin.sym} 4000 50 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {CDEC 50 x 50 um cap_cmim = 3.76 pF: AC ground of M2's gate. M2's Cgd (0.13 pF)
couples the drain swing (8 V per V of EMF) into VCAS: 1.95 pF left 0.5 V/V
on VCAS (-1 dB gain, S11 -22 dB); 3.76 pF halves it (-0.4 dB).
Larger costs wake-up: the generator charges it (0.85 V x 3.8 pF = 3.2 pC)} 4070 -45 0 0 0.2 0.2 {}
T {Drain tank (Ld outside) and output coupling} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RSH w=2e-6 l=5.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 330 0 310 {lab=VDD}
C {lab_pin.sym} 0 310 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 0 390 0 410 {lab=DRN}
C {lab_pin.sym} 0 410 0 0 {name=l29 sig_type=std_logic lab=DRN}
T {RSH rppd 2 x 5.9 um = 800 ohm, DRN to VDD: with Ld's loss (1.39 kohm) and M2,
Rp = 416 ohm = 3 x w0 Ld: loaded Q 3 (2.5-3.5);
carries only the DC that Ld's resistance drops} 70 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=CT model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
N 800 330 800 310 {lab=DRN}
C {lab_pin.sym} 800 310 0 0 {name=l30 sig_type=std_logic lab=DRN}
N 800 390 800 410 {lab=VSS}
C {lab_pin.sym} 800 410 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {CT 13 x 13 um cap_cmim = 0.26 pF, DRN to VSS: tank total 0.47 pF
(M2 drain, Rsh, Cout + load, CT), so Ld is 9.0 nH and Rp at Q 3 gives
18 dB; a cmim rather than M2's junctions sets much of the tank,
so the supply moves the gain 0.2 dB (stub bias, tt 27 C)} 870 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 360 0 0 {name=COUT model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 1600 330 1600 310 {lab=DRN}
C {lab_pin.sym} 1600 310 0 0 {name=l32 sig_type=std_logic lab=DRN}
N 1600 390 1600 410 {lab=OUT}
C {lab_pin.sym} 1600 410 0 0 {name=l33 sig_type=std_logic lab=OUT}
T {COUT 12 x 12 um cap_cmim = 0.22 pF, DRN to OUT:
11.6 x the mixer load's 19 fF (>= 5 x): divider -0.7 dB} 1670 315 0 0 0.2 0.2 {}
T {Enable: ENB inverter and gate pull-down (EN low: M1 gate at VSS; the generator takes VCAS to VSS)} 0 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 650 20 630 {lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l34 sig_type=std_logic lab=VDD}
N -20 680 -40 680 {lab=EN}
C {lab_pin.sym} -40 680 0 0 {name=l35 sig_type=std_logic lab=EN}
N 20 710 20 730 {lab=ENB}
C {lab_pin.sym} 20 730 0 1 {name=l36 sig_type=std_logic lab=ENB}
N 20 680 40 680 {lab=VDD}
C {lab_pin.sym} 40 680 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {MENP/MENN: small inverter EN -> ENB (1/0.13 and 0.5/0.13 um):
leaks about 1 nA at ff 85 C 1.32 V} 70 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 770 20 750 {lab=ENB}
C {lab_pin.sym} 20 750 0 1 {name=l38 sig_type=std_logic lab=ENB}
N -20 800 -40 800 {lab=EN}
C {lab_pin.sym} -40 800 0 0 {name=l39 sig_type=std_logic lab=EN}
N 20 830 20 850 {lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 20 800 40 800 {lab=VSS}
C {lab_pin.sym} 40 800 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 690 820 670 {lab=G}
C {lab_pin.sym} 820 670 0 1 {name=l42 sig_type=std_logic lab=G}
N 780 720 760 720 {lab=ENB}
C {lab_pin.sym} 760 720 0 0 {name=l43 sig_type=std_logic lab=ENB}
N 820 750 820 770 {lab=VSS}
C {lab_pin.sym} 820 770 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 820 720 840 720 {lab=VSS}
C {lab_pin.sym} 840 720 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {MPD 2/0.13 um pull-down: holds the M1 gate at VSS while EN is low;
off in operation (its leakage x Rb < 0.1 mV)} 870 675 0 0 0.2 0.2 {}
T {Pre-charge clamp (F5): while PCHG is high, 4 unit currents (VBP) run into a diode replica of the generator's VBIAS diode NM5 on the gate; both switches at the rails} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1050 20 1030 {lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l46 sig_type=std_logic lab=VDD}
N -20 1080 -40 1080 {lab=PCHG}
C {lab_pin.sym} -40 1080 0 0 {name=l47 sig_type=std_logic lab=PCHG}
N 20 1110 20 1130 {lab=PCHGB}
C {lab_pin.sym} 20 1130 0 1 {name=l48 sig_type=std_logic lab=PCHGB}
N 20 1080 40 1080 {lab=VDD}
C {lab_pin.sym} 40 1080 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {MPCP/MPCN: small inverter PCHG -> PCHGB
for the PMOS switch (1/0.13 and 0.5/0.13 um)} 70 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MPCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1170 20 1150 {lab=PCHGB}
C {lab_pin.sym} 20 1150 0 1 {name=l50 sig_type=std_logic lab=PCHGB}
N -20 1200 -40 1200 {lab=PCHG}
C {lab_pin.sym} -40 1200 0 0 {name=l51 sig_type=std_logic lab=PCHG}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 20 1200 40 1200 {lab=VSS}
C {lab_pin.sym} 40 1200 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=MPS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1090 820 1070 {lab=VDD}
C {lab_pin.sym} 820 1070 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 780 1120 760 1120 {lab=PCHGB}
C {lab_pin.sym} 760 1120 0 0 {name=l55 sig_type=std_logic lab=PCHGB}
N 820 1150 820 1170 {lab=NPS}
C {lab_pin.sym} 820 1170 0 1 {name=l56 sig_type=std_logic lab=NPS}
N 820 1120 840 1120 {lab=VDD}
C {lab_pin.sym} 840 1120 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {MPS 16/0.13 um, 4 fingers: PMOS switch at VDD, fully on at 1.08 V;
drops about 12 mV at 100 uA} 870 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=MPM l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1090 1620 1070 {lab=NPS}
C {lab_pin.sym} 1620 1070 0 1 {name=l58 sig_type=std_logic lab=NPS}
N 1580 1120 1560 1120 {lab=VBP}
C {lab_pin.sym} 1560 1120 0 0 {name=l59 sig_type=std_logic lab=VBP}
N 1620 1150 1620 1170 {lab=G}
C {lab_pin.sym} 1620 1170 0 1 {name=l60 sig_type=std_logic lab=G}
N 1620 1120 1640 1120 {lab=VDD}
C {lab_pin.sym} 1640 1120 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {MPM 4 x (20/1 um), 8 fingers of 10 um: a copy of the generator's PM5 (four unit
PMOS at gate VBP), about 100 uA: slews the 8.4 pF gate node in about 40 ns} 1670 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=MNR l=0.6u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1090 2420 1070 {lab=G}
C {lab_pin.sym} 2420 1070 0 1 {name=l62 sig_type=std_logic lab=G}
N 2380 1120 2360 1120 {lab=G}
C {lab_pin.sym} 2360 1120 0 0 {name=l63 sig_type=std_logic lab=G}
N 2420 1150 2420 1170 {lab=NRS}
C {lab_pin.sym} 2420 1170 0 1 {name=l64 sig_type=std_logic lab=NRS}
N 2420 1120 2440 1120 {lab=VSS}
C {lab_pin.sym} 2440 1120 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {MNR 8.6/0.6 um, 2 fingers: diode replica of the generator's output diode NM5
(which sets VBIAS) at NM5's current density, fed by MPM as NM5 is fed by PM5:
clamps the gate at VBIAS through 1/gm, far below Rb} 2470 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1120 0 0 {name=MNS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 1090 3220 1070 {lab=NRS}
C {lab_pin.sym} 3220 1070 0 1 {name=l66 sig_type=std_logic lab=NRS}
N 3180 1120 3160 1120 {lab=PCHG}
C {lab_pin.sym} 3160 1120 0 0 {name=l67 sig_type=std_logic lab=PCHG}
N 3220 1150 3220 1170 {lab=VSS}
C {lab_pin.sym} 3220 1170 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 3220 1120 3240 1120 {lab=VSS}
C {lab_pin.sym} 3240 1120 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {MNS 20/0.13 um, 4 fingers: NMOS switch at VSS under the replica,
fully on at 1.08 V; drops about 3 mV at 100 uA} 3270 1075 0 0 0.2 0.2 {}
