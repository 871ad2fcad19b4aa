// grenlo_seq_cosim: grenlo_seq with its ports packed for co-simulation in ngspice (d_cosim with
// Icarus, benches/wake_seq.sp). d_cosim maps one input and one output vector, most significant bit
// first, onto the bracketed node lists of its instance:
//
//   in_v  = {clk, rst_n, rx_on}   the instance's input list  [clk rst_n rx_on]
//   out_v = {en, pchg, rdy}       the instance's output list [en pchg rdy]
//
// One vector each way, since a list of single-bit ports may be reordered on the way to the
// simulator. The timescale sets the co-simulation's tick (the simulation precision, 1 ps): the
// sequencer has no delays of its own, so it only bounds how finely SPICE time is followed.

`timescale 1ns / 1ps

module grenlo_seq_cosim (
    input  logic [2:0] in_v,   // {clk, rst_n, rx_on}
    output logic [2:0] out_v   // {en, pchg, rdy}
);
    grenlo_seq u_seq (
        .clk   (in_v[2]),
        .rst_n (in_v[1]),
        .rx_on (in_v[0]),
        .en    (out_v[2]),
        .pchg  (out_v[1]),
        .rdy   (out_v[0])
    );
endmodule
