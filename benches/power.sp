* Grenlo active power: EN high and PCHG low as DC sources (design review F9),
* the macro's own supply only (F7), mean of v(vdd) * -i(vdd) over the last 2 us of 8 us.
.include benches/fixture.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VPCHG pchg 0 0
.control
set num_threads=1
save v(vdd) i(vdd) i(v.xdut.xc.vlna)
tran 5n 8u 0 20n
let ilna = i(v.xdut.xc.vlna)
write power.raw i(vdd) v(vdd) ilna
.endc
.end
