* Grenlo wake-up with EN dropped for one clock during PCHG (design review F5)
* rx_on falls for one 62.5 ns clock 250 ns into the pre-charge: EN and PCHG, both gated
* by rx_on, fall with it (en = en_q & rx_on, pchg = pchg_q & rx_on), and rx_on low clears
* the sequencer (doc/grenlo_seq.md, rule 1). Its rise at 0.8125 us is a new wake: EN and
* PCHG rise on one 1 ns edge, PCHG for 8 clocks (500 ns). wake_us counts from that last
* EN edge; the clamp's error is read at the last release of PCHG.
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
VENP enp 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 0.8125u 0 0.8135u {vdd})
EENF en_in enp vdd 0 {kf}
VPCHG pchg_in 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 0.8125u 0 0.8135u {vdd} 1.3135u {vdd} 1.3145u 0)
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
