* Grenlo wake-up with and without the pre-charge (design review P3)
* The same wake as benches/wake.sp twice in one deck: first with PCHG high for 500 ns from
* the EN edge (kp = 1, written to wake.raw), then with PCHG held low (kp = 0,
* wake_nopchg.raw). The post prints wake_us without the pre-charge, wake_pchg_us with it,
* and ratio = wake_pchg_us / wake_us, which the project row bounds by 0.7 at every corner,
* so that the pre-charge shows what it buys. EN and PCHG come through the kit's buffer cell
* (benches/drive.spice); the operating point with EN held high (kf = 1) closes the deck.
.include benches/fixture.spice
.include benches/drive.spice
.param kf=0 kp=1
VDD vdd 0 {vdd}
VENP enp 0 PWL(0 0 0.5u 0 0.501u {vdd})
EENF en_in enp vdd 0 {kf}
VPCHG pchg_in 0 PWL(0 0 0.5u 0 0.501u {vdd*kp} 1.001u {vdd*kp} 1.002u 0)
.control
set num_threads=1
save v(en) v(pchg) i(v.xdut.xc.vlna) v(xdut.xc.xlna.g) v(xdut.vbias)
tran 1n 8u 0 5n
let ilna = i(v.xdut.xc.vlna)
let vgate = v(xdut.xc.xlna.g)
let vbias = v(xdut.vbias)
write wake.raw ilna v(en) v(pchg) vgate vbias
alterparam kp=0
reset
tran 1n 8u 0 5n
let ilna = i(v.xdut.xc.vlna)
write wake_nopchg.raw ilna v(en) v(pchg)
alterparam kf=1
reset
op
let ilna = i(v.xdut.xc.vlna)
write wake_op.raw ilna
.endc
.end
