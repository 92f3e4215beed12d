`timescale 1ns / 1ps

module lna_seq_reset_tb;

    localparam realtime PERIOD = 8.012;

    logic clk, rst_n, en;
    logic on, fast, bypass, ready;
    int   unknown = 0;
    int   samples = 0;

    lna_seq dut (
        .clk(clk), .rst_n(rst_n), .en(en), .on(on), .fast(fast), .bypass(bypass), .ready(ready)
    );

    task automatic sample(input string what);
        samples++;
        if (^on === 1'bx) unknown++;
        if (^fast === 1'bx) unknown++;
        if (^bypass === 1'bx) unknown++;
        if (^ready === 1'bx) unknown++;
        if (^{on, fast, bypass, ready} === 1'bx)
            $display("%0.3f ns: %s: on fast bypass ready = %b %b %b %b", $realtime, what, on, fast,
                     bypass, ready);
    endtask

    initial begin
        clk = 1'bx;
        rst_n = 1'bx;
        en = 1'bx;

        // RESET WITH CLOCK AND EN UNKNOWN
        #1 rst_n = 1'b0;
        #1 sample("clock unknown");

        // CLOCK RUNNING, EN STILL UNKNOWN
        clk = 1'b0;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) sample("clock running");
            #(PERIOD / 4) clk = 1'b0;
        end

        // RELEASED WITH EN LOW
        en = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (6) begin
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) sample("released");
            #(PERIOD / 2) clk = 1'b0;
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
