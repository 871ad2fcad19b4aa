v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDD dir=inout}
L 4 -140 -40 -120 -40 {}
T {VDD} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VSS dir=inout}
L 4 -140 0 -120 0 {}
T {VSS} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=EN dir=in}
L 4 -140 40 -120 40 {}
T {EN} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VBIAS dir=out}
L 4 120 -40 140 -40 {}
T {VBIAS} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VCAS dir=out}
L 4 120 0 140 0 {}
T {VCAS} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VBP dir=out}
L 4 120 40 140 40 {}
T {VBP} 115 34 0 1 0.2 0.2 {}
T {grenlo_bias} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
