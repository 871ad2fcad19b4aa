* schematic: a mirror unit, a three-finger pair device, a long twin and two identical diodes
.subckt cellx VDD VSS A B G
XPA P1 G VDD VDD sg13_lv_pmos w=20u l=1u ng=2 m=1
XNB B G A VSS sg13_lv_nmos w=30u l=1u ng=3 m=1
XNC B G A VSS sg13_lv_nmos w=30u l=2u ng=3 m=1
XND A A VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XNE A A VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends
