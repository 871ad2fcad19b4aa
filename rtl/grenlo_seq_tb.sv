// grenlo_seq_tb: self-checking Icarus bench of the wake sequencer grenlo_seq (command bench seq,
// run by grenlo/seq.py). It prints `failures = N` and `unknown_outputs = N` and finishes.
//
// The design is instanced with no parameter overrides (design review W10): the bench judges the
// RTL's own defaults, the ones the flow hardens and wake_seq co-simulates, against its own
// expected values EXPECT_PCHG_CYCLES = 8 and EXPECT_RDY_CYCLES = 32 (the architecture's).
//
// Reference model, from the architecture's words and doc/grenlo_seq.md, not from the RTL: the
// sequencer is released while rst_n and rx_on are both high; counting the clock's falling edges
// (the sequencer's launch edge, design review W11) after the release as k = 1, 2, ..., en is
// high from k = 3 (two edges for the synchronised release, one for en_q), pchg from k = 3 for
// 8 clocks, rdy from 32 clocks after en. Out of release every output is low, clock or no clock.
// A release that falls on a falling clock edge may count that edge or not (the synchroniser's
// one-clock uncertainty): either count is accepted.
//
// Checks:
//   - a sampler every 0.5 ns compares en, pchg, rdy with the model wherever no stimulus or clock
//     edge lies in the last 1 ns (the outputs' allowance); a run of wrong samples counts once;
//   - en, pchg and rdy low 1 ns after every fall of rx_on or rst_n (design review F6);
//   - measured on the outputs alone: pchg rises with en and lasts exactly 8 clock edges unless
//     rx_on or rst_n cuts it; rdy rises 32 edges after en;
//   - each case's count of en rises, full pchg pulses and rdy rises;
//   - minimum pulse width (design review W11): every high pulse of en, pchg and rdy lasts at
//     least half a clock, 31.25 ns. The outputs change only on the falling edge, and rx_on from
//     the radio's flop only just after a rising edge, so nothing shorter can reach the pins but
//     a race between the two; such a runt (50 ps with a rising-edge launch) reaches the macro's
//     EN and PCHG through the buffers as a partial pulse, a generator or a clamp neither on nor
//     off. In every other case rx_on or rst_n falls clocks after the output it cuts rose, or
//     before it could rise, so the check holds over the whole run. The windows from the radio's
//     flop put rx_on high for exactly 2, 3, 4, 10, 11, 34 and 35 rising edges, changing it 0.05
//     to 30 ns after the edge (the radio flop's delay; the SDC allows 0.1 to 12.5 ns): each cuts
//     en, pchg or rdy half a clock after its rise, or just before it could rise;
//   - unknown_outputs: samples of an output at X or Z from 1 ns after the first reset on.
// Every stimulus time lies on a 50 ps grid and the sampler 13 ps off it, so no sample races
// an event. A limit of simulated time and a limit of output events in one time step end a
// run that hangs (fatal, no figure).
`timescale 1ns / 1ps

module grenlo_seq_tb;
    localparam realtime T        = 62.5;   // 16 MHz
    localparam realtime HALF     = T / 2;
    localparam realtime SETTLE   = 1.0;    // outputs follow their cause within 1 ns (F6)
    localparam realtime MIN_PULSE = HALF;  // shortest high pulse of en, pchg, rdy (W11)
    // the bench's expectations (the architecture's), never passed to the design (W10)
    localparam int      EXPECT_PCHG_CYCLES = 8;   // pchg for 8 clocks from en's edge
    localparam int      EXPECT_RDY_CYCLES  = 32;  // rdy 32 clocks after en's edge
    localparam int      EXPECT_EN_EDGE     = 3;   // en on the third falling edge after the release
    localparam realtime SIM_LIMIT   = 1_000_000.0;  // ns simulated; a whole run takes 215 us (python3 -m grenlo.seq)
    localparam int      STEP_EVENTS = 1000;       // output events in one time step

    logic clk = 1'b0, rst_n = 1'b1, rx_on = 1'bx;
    logic clk_run = 1'b0;   // the radio's clock runs
    wire  en, pchg, rdy;

    grenlo_seq dut (  // no overrides: the RTL's defaults are what is judged (W10)
        .clk(clk), .rst_n(rst_n), .rx_on(rx_on), .en(en), .pchg(pchg), .rdy(rdy));

    // The clock: a toggle every half period while clk_run; stopped, it holds its level.
    always begin
        if (!clk_run) @(posedge clk_run);
        #(HALF);
        if (clk_run) clk = ~clk;
    end

    int failures = 0, unknown_outputs = 0;
    string case_name = "power-up";

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL %0.3f ns [%s] %s", $realtime, case_name, what);
    endtask

    // ---- reference model ----
    bit      released = 0;
    realtime release_t = -1.0, last_edge_t = -1.0;
    int      k = 0;          // falling edges after the release
    bit      either = 0;     // an edge fell on the release: k or k + 1

    always @(negedge clk) begin
        last_edge_t = $realtime;
        if (released) begin
            if ($realtime == release_t) either = 1;
            else k++;
        end
    end

    always @(rst_n or rx_on) begin
        if (rst_n === 1'b1 && rx_on === 1'b1) begin
            if (!released) begin
                released  = 1;
                release_t = $realtime;
                k         = 0;
                either    = (last_edge_t == $realtime);
            end
        end else
            released = 0;
    end

    function automatic logic [2:0] model(input int edges, input bit on);  // {en, pchg, rdy}
        if (!on) return 3'b000;
        return {edges >= EXPECT_EN_EDGE, edges >= EXPECT_EN_EDGE && edges < EXPECT_EN_EDGE + EXPECT_PCHG_CYCLES,
                edges >= EXPECT_EN_EDGE + EXPECT_RDY_CYCLES};
    endfunction

    // ---- sampler ----
    realtime last_event = 0.0, reset_t = -1.0;
    bit      wrong = 0;
    always @(clk or rst_n or rx_on) last_event = $realtime;
    always @(negedge rst_n) if (reset_t < 0) reset_t = $realtime;

    initial begin
        #(0.013);
        forever begin
            logic [2:0] got, want;
            got  = {en, pchg, rdy};
            want = model(k, released);
            if (reset_t >= 0 && $realtime >= reset_t + SETTLE)
                for (int i = 0; i < 3; i++) if (got[i] !== 1'b0 && got[i] !== 1'b1) unknown_outputs++;
            if (reset_t >= 0 && $realtime - last_event >= SETTLE && !$isunknown(got)) begin
                if (got === want || (either && got === model(k + 1, released)))
                    wrong = 0;
                else if (!wrong) begin
                    wrong = 1;
                    fail($sformatf("en pchg rdy = %b, model %b (%0d edges after the release)", got, want, k));
                end
            end
            #(0.5);
        end
    end

    // ---- power-down within 1 ns (F6) ----
    always @(negedge rx_on or negedge rst_n)
        if (reset_t >= 0) fork
            begin
                #(SETTLE - 0.013);
                if (en !== 1'b0 || pchg !== 1'b0 || rdy !== 1'b0)
                    fail($sformatf("en pchg rdy = %b, 1 ns after rx_on or rst_n fell", {en, pchg, rdy}));
            end
        join_none

    // ---- timing measured on the outputs ----
    int en_rises = 0, full_pchg = 0, rdy_rises = 0, since_en = 0;
    always @(posedge clk) if (en === 1'b1) since_en++;
    always @(posedge en) begin
        en_rises++;
        since_en = 0;
        #(SETTLE - 0.013);
        if (pchg !== 1'b1) fail("pchg did not rise with en");
    end
    always @(negedge pchg)
        if (rx_on === 1'b1 && rst_n === 1'b1) begin
            if (since_en == EXPECT_PCHG_CYCLES) full_pchg++;
            else fail($sformatf("pchg lasted %0d clock edges, not %0d", since_en, EXPECT_PCHG_CYCLES));
        end
    always @(posedge rdy) begin
        rdy_rises++;
        if (en !== 1'b1 || since_en != EXPECT_RDY_CYCLES)
            fail($sformatf("rdy rose %0d clock edges after en (en = %b), not %0d", since_en, en, EXPECT_RDY_CYCLES));
    end

    // ---- minimum pulse width of en, pchg and rdy (W11) ----
    // up: when the output last rose, -1 while it is low (X to 0 at the reset is no pulse)
    realtime en_up = -1.0, pchg_up = -1.0, rdy_up = -1.0;
    realtime shortest = 1.0e9;   // the run's shortest high pulse, printed at the end
    task automatic pulse(input string name, inout realtime up, input logic level);
        if (level === 1'b1) begin
            up = $realtime;
        end else if (up >= 0.0) begin
            if ($realtime - up < shortest) shortest = $realtime - up;
            if ($realtime - up < MIN_PULSE)
                fail($sformatf("%s high for %0.3f ns, less than half a clock", name, $realtime - up));
            up = -1.0;
        end
    endtask
    always @(en)   pulse("en", en_up, en);
    always @(pchg) pulse("pchg", pchg_up, pchg);
    always @(rdy)  pulse("rdy", rdy_up, rdy);

    // ---- hang guards ----
    realtime step_t = -1.0;
    int      step_events = 0;
    always @(en or pchg or rdy) begin
        if ($realtime != step_t) begin step_t = $realtime; step_events = 0; end
        if (++step_events > STEP_EVENTS) $fatal(1, "outputs toggle without end at %0.3f ns", $realtime);
    end
    initial begin
        #(SIM_LIMIT);
        $fatal(1, "simulated-time limit of %0.0f ns reached", SIM_LIMIT);
    end

    // ---- stimulus helpers ----
    int c_en, c_pchg, c_rdy;
    task automatic begin_case(input string name);
        case_name = name;
        c_en = en_rises; c_pchg = full_pchg; c_rdy = rdy_rises;
    endtask
    task automatic end_case(input int n_en, input int n_pchg, input int n_rdy);
        if (en_rises - c_en != n_en || full_pchg - c_pchg != n_pchg || rdy_rises - c_rdy != n_rdy)
            fail($sformatf("en rises %0d, full pchg pulses %0d, rdy rises %0d; expected %0d %0d %0d",
                           en_rises - c_en, full_pchg - c_pchg, rdy_rises - c_rdy, n_en, n_pchg, n_rdy));
    endtask
    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask
    task automatic falls(input int n);   // the sequencer's own edge
        repeat (n) @(negedge clk);
    endtask
    task automatic at_phase(input realtime offset);   // offset after the next rising edge
        @(posedge clk);
        #(offset);
    endtask
    task automatic expect_out(input logic [2:0] want, input string what);
        if ({en, pchg, rdy} !== want)
            fail($sformatf("%s: en pchg rdy = %b, expected %b", what, {en, pchg, rdy}, want));
    endtask
    // rx_on from the radio's flop, d after a rising edge, high for exactly n rising edges (W11)
    task automatic flop_window(input int n, input realtime d);
        at_phase(d); rx_on = 1'b1;
        clocks(n - 1);
        at_phase(d); rx_on = 1'b0;   // d after the n-th edge
        clocks(3);
    endtask
    // a full wake from rx_on's rise at a phase, held for `hold` clocks, dropped at another phase
    task automatic wake(input realtime rise_phase, input int hold, input realtime fall_phase);
        at_phase(rise_phase);
        rx_on = 1'b1;
        clocks(hold);
        at_phase(fall_phase);
        rx_on = 1'b0;
        clocks(2);
    endtask

    // the radio flop's delay after the rising edge, ns, and the windows' lengths in rising edges:
    // en rises on the third falling edge, pchg falls on the eleventh, rdy rises on the 35th (W11)
    realtime flop_delays[6] = '{0.05, 1.0, 5.0, 12.5, 20.0, 30.0};
    int      window_edges[7] = '{2, 3, 4, 10, 11, 34, 35};

    localparam int N_PHASES = 14;
    realtime phases[N_PHASES] = '{0.0, 0.05, 1.0, 7.8, 15.6, 23.45, 31.2, 31.25, 31.3, 39.05,
                                  46.9, 54.7, 62.0, 62.45};

    initial begin
        // ---- reset: outputs known from 1 ns after rst_n falls, rx_on unknown meanwhile ----
        begin_case("reset");
        clk_run = 1'b1;
        #(5.0) rst_n = 1'b0;
        #(5.0) rx_on = 1'b0;
        clocks(3);
        expect_out(3'b000, "in reset");
        at_phase(20.0); rst_n = 1'b1;
        clocks(4);
        end_case(0, 0, 0);

        // ---- normal wake ----
        begin_case("normal wake");
        wake(20.0, 40, 40.0);
        end_case(1, 1, 1);

        // ---- rx_on dropped during PCHG, for 5 clocks, then a full wake ----
        begin_case("rx_on dropped during pchg");
        at_phase(10.0); rx_on = 1'b1;
        clocks(EXPECT_EN_EDGE + 3);
        at_phase(30.0); rx_on = 1'b0;
        clocks(5);
        wake(50.0, 40, 5.0);
        end_case(2, 1, 1);

        // ---- EN dropped for one clock during PCHG (F5): rx_on low for one period ----
        begin_case("en dropped for one clock");
        at_phase(15.0); rx_on = 1'b1;
        clocks(EXPECT_EN_EDGE + 2);
        at_phase(25.5); rx_on = 1'b0;
        #(T) rx_on = 1'b1;
        clocks(40);
        expect_out(3'b101, "40 clocks after the one-clock drop");
        at_phase(45.0); rx_on = 1'b0;
        clocks(2);
        end_case(2, 1, 1);

        // ---- the clock stops on rx_on's fall (F6), at a high and at a low level ----
        foreach (phases[i]) if (i == 4 || i == 10) begin
            begin_case($sformatf("clock stops on rx_on's fall, phase %.2f ns", phases[i]));
            at_phase(8.0); rx_on = 1'b1;
            clocks(40);
            at_phase(phases[i]);
            rx_on = 1'b0;
            clk_run = 1'b0;
            #(2000.0);
            expect_out(3'b000, "2 us after the clock stopped");
            clk_run = 1'b1;
            clocks(10);
            end_case(1, 1, 1);
        end

        // ---- the clock stops inside PCHG; rx_on falls, then rises, before it restarts ----
        begin_case("clock stops inside pchg");
        at_phase(12.0); rx_on = 1'b1;
        clocks(EXPECT_EN_EDGE + 3);
        at_phase(7.0); clk_run = 1'b0;
        #(500.0);
        expect_out(3'b110, "clock stopped inside pchg");
        rx_on = 1'b0;
        #(500.0) rx_on = 1'b1;
        #(300.0);
        expect_out(3'b000, "rx_on high again, clock still stopped");
        clk_run = 1'b1;
        clocks(40);
        expect_out(3'b101, "40 clocks after the restart");
        at_phase(3.0); rx_on = 1'b0;
        clocks(2);
        end_case(2, 1, 1);

        // ---- stopped-clock sleep and wake (second review of the plan, case 1) ----
        foreach (phases[i]) if (i == 3 || i == 12) begin
            begin_case($sformatf("stopped-clock sleep and wake, phase %.2f ns", phases[i]));
            at_phase(30.0); rx_on = 1'b1;
            clocks(40);
            expect_out(3'b101, "receiving");
            at_phase(phases[i]);
            rx_on = 1'b0;
            clk_run = 1'b0;
            #(3000.0) rx_on = 1'b1;
            #(1000.0);
            expect_out(3'b000, "asleep, rx_on high, clock stopped");
            clk_run = 1'b1;
            falls(EXPECT_EN_EDGE + EXPECT_RDY_CYCLES - 1);
            #(HALF);
            expect_out(3'b100, "one clock before rdy after the restart");
            falls(5);
            #(HALF);
            expect_out(3'b101, "after the restart");
            at_phase(20.0); rx_on = 1'b0;
            clocks(2);
            end_case(2, 2, 2);
        end

        // ---- rst_n pulsed during PCHG: a full sequence after its release ----
        begin_case("reset during pchg");
        at_phase(5.0); rx_on = 1'b1;
        clocks(EXPECT_EN_EDGE + 4);
        at_phase(17.5); rst_n = 1'b0;
        clocks(2);
        at_phase(44.0); rst_n = 1'b1;
        clocks(40);
        at_phase(0.5); rx_on = 1'b0;
        clocks(2);
        end_case(2, 1, 1);

        // ---- rx_on toggled at every clock phase ----
        foreach (phases[i]) begin
            begin_case($sformatf("rx_on at phase %.2f ns", phases[i]));
            wake(phases[i], 38, phases[(i + 5) % N_PHASES]);
            end_case(1, 1, 1);
            // short highs: less than a clock, then one and two clocks (en never rises)
            begin_case($sformatf("short rx_on pulses at phase %.2f ns", phases[i]));
            at_phase(phases[i]); rx_on = 1'b1;
            #(10.0) rx_on = 1'b0;
            at_phase(phases[i]); rx_on = 1'b1;
            #(T) rx_on = 1'b0;
            at_phase(phases[i]); rx_on = 1'b1;
            #(T + T) rx_on = 1'b0;
            clocks(4);
            end_case(0, 0, 0);
            // a 10 ns low while receiving: the whole sequence again
            begin_case($sformatf("short rx_on low at phase %.2f ns", phases[i]));
            at_phase(phases[(i + 3) % N_PHASES]); rx_on = 1'b1;
            clocks(40);
            at_phase(phases[i]); rx_on = 1'b0;
            #(10.0) rx_on = 1'b1;
            clocks(40);
            at_phase(phases[(i + 7) % N_PHASES]); rx_on = 1'b0;
            clocks(2);
            end_case(2, 2, 2);
        end

        // ---- windows from the radio's flop (W11): each output is cut by rx_on's fall half a
        // clock after it rose at the shortest, or rx_on falls before it could rise ----
        foreach (flop_delays[j]) foreach (window_edges[m]) begin
            begin_case($sformatf("rx_on high for %0d edges from the radio's flop, %.2f ns after the edge",
                                 window_edges[m], flop_delays[j]));
            flop_window(window_edges[m], flop_delays[j]);
            end_case(window_edges[m] >= EXPECT_EN_EDGE, window_edges[m] >= EXPECT_EN_EDGE + EXPECT_PCHG_CYCLES,
                     window_edges[m] >= EXPECT_EN_EDGE + EXPECT_RDY_CYCLES);
        end

        case_name = "end";
        clocks(4);
        $display("shortest high pulse of en, pchg and rdy: %0.3f ns (at least %0.3f ns)", shortest, MIN_PULSE);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
