* Grenlo wake-up: EN and PCHG driven as grenlo_seq drives them, I(LNA) to 2 % of final
* EN and PCHG rise together on one 1 ns edge at 0.5 us; PCHG stays high for
* PCHG_CYCLES = 8 clocks of 16 MHz (500 ns), then falls in 1 ns (architecture, grenlo_seq).
* Until the sequencer is co-simulated these are PWL sources (design review F9), each
* through the kit's buffer cell (benches/drive.spice).
* The macro has its own supply; the mixer load has another at the same voltage (F7).
* I(LNA) is the 0 V probe in series with Ls inside the top (F7): i(v.xdut.xc.vlna).
* The M1 gate (xdut.xc.xlna.g) and VBIAS (xdut.vbias) are saved for the clamp's error at
* the release of PCHG (design review F5: at most 20 mV).
* After the transient the deck solves the operating point with EN held high (kf = 1):
* the post script compares the final I(LNA) with it (second review of the plan, case 2:
* a generator that never starts must not read as a fast wake).
.include benches/fixture.spice
.include benches/drive.spice
.param kf=0
VDD vdd 0 {vdd}
VENP enp 0 PWL(0 0 0.5u 0 0.501u {vdd})
EENF en_in enp vdd 0 {kf}
VPCHG pchg_in 0 PWL(0 0 0.5u 0 0.501u {vdd} 1.001u {vdd} 1.002u 0)
.control
set num_threads=1
save v(en) v(pchg) i(v.xdut.xc.vlna) v(xdut.xc.xlna.g) v(xdut.vbias)
tran 1n 8u 0 5n
let ilna = i(v.xdut.xc.vlna)
let vgate = v(xdut.xc.xlna.g)
let vbias = v(xdut.vbias)
write wake.raw ilna v(en) v(pchg) vgate vbias
alterparam kf=1
reset
op
let ilna = i(v.xdut.xc.vlna)
write wake_op.raw ilna
.endc
.end
