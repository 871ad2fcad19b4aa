* A load whose tail current a 0 V probe also reads: four tail fingers, two drawn source-first,
* the pair's common source through VPROBE (test input of tests/test_tailcurrent.py)
.subckt grenlo_mixload IN VCM VDD VSS
XA VDD IN tp VSS sg13_lv_nmos w=16u l=0.13u ng=8
XB VDD inb tp VSS sg13_lv_nmos w=16u l=0.13u ng=8
VPROBE tp tail 0
RA VCM IN 20k
RB VCM inb 20k
X0 VSS nb tail VSS sg13_lv_nmos w=10u l=0.5u ng=2
X1 tail nb VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
X2 VSS nb tail VSS sg13_lv_nmos w=5u l=0.5u
X3 tail nb VSS VSS sg13_lv_nmos w=5u l=0.5u
XD nb nb VSS VSS sg13_lv_nmos w=5u l=0.5u
RR VDD nb 10k
.ends
