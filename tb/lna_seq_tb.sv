`timescale 1ns / 1ps

module lna_seq_tb;

    localparam int N_FAST = 5;
    localparam int N_HOLD = 4;
    localparam int N_SETTLE = 1;
    localparam int BYPASS_END = N_FAST + N_HOLD;
    localparam int LATENCY = 1 + N_FAST + N_HOLD + N_SETTLE;
    localparam realtime PERIOD = 8.012;  // 124.8 MHz, rounded to the picosecond
    localparam realtime TOLERANCE = 0.001;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic on, fast, bypass, ready;
    logic settled;
    int   model_errors;

    int    failures = 0;
    int    checks = 0;
    string scenario = "power-up";

    lna_seq #(.N_FAST(N_FAST), .N_HOLD(N_HOLD), .N_SETTLE(N_SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .on(on), .fast(fast), .bypass(bypass), .ready(ready)
    );

    wake_model wake (
        .on(on), .fast(fast), .bypass(bypass), .ready(ready), .settled(settled),
        .errors(model_errors)
    );

    always #(PERIOD / 2) clk = !clk;

    // REFERENCE
    // When the enable flop samples en high at edge E, on, fast and bypass
    // rise at E + 1, fast falls at E + 1 + N_FAST, bypass at
    // E + 1 + N_FAST + N_HOLD and ready rises at E + LATENCY. A low en
    // sampled at E clears every output at E + 1. So the outputs follow from
    // how many edges in a row the state has seen en_q high.
    logic ref_sync = 1'b0;
    logic ref_reset_n = 1'b0;
    logic ref_en_q = 1'b0;
    int   high_edges = 0;
    logic expected_on, expected_fast, expected_bypass, expected_ready;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ref_sync = 1'b0;
            ref_reset_n = 1'b0;
            ref_en_q = 1'b0;
            high_edges = 0;
        end else begin
            high_edges = (ref_reset_n && ref_en_q) ? high_edges + 1 : 0;
            ref_en_q = ref_reset_n ? en : 1'b0;
            ref_reset_n = ref_sync;
            ref_sync = 1'b1;
        end

    assign expected_on = high_edges >= 1;
    assign expected_fast = high_edges >= 1 && high_edges <= N_FAST;
    assign expected_bypass = high_edges >= 1 && high_edges <= BYPASS_END;
    assign expected_ready = high_edges >= LATENCY;

    // CHECKS
    task automatic expect_outputs(input logic want_on, want_fast, want_bypass, want_ready,
                                  input string what);
        checks++;
        if ({on, fast, bypass, ready} !== {want_on, want_fast, want_bypass, want_ready}) begin
            failures++;
            $display("%0.3f ns: %s, %s: on fast bypass ready = %b %b %b %b, expected %b %b %b %b",
                     $realtime, scenario, what, on, fast, bypass, ready, want_on, want_fast,
                     want_bypass, want_ready);
        end
    endtask

    task automatic expect_time(input string what, input realtime seen, input realtime wanted);
        checks++;
        if (seen < wanted - TOLERANCE || seen > wanted + TOLERANCE) begin
            failures++;
            $display("%0.3f ns: %s: %s at %0.3f ns, expected %0.3f ns", $realtime, scenario, what,
                     seen, wanted);
        end
    endtask

    task automatic expect_count(input string what, input int seen, input int wanted);
        checks++;
        if (seen != wanted) begin
            failures++;
            $display("%0.3f ns: %s: %s %0d times, expected %0d", $realtime, scenario, what, seen,
                     wanted);
        end
    endtask

    // Every cycle is compared with the reference in the middle of its low phase.
    logic compare = 1'b0;

    always @(negedge clk)
        if (compare) expect_outputs(expected_on, expected_fast, expected_bypass, expected_ready, "cycle");

    // EDGE TIMES
    realtime last_edge = -1.0;
    realtime on_rise, on_fall, fast_rise, fast_fall, bypass_rise, bypass_fall, ready_rise, ready_fall;
    int      ready_rises = 0;

    always @(posedge clk) last_edge = $realtime;

    always @(posedge on) on_rise = $realtime;
    always @(negedge on) on_fall = $realtime;
    always @(posedge fast) fast_rise = $realtime;
    always @(negedge fast) fast_fall = $realtime;
    always @(posedge bypass) bypass_rise = $realtime;
    always @(negedge bypass) bypass_fall = $realtime;
    always @(negedge ready) ready_fall = $realtime;

    always @(posedge ready) begin
        ready_rise = $realtime;
        ready_rises++;
    end

    // An output may only move at a clock edge or under reset, and once.
    task automatic check_output_change(input string name, inout realtime previous);
        if (rst_n !== 1'b0) begin
            checks++;
            if ($realtime != last_edge || $realtime == previous) begin
                failures++;
                $display("%0.3f ns: %s: %s moved away from a clock edge or twice", $realtime,
                         scenario, name);
            end
        end
        previous = $realtime;
    endtask

    realtime on_change = -1.0, fast_change = -1.0, bypass_change = -1.0, ready_change = -1.0;

    always @(on) check_output_change("on", on_change);
    always @(fast) check_output_change("fast", fast_change);
    always @(bypass) check_output_change("bypass", bypass_change);
    always @(ready) check_output_change("ready", ready_change);

    // STIMULUS
    // en is launched just after an edge, as from the controller's flop, so the
    // next edge is the one that samples it.
    task automatic launch_en(input logic value, output realtime sampled);
        @(posedge clk) en <= value;
        @(posedge clk) sampled = $realtime;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Reset is asserted and released between edges, as from an asynchronous source.
    task automatic assert_reset;
        @(posedge clk) #(PERIOD * 0.37) rst_n = 1'b0;
        #0.1 expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, "at reset");
    endtask

    task automatic release_reset(output realtime first_edge);
        @(posedge clk) #(PERIOD * 0.61) rst_n = 1'b1;
        @(posedge clk) first_edge = $realtime;
    endtask

    // en high for some cycles, then low, with the edges that follow from the table
    task automatic pulse_en(input int cycles);
        realtime sampled_high, sampled_low;
        int rises;
        scenario = $sformatf("en high for %0d cycles", cycles);
        rises = ready_rises;
        launch_en(1'b1, sampled_high);
        repeat (cycles - 1) @(posedge clk);
        en <= 1'b0;
        @(posedge clk) sampled_low = $realtime;
        idle(LATENCY + 3);
        expect_time("on rose", on_rise, sampled_high + PERIOD);
        expect_time("fast rose", fast_rise, sampled_high + PERIOD);
        expect_time("bypass rose", bypass_rise, sampled_high + PERIOD);
        expect_time("on fell", on_fall, sampled_low + PERIOD);
        if (cycles > N_FAST) expect_time("fast fell", fast_fall, sampled_high + (1 + N_FAST) * PERIOD);
        else expect_time("fast fell", fast_fall, sampled_low + PERIOD);
        if (cycles > BYPASS_END)
            expect_time("bypass fell", bypass_fall, sampled_high + (1 + BYPASS_END) * PERIOD);
        else expect_time("bypass fell", bypass_fall, sampled_low + PERIOD);
        if (cycles >= LATENCY) begin
            expect_count("ready rose", ready_rises - rises, 1);
            expect_time("ready rose", ready_rise, sampled_high + LATENCY * PERIOD);
            expect_time("ready fell", ready_fall, sampled_low + PERIOD);
        end else begin
            expect_count("ready rose", ready_rises - rises, 0);
        end
    endtask

    // reset asserted in the cycle after the state's edges-th edge with en_q high
    task automatic reset_during(input int edges, input logic en_in_reset);
        realtime first_edge;
        int rises;
        scenario = $sformatf("reset after %0d edges of en%s", edges, en_in_reset === 1'bx ? ", en unknown in reset" : "");
        en <= 1'b1;
        wait (high_edges == edges - 1);
        assert_reset;
        en <= en_in_reset;
        idle(3);
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, "in reset");
        en <= 1'b1;
        rises = ready_rises;
        release_reset(first_edge);
        idle(LATENCY + 4);
        expect_count("ready rose", ready_rises - rises, 1);
        expect_time("on rose", on_rise, first_edge + 3 * PERIOD);
        expect_time("ready rose", ready_rise, first_edge + (2 + LATENCY) * PERIOD);
        @(posedge clk) en <= 1'b0;
        idle(4);
    endtask

    initial begin
        realtime first_edge, sampled_high, sampled_low;
        int rises;

        rst_n = 1'bx;
        en = 1'bx;

        // RESET WITH EN UNKNOWN
        scenario = "reset with en unknown";
        #(PERIOD * 0.2) rst_n = 1'b0;
        #0.1 expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, "at reset");
        compare = 1'b1;
        idle(4);
        @(posedge clk) en <= 1'b0;
        release_reset(first_edge);
        idle(4);

        // EN HELD
        scenario = "en held";
        rises = ready_rises;
        launch_en(1'b1, sampled_high);
        idle(3 * LATENCY);
        expect_count("ready rose", ready_rises - rises, 1);
        expect_time("on rose", on_rise, sampled_high + PERIOD);
        expect_time("fast fell", fast_fall, sampled_high + (1 + N_FAST) * PERIOD);
        expect_time("bypass fell", bypass_fall, sampled_high + (1 + BYPASS_END) * PERIOD);
        expect_time("ready rose", ready_rise, sampled_high + LATENCY * PERIOD);
        expect_outputs(1'b1, 1'b0, 1'b0, 1'b1, "held");
        launch_en(1'b0, sampled_low);
        idle(2);
        expect_time("on fell", on_fall, sampled_low + PERIOD);
        expect_time("ready fell", ready_fall, sampled_low + PERIOD);
        idle(4);

        // EN PULSES, DROPPED IN START, HOLD, SETTLE AND ON
        for (int cycles = 1; cycles <= LATENCY + 2; cycles++) pulse_en(cycles);

        // ONE-CYCLE PULSES BACK TO BACK
        scenario = "one-cycle pulses back to back";
        rises = ready_rises;
        repeat (6) begin
            @(posedge clk) en <= 1'b1;
            @(posedge clk) en <= 1'b0;
        end
        idle(LATENCY + 2);
        expect_count("ready rose", ready_rises - rises, 0);

        // ONE-CYCLE DIP IN ON
        scenario = "one-cycle dip of en in ON";
        launch_en(1'b1, sampled_high);
        idle(LATENCY + 2);
        rises = ready_rises;
        @(posedge clk) en <= 1'b0;
        @(posedge clk) en <= 1'b1;
        sampled_low = $realtime;
        @(posedge clk) sampled_high = $realtime;
        idle(LATENCY + 2);
        expect_time("on fell", on_fall, sampled_low + PERIOD);
        expect_time("on rose again", on_rise, sampled_high + PERIOD);
        expect_count("ready rose", ready_rises - rises, 1);
        expect_time("ready rose again", ready_rise, sampled_high + LATENCY * PERIOD);
        @(posedge clk) en <= 1'b0;
        idle(4);

        // SHORT POWER-DOWN
        scenario = "short power-down";
        launch_en(1'b1, sampled_high);
        idle(LATENCY + 2);
        launch_en(1'b0, sampled_low);
        idle(1);
        launch_en(1'b1, sampled_high);
        idle(LATENCY + 2);
        expect_time("ready rose again", ready_rise, sampled_high + LATENCY * PERIOD);
        @(posedge clk) en <= 1'b0;
        idle(4);

        // RESET MID-SEQUENCE
        reset_during(2, 1'b1);
        reset_during(N_FAST + 1, 1'b1);
        reset_during(BYPASS_END + 1, 1'b1);
        reset_during(LATENCY + 3, 1'b1);
        reset_during(N_FAST, 1'bx);
        reset_during(BYPASS_END, 1'bx);
        reset_during(LATENCY - 1, 1'bx);

        // RESET IN ON, EN LOW AFTER IT
        scenario = "reset in ON, en low at release";
        launch_en(1'b1, sampled_high);
        idle(LATENCY + 2);
        assert_reset;
        en <= 1'b0;
        idle(2);
        release_reset(first_edge);
        idle(LATENCY + 2);
        expect_outputs(1'b0, 1'b0, 1'b0, 1'b0, "after release");

        // RESULT
        failures += model_errors;
        if (checks < 100) begin
            failures++;
            $display("too few checks ran: %0d", checks);
        end
        $display("checks = %0d", checks);
        $display("wake_model_errors = %0d", model_errors);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $display("timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
