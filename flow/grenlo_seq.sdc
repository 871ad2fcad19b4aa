# grenlo_seq: timing constraints for the stock OpenROAD flow (flow/run.sh).
# The radio's 16 MHz clock; rx_on comes from a flop of the radio on that clock and rst_n is
# its reset; en, pchg and rdy go to the macro's EN and PCHG pins (through the kit buffers)
# and to the radio. A 5 % derate on every delay covers the spread that the slow and fast
# Liberty corners do not (on-chip variation, untrimmed).
current_design grenlo_seq

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# a fifth of the period for the radio's flop and its route: the inputs' latest arrival after the
# rising edge, and the outputs' budget before it
set io_delay [expr {$clk_period * 0.2}]
# rx_on and rst_n leave the radio's flops on the rising edge (design review W12): at the latest a
# fifth of the period after it; at the earliest 0.1 ns after it, the clock-to-Q of the kit's fastest
# flop, sg13g2_dfrbpq_1, at the fast corner into 1 fF and the fastest input slew (0.106 ns rising,
# sg13g2_stdcell_fast_1p32V_m40C.lib), with no route and no skew between the radio's clock and this
# block's. They reach only the registers' asynchronous clears (and the output AND gates): every
# register runs on the falling edge, so the release of the clears comes at least 18.75 ns before
# the next falling edge (recovery) and 31.35 ns after the last (removal): no repair is needed and no
# path on the clears is declared false.
set_input_delay -max $io_delay -clock clk [get_ports {rst_n rx_on}]
set_input_delay -min 0.1       -clock clk [get_ports {rst_n rx_on}]
set_output_delay $io_delay -clock clk [get_ports {en pchg rdy}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n rx_on}]
# each output drives one sg13g2_buf_1 and its route: 10 fF (sizing estimate)
set_load 0.01 [get_ports {en pchg rdy}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
