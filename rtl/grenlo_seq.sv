// grenlo_seq: the wake sequencer of the Grenlo LNA macro, on the radio's 16 MHz clock.
//
// A rising rx_on (from a flop of the radio, glitch-free) wakes the macro: en rises, pchg is
// high for PCHG_CYCLES clocks from the same edge (PCHG_START = 0), and rdy rises RDY_CYCLES
// clocks after it. Timing and its reasons: doc/grenlo_seq.md.
//
//   en   = en_q   & rx_on     power-down never waits for a clock (design review F6)
//   pchg = pchg_q & rx_on
//
// rx_on low, like rst_n low, clears every register at once (the synchroniser, en_q, pchg_q,
// rdy and the counter), and the release of that clear is synchronised to clk by two flops,
// so a clock stopped while rx_on is low leaves nothing behind: the next wake starts from the
// idle state on the first clocks after the restart (second review of the plan, case 1).
//
// Every register runs on the clock's falling edge (design review W11, W12). rx_on comes from
// a flop of the radio on the rising edge, so it changes only just after a rising edge, half a
// clock away from every edge of this block:
//   - en_q, pchg_q and rdy rise half a clock before rx_on can fall, so the shortest high pulse
//     of en, pchg or rdy is half a clock (31.25 ns). Launched on the rising edge, en_q rose on
//     the same edge as a radio flop that dropped rx_on, and the pins saw a 50 ps runt;
//   - the release of the clear (rx_on or rst_n rising) reaches the registers half a clock
//     before their edge, so recovery and removal hold whatever the radio flop's delay.
// From rx_on's rise, en rises on the third falling edge (two for the release, one for en_q).

module grenlo_seq #(
    parameter int PCHG_CYCLES = 8,   // 500 ns: the generator's slowest start is 0.30 us (ss_cold)
    parameter int RDY_CYCLES  = 32   // 2 us: the specification's wake-up limit; the benches
                                     // seq and wake_seq check both defaults, not overrides
) (
    input  logic clk,     // 16 MHz, may stop while rx_on is low
    input  logic rst_n,   // asynchronous, active low
    input  logic rx_on,   // receive window, from a flop of the radio
    output logic en,      // to the macro's EN pin
    output logic pchg,    // to the macro's PCHG pin
    output logic rdy      // the LNA has reached its operating point
);
    localparam int CW = $clog2(RDY_CYCLES + 1);

    logic       clr_n;    // every register's asynchronous clear
    logic [1:0] sync;     // release of the clear, synchronised to clk
    logic       run;      // released: the wake sequence counts
    logic       en_q;
    logic       pchg_q;
    logic [CW-1:0] count; // clocks since en_q rose, held at RDY_CYCLES

    assign clr_n = rst_n & rx_on;
    assign run   = sync[1];

    // the falling edge: half a clock from every change of rx_on (the header)
    always_ff @(negedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync   <= '0;
            en_q   <= 1'b0;
            pchg_q <= 1'b0;
            rdy    <= 1'b0;
            count  <= '0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (run) begin
                en_q   <= 1'b1;
                pchg_q <= count < CW'(PCHG_CYCLES);
                rdy    <= count == CW'(RDY_CYCLES);
                if (count != CW'(RDY_CYCLES))
                    count <= count + 1'b1;
            end
        end
    end

    assign en   = en_q & rx_on;
    assign pchg = pchg_q & rx_on;
endmodule
