* Grenlo start-up from a supply ramp: VDD 0 -> vdd in 10 us with EN tied to VDD
* The supply is a fixed source at vdd in series with a ramp from -vdd to 0 (kr = 1),
* so the transient starts from 0 V. After it, kr = 0 gives the operating point at the
* full supply, which the post script compares with the final I(LNA) (second review of the plan, case 2).
* PCHG is held low: the ramp shows the generator's own start-up (design review F1).
.include benches/fixture.spice
.param kr=1
VDDC vddc 0 {vdd}
VRAMP vddc vdd PWL(0 {vdd*kr} 10u 0)
VPCHG pchg 0 0
* EN tied to the ramping supply
VEN en vdd 0
.control
set num_threads=1
save v(vdd) i(v.xdut.xc.vlna)
tran 2n 20u 0 10n
let ilna = i(v.xdut.xc.vlna)
write ramp.raw ilna v(vdd)
alterparam kr=0
reset
op
let ilna = i(v.xdut.xc.vlna)
write ramp_op.raw ilna
.endc
.end
