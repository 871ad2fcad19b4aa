// grenlo_seq_tb: self-checking Icarus bench of the wake sequencer grenlo_seq (command bench seq,
// run by grenlo/seq.py). It prints `failures = N` and `unknown_outputs = N` and finishes.
//
// Reference model, from the architecture's words and doc/grenlo_seq.md, not from the RTL: the
// sequencer is released while rst_n and rx_on are both high; counting the clock's rising edges
// after the release as k = 1, 2, ..., en is high from k = 3 (two edges for the synchronised
// release, one for en_q), pchg from k = 3 for PCHG_CYCLES clocks, rdy from RDY_CYCLES clocks
// after en. Out of release every output is low, clock or no clock. A release that falls on a
// clock edge may count that edge or not (the synchroniser's one-clock uncertainty): either
// count is accepted.
//
// Checks:
//   - a sampler every 0.5 ns compares en, pchg, rdy with the model wherever no stimulus or clock
//     edge lies in the last 1 ns (the outputs' allowance); a run of wrong samples counts once;
//   - en, pchg and rdy low 1 ns after every fall of rx_on or rst_n (design review F6);
//   - measured on the outputs alone: pchg rises with en and lasts exactly PCHG_CYCLES clock
//     edges unless rx_on or rst_n cuts it; rdy rises RDY_CYCLES edges after en;
//   - each case's count of en rises, full pchg pulses and rdy rises;
//   - unknown_outputs: samples of an output at X or Z from 1 ns after the first reset on.
// Every stimulus time lies on a 50 ps grid and the sampler 13 ps off it, so no sample races
// an event. A limit of simulated time and a limit of output events in one time step end a
// run that hangs (fatal, no figure).
`timescale 1ns / 1ps

module grenlo_seq_tb;
    localparam realtime T        = 62.5;   // 16 MHz
    localparam realtime HALF     = T / 2;
    localparam realtime SETTLE   = 1.0;    // outputs follow their cause within 1 ns (F6)
    localparam int      PCHG_CYCLES = 8;   // architecture: pchg for 8 clocks from en's edge
    localparam int      RDY_CYCLES  = 32;  // architecture: rdy 32 clocks after en's edge
    localparam int      EN_EDGE     = 3;   // en on the third edge after the release
    localparam realtime SIM_LIMIT   = 1_000_000.0;  // ns simulated; a whole run takes 167 us (python3 -m grenlo.seq)
    localparam int      STEP_EVENTS = 1000;       // output events in one time step

    logic clk = 1'b0, rst_n = 1'b1, rx_on = 1'bx;
    logic clk_run = 1'b0;   // the radio's clock runs
    wire  en, pchg, rdy;

    grenlo_seq #(.PCHG_CYCLES(PCHG_CYCLES), .RDY_CYCLES(RDY_CYCLES)) dut (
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
    int      k = 0;          // rising edges after the release
    bit      either = 0;     // an edge fell on the release: k or k + 1

    always @(posedge clk) begin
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
        return {edges >= EN_EDGE, edges >= EN_EDGE && edges < EN_EDGE + PCHG_CYCLES,
                edges >= EN_EDGE + RDY_CYCLES};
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
            if (since_en == PCHG_CYCLES) full_pchg++;
            else fail($sformatf("pchg lasted %0d clock edges, not %0d", since_en, PCHG_CYCLES));
        end
    always @(posedge rdy) begin
        rdy_rises++;
        if (en !== 1'b1 || since_en != RDY_CYCLES)
            fail($sformatf("rdy rose %0d clock edges after en (en = %b), not %0d", since_en, en, RDY_CYCLES));
    end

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
    task automatic at_phase(input realtime offset);   // offset after the next rising edge
        @(posedge clk);
        #(offset);
    endtask
    task automatic expect_out(input logic [2:0] want, input string what);
        if ({en, pchg, rdy} !== want)
            fail($sformatf("%s: en pchg rdy = %b, expected %b", what, {en, pchg, rdy}, want));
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
        clocks(EN_EDGE + 3);
        at_phase(30.0); rx_on = 1'b0;
        clocks(5);
        wake(50.0, 40, 5.0);
        end_case(2, 1, 1);

        // ---- EN dropped for one clock during PCHG (F5): rx_on low for one period ----
        begin_case("en dropped for one clock");
        at_phase(15.0); rx_on = 1'b1;
        clocks(EN_EDGE + 2);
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
        clocks(EN_EDGE + 3);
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
            clocks(EN_EDGE + RDY_CYCLES - 1);
            #(HALF);
            expect_out(3'b100, "one clock before rdy after the restart");
            clocks(5);
            expect_out(3'b101, "after the restart");
            at_phase(20.0); rx_on = 1'b0;
            clocks(2);
            end_case(2, 2, 2);
        end

        // ---- rst_n pulsed during PCHG: a full sequence after its release ----
        begin_case("reset during pchg");
        at_phase(5.0); rx_on = 1'b1;
        clocks(EN_EDGE + 4);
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

        case_name = "end";
        clocks(4);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
