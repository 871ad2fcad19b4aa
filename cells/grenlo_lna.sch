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
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RB w=1e-6 l=38.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 520 -30 520 -50 {lab=VBIAS}
C {lab_pin.sym} 520 -50 0 0 {name=l14 sig_type=std_logic lab=VBIAS}
N 520 30 520 50 {lab=G}
C {lab_pin.sym} 520 50 0 0 {name=l15 sig_type=std_logic lab=G}
T {RB rppd 1 x 38.5 um = 10.0 kohm: feeds VBIAS to the gate;
its noise costs 0.04 dB of NF at tt (checked in .noise)} 590 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1 l=0.2u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=D1}
C {lab_pin.sym} 1060 -50 0 1 {name=l16 sig_type=std_logic lab=D1}
N 1020 0 1000 0 {lab=G}
C {lab_pin.sym} 1000 0 0 0 {name=l17 sig_type=std_logic lab=G}
N 1060 30 1060 50 {lab=SRC}
C {lab_pin.sym} 1060 50 0 1 {name=l18 sig_type=std_logic lab=SRC}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {M1 common source, 300/0.2 um, 60 fingers of 5 um (lead):
gm 38 mS at 3 mA, VGS 0.469 V, VDS 0.4 V; L 0.2 um for lower DIBL (F3);
Cgg 0.49 pF (Cgs 0.25 + Cgd 0.13 + Cgb 0.03) at 2.45 GHz} 1110 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CEX model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 1560 -30 1560 -50 {lab=G}
C {lab_pin.sym} 1560 -50 0 0 {name=l20 sig_type=std_logic lab=G}
N 1560 30 1560 50 {lab=SRC}
C {lab_pin.sym} 1560 50 0 0 {name=l21 sig_type=std_logic lab=SRC}
T {CEX 14 x 14 um cap_cmim = 0.30 pF gate to source:
Cgs,tot = Cgg(M1) 0.49 + 0.30 = 0.79 pF >= 0.75 pF (F4),
so Lg is 4.7 nH (R 7.2 ohm) and Qin is about 1} 1630 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2100 -30 2100 -50 {lab=DRN}
C {lab_pin.sym} 2100 -50 0 1 {name=l22 sig_type=std_logic lab=DRN}
N 2060 0 2040 0 {lab=VCAS}
C {lab_pin.sym} 2040 0 0 0 {name=l23 sig_type=std_logic lab=VCAS}
N 2100 30 2100 50 {lab=D1}
C {lab_pin.sym} 2100 50 0 1 {name=l24 sig_type=std_logic lab=D1}
N 2100 0 2120 0 {lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {M2 cascode, 300/0.13 um, 60 fingers of 5 um (M1's finger, a twin in layout):
at VCAS 0.85 V leaves M1 VDS 0.33 V (body effect: VGS2 0.52 V);
minimum L keeps its drain C low (tank) and its pole at M1's drain high;
400 um would buy 17 mV of VDS for 13 % more power-down leakage} 2150 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CDEC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
N 2600 -30 2600 -50 {lab=VCAS}
C {lab_pin.sym} 2600 -50 0 0 {name=l26 sig_type=std_logic lab=VCAS}
N 2600 30 2600 50 {lab=VSS}
C {lab_pin.sym} 2600 50 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {CDEC 36 x 36 um cap_cmim = 1.95 pF: AC ground of M2's gate
(about 6 x its Cgs); small enough for the generator to charge at wake-up} 2670 -45 0 0 0.2 0.2 {}
T {Drain tank (Ld outside) and output coupling} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RSH w=2e-6 l=5.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 330 0 310 {lab=VDD}
C {lab_pin.sym} 0 310 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 0 390 0 410 {lab=DRN}
C {lab_pin.sym} 0 410 0 0 {name=l29 sig_type=std_logic lab=DRN}
T {RSH rppd 2 x 5.4 um = 735 ohm, DRN to VDD: with Ld's loss (Q 10) and M2,
Rp = 420 ohm = 3 x w0 Ld: loaded Q 3 (2.5-3.5);
carries only the DC that Ld's resistance drops} 70 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 360 0 0 {name=CT model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
N 520 330 520 310 {lab=DRN}
C {lab_pin.sym} 520 310 0 0 {name=l30 sig_type=std_logic lab=DRN}
N 520 390 520 410 {lab=VSS}
C {lab_pin.sym} 520 410 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {CT 13 x 13 um cap_cmim = 0.26 pF, DRN to VSS: tank total 0.46 pF
(M2 drain, Rsh, Cout + load, CT), so Ld is 9.1 nH and Rp at Q 3 gives
18 dB; a cmim rather than junctions sets most of the tank (supply 0.2 dB)} 590 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 360 0 0 {name=COUT model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 1040 330 1040 310 {lab=DRN}
C {lab_pin.sym} 1040 310 0 0 {name=l32 sig_type=std_logic lab=DRN}
N 1040 390 1040 410 {lab=OUT}
C {lab_pin.sym} 1040 410 0 0 {name=l33 sig_type=std_logic lab=OUT}
T {COUT 12 x 12 um cap_cmim = 0.22 pF, DRN to OUT:
11.6 x the mixer load's 19 fF (>= 5 x): divider -0.7 dB} 1110 315 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 690 540 670 {lab=G}
C {lab_pin.sym} 540 670 0 1 {name=l42 sig_type=std_logic lab=G}
N 500 720 480 720 {lab=ENB}
C {lab_pin.sym} 480 720 0 0 {name=l43 sig_type=std_logic lab=ENB}
N 540 750 540 770 {lab=VSS}
C {lab_pin.sym} 540 770 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 540 720 560 720 {lab=VSS}
C {lab_pin.sym} 560 720 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {MPD 2/0.13 um pull-down: holds the M1 gate at VSS while EN is low;
off in operation (its leakage x Rb < 0.1 mV)} 590 675 0 0 0.2 0.2 {}
T {Pre-charge clamp (F5): while PCHG is high, 4 x the unit current (VBP) runs into a diode replica of NM1 on the gate; both switches at the rails} 0 1010 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MPS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1090 540 1070 {lab=VDD}
C {lab_pin.sym} 540 1070 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 500 1120 480 1120 {lab=PCHGB}
C {lab_pin.sym} 480 1120 0 0 {name=l55 sig_type=std_logic lab=PCHGB}
N 540 1150 540 1170 {lab=NPS}
C {lab_pin.sym} 540 1170 0 1 {name=l56 sig_type=std_logic lab=NPS}
N 540 1120 560 1120 {lab=VDD}
C {lab_pin.sym} 560 1120 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {MPS 16/0.13 um, 4 fingers: PMOS switch at VDD, fully on at 1.08 V;
drops about 10 mV at 80 uA (3 % of the mirror current)} 590 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1120 0 0 {name=MPM l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 1090 1060 1070 {lab=NPS}
C {lab_pin.sym} 1060 1070 0 1 {name=l58 sig_type=std_logic lab=NPS}
N 1020 1120 1000 1120 {lab=VBP}
C {lab_pin.sym} 1000 1120 0 0 {name=l59 sig_type=std_logic lab=VBP}
N 1060 1150 1060 1170 {lab=G}
C {lab_pin.sym} 1060 1170 0 1 {name=l60 sig_type=std_logic lab=G}
N 1060 1120 1080 1120 {lab=VDD}
C {lab_pin.sym} 1080 1120 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {MPM 4 x (10/1 um), 4 fingers: x4 copy of the generator's unit PMOS (gate VBP),
80 uA: slews the 8.4 pF gate node in about 50 ns.
PLACEHOLDER unit (10/1 um, 20 uA) until the generator is final} 1110 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=MNR l=1u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 1090 1580 1070 {lab=G}
C {lab_pin.sym} 1580 1070 0 1 {name=l62 sig_type=std_logic lab=G}
N 1540 1120 1520 1120 {lab=G}
C {lab_pin.sym} 1520 1120 0 0 {name=l63 sig_type=std_logic lab=G}
N 1580 1150 1580 1170 {lab=NRS}
C {lab_pin.sym} 1580 1170 0 1 {name=l64 sig_type=std_logic lab=NRS}
N 1580 1120 1600 1120 {lab=VSS}
C {lab_pin.sym} 1600 1120 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {MNR 4 x (20/1 um), 4 fingers: diode replica of NM1 at NM1's current density
(4 x 20 uA), clamps the gate near VBIAS at 1/gm = 1 kohm.
PLACEHOLDER for NM1 (sg13_lv_nmos 20/1 um): the lead aligns it with the
generator's final NM1 and unit current} 1630 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1120 0 0 {name=MNS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2100 1090 2100 1070 {lab=NRS}
C {lab_pin.sym} 2100 1070 0 1 {name=l66 sig_type=std_logic lab=NRS}
N 2060 1120 2040 1120 {lab=PCHG}
C {lab_pin.sym} 2040 1120 0 0 {name=l67 sig_type=std_logic lab=PCHG}
N 2100 1150 2100 1170 {lab=VSS}
C {lab_pin.sym} 2100 1170 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 2100 1120 2120 1120 {lab=VSS}
C {lab_pin.sym} 2120 1120 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {MNS 20/0.13 um, 4 fingers: NMOS switch at VSS under the replica,
fully on at 1.08 V; 2.5 mV drop at 80 uA} 2150 1075 0 0 0.2 0.2 {}
