* drawn: fingers renumbered, nets in lower case, ends swapped, a dummy, a continued line,
* and only one finger of XNC's two
.subckt cellx VDD VSS A B G
X0 VDD g p1 VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 p1 g VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X2 a g b VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 b g a VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X4 b g a VSS
+ sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1u pre_layout=0
X6 b g a VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=15u l=2u pre_layout=0
X7 a a VSS VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0
C0 a VSS 1.2f
.ends
