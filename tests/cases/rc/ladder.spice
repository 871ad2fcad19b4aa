* ladder.spice: a gate feed and a return of known resistance
.subckt grenlo_lna VDD VSS EN PCHG VBIAS VCAS VBP RFG SRC DRN OUT
X0 RFG__top g__plate cap_cmim l=10u w=10u
X1 d1__a g__t1 SRC__a VSS sg13_lv_nmos w=5u l=0.2u
X2 SRC__b g__t2 d1__b VSS sg13_lv_nmos w=5u l=0.2u
X3 VCAS__top VSS__bottom cap_cmim l=10u w=10u
X4 DRN__a VCAS__g d1__c VSS sg13_lv_nmos w=5u l=0.13u
Rw0 g__plate g__a 1
Rw1 g__a g__t1 2
Rw2 g__a g__t2 3
Rw3 g__t1 g__t2 5
Rw4 VCAS__top VCAS__g 0.5
Rw5 VSS__bottom VSS__m 1
Rw6 VSS__m VSS 2
Rw7 VSS__m VSS 2
Rw8 d1__a d1__b 0.1
X5 DRN__ct VSS__ct cap_cmim l=10u w=10u
X6 g__cg VSS__cg cap_cmim l=5u w=5u
X7 gc__top VSS__cgc cap_cmim l=10u w=10u
X8 g__cex SRC__cex cap_cmim l=10u w=10u
Rw9 VSS__ct VSS 0.25
Rw10 VSS__cg VSS 0.75
Rw11 g__cg g__a 1
Rw12 VSS__cgc VSS__bottom 3
Rw13 SRC__cex SRC 0.4
Rw14 g__cex g__plate 2
Rw15 SRC SRC__a 1
Rw16 SRC SRC__b 1
Rw17 RFG RFG__top 0.3
C0 g__plate VSS 1.5f
.ends grenlo_lna
