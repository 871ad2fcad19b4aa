* garbled.spice: a line that is neither device, resistor nor capacitor
.subckt grenlo_lna VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT
X0 RFG g__plate cap_cmim l=10u w=10u
Rw0 g__plate g__a 1
Lw1 g__a g__t1 1n
.ends grenlo_lna
