* Grenlo wake-up driven by the wake sequencer itself: rtl/grenlo_seq.sv co-simulated (d_cosim, Icarus)
* The sequencer (through rtl/grenlo_seq_cosim.sv, compiled to build/rtl/grenlo_seq_cosim.vvp by
* make) runs on a gated 16 MHz clock. Its en and pchg leave through dac bridges (1 ns edges, 0 to
* VDD) and the kit's buffer cells of benches/drive.spice into the macro's EN and PCHG pins.
* The macro, its mixer load and the supplies are those of the PWL wake bench (benches/fixture.spice).
*
* Timeline (the clock rises at n * 62.5 ns, and reaches the sequencer 1 ns later through its gate;
* rx_on changes 5 ns after an edge, as from one of the radio's flops; the gate shuts with rx_on, in
* the clock's high phase, and holds the clock high, so that a stopped clock gives the sequencer no
* edge at all, not even the falling edge on which its registers run; it opens in the clock's low
* phase, and that falling edge is the first of the restarted clock):
*   0         the transient's initial operating point, with EN held high by HOLD and PCHG low:
*             the post compares the awake I(LNA) with it (second review of the plan, case 2: a
*             generator that never starts must not read as a fast wake; ngspice can run one
*             analysis only with d_cosim, as libvvp cannot start a second time)
*   0.1 us    HOLD releases EN: the macro powers down; rst_n rises at 0.2 us
*   3.005 us  rx_on rises: the wake (EN on the third clock edge, PCHG for 8 clocks)
*   11.005 us rx_on falls and the clock stops in the same instant: EN must fall with no clock
*             edge (design review F6), RDY with it, and I(LNA) falls to power-down
*   13.005 us rx_on rises again while the clock is still stopped (the radio's rx_on flop runs on its
*             free clock, the gate feeds the sequencer alone); the clock restarts at 13.1 us: the
*             second wake must start from the idle state, EN on the third clock edge after the
*             restart with PCHG (second review of the plan, case 1)
*   13.505 us rx_on falls and the clock stops inside PCHG: PCHG and EN must fall with no clock
*             edge, and the macro powers down to the end at 16 us
* The macro has its own supply; the mixer load and the buffers have theirs at the same voltage (F7).
* I(LNA) is the 0 V probe in series with Ls inside the top (F7): i(v.xdut.xc.vlna). The M1 gate
* (xdut.xc.xlna.g) and VBIAS (xdut.vbias) are saved for the release of PCHG (F5, R1).
.include benches/fixture.spice
.include benches/drive.spice
VDD vdd 0 {vdd}

* The radio: its 16 MHz clock, a digital source (high for the first half period, so that it rises
* at n * 62.5 ns), and the clock gate's stop, high while the clock is stopped
ACLKF 0 d_clkf clock_16m
.model clock_16m d_osc cntl_array=[-1 1] freq_array=[16meg 16meg] init_phase=180
VSTOP clk_stop 0 PWL(0 0 11.005u 0 11.006u {vdd} 13.1u {vdd} 13.101u 0 13.505u 0 13.506u {vdd})
VRSTN rst_n 0 PWL(0 0 0.2u 0 0.201u {vdd})
VRXON rx_on 0 PWL(0 0 3.005u 0 3.006u {vdd} 11.005u {vdd} 11.006u 0
+ 13.005u 0 13.006u {vdd} 13.505u {vdd} 13.506u 0)
* EN held high for the initial operating point only (1 while HOLD is 1; 0 from 0.101 us on)
VHOLD hold 0 PWL(0 1 0.1u 1 0.101u 0)

* Analog to digital at half the supply (the bridges' default 1 ns delay)
AIN [clk_stop rst_n rx_on] [d_stop d_rst_n d_rx_on] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
* The clock gate: the sequencer's clock is held high, and sees no edge, while d_stop is high (it
* shuts while the clock is high)
AGATE [d_clkf d_stop] d_clk clock_gate
.model clock_gate d_or

* The sequencer: one input vector {clk, rst_n, rx_on}, one output vector {en, pchg, rdy}
ASEQ [d_clk d_rst_n d_rx_on] [d_en d_pchg d_rdy] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/grenlo_seq_cosim.vvp"]

* Digital to analog: 0 to VDD in 1 ns
AOUT [d_en d_pchg d_rdy] [en_dac pchg_dac rdy] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
* The drive nodes of the buffers (benches/drive.spice): the sequencer's outputs, but EN at VDD
* while HOLD is 1 (the sequencer is in reset then, its outputs 0)
BEN en_in 0 V = v(en_dac) * (1 - v(hold)) + v(vdd) * v(hold)
BPCHG pchg_in 0 V = v(pchg_dac) * (1 - v(hold))

.control
set num_threads=1
save v(en) v(pchg) v(rx_on) v(rdy) i(v.xdut.xc.vlna) v(xdut.xc.xlna.g) v(xdut.vbias)
* A 4 ns step ceiling: with 5 ns, a rejected step at ss_cold fell back behind the time Icarus had
* already reached, and the co-simulation stopped on a time reversal. 2 ns gave the same figures
* within 0.7 ns of wake at every corner, in a third more time.
tran 1n 16u 0 4n
* the sequencer's inputs and outputs as it saw them: the post finds no clock edge in them from
* rx_on's fall until EN and PCHG fall at the pins, and to the end of the run
eprvcd d_clk d_rx_on d_rst_n d_en d_pchg d_rdy > wake_seq.vcd
let ilna = i(v.xdut.xc.vlna)
let vgate = v(xdut.xc.xlna.g)
let vbias = v(xdut.vbias)
write wake_seq.raw ilna v(en) v(pchg) v(rx_on) v(rdy) vgate vbias
.endc
.end
