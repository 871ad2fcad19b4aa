* Grenlo start-up from a supply ramp: VDD 0 -> vdd in tramp (10 us unless --at tramp=...) with EN tied to VDD
* The supply is a fixed source at vdd in series with a ramp from -vdd to 0 (kr = 1),
* so the transient starts from 0 V. The run lasts 10 us beyond the ramp's end. After it,
* kr = 0 gives the operating point at the full supply, which the post script compares
* with the final I(LNA) (second review of the plan, case 2).
* PCHG is held low: the ramp shows the generator's own start-up (design review F1, R11).
* The locked row startup judges startup_us from the ramp's start (at most 12 us for the
* 10 us ramp); the post also prints startup_after_ramp_us, from the supply's arrival.
* Recorded cases (design review R11): --at tramp=100n,1m at ss_cold and ff_hot.
.include benches/fixture.spice
.param kr=1 tramp=10u
.csparam tstop={tramp + 10u}
.csparam tmax={(tramp + 10u) / 2000}
VDDC vddc 0 {vdd}
VRAMP vddc vdd PWL(0 {vdd*kr} {tramp} 0)
VPCHG pchg 0 0
* EN tied to the ramping supply
VEN en vdd 0
.control
set num_threads=1
save v(vdd) i(v.xdut.xc.vlna)
tran 2n $&tstop 0 $&tmax
let ilna = i(v.xdut.xc.vlna)
write ramp.raw ilna v(vdd)
alterparam kr=0
reset
op
let ilna = i(v.xdut.xc.vlna)
write ramp_op.raw ilna
.endc
.end
