* The cells of a mixload_cin run: four tail fingers, two drawn source-first, pair fingers on
* TAIL, a dummy, the mirror diode and a resistor (test input of tests/test_tailcurrent.py)
.subckt grenlo_mixload IN VCM VDD VSS
X0 VSS nb tail VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X1 tail nb VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 VDD IN tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail inb VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.5u pre_layout=0
X5 nb nb VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X6 VSS nb tail VSS sg13_lv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X7 tail nb VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X8 IN VCM VSS rppd l=38.31u w=0.5u
X9 VSS tail tail VSS sg13_lv_nmos w=5u l=0.5u pre_layout=0
Cw0 IN VDD 3.4073e-16
.ends
