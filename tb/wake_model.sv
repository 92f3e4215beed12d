`timescale 1ns / 1ps

module wake_model #(
    parameter realtime FAST_TIME = 52.0,    // bias at its fast-phase value at slow_cold
    parameter realtime SETTLE_TIME = 12.0,  // decay of the release steps on g2, g3 and gb
    parameter realtime STEP = 0.1
) (
    input  logic on,
    input  logic fast,
    input  logic ready,
    output logic settled,
    output int   errors
);

    logic    biased = 1'b0;
    realtime fast_rise = 0.0;
    realtime release_time = 0.0;

    initial begin
        settled = 1'b0;
        errors = 0;
    end

    // BIAS
    // Settled needs fast held for FAST_TIME with on high, then SETTLE_TIME
    // with on high and fast low. Dropping on, or raising fast again, loses it.
    always @(posedge fast) fast_rise = $realtime;

    always @(negedge on or posedge fast) biased = 1'b0;

    // The order of the two falling edges at one instant is not defined, so
    // the bias is kept only if on is still high after both.
    always @(negedge fast) begin
        #0;
        if (on === 1'b1 && $realtime - fast_rise >= FAST_TIME) begin
            biased = 1'b1;
            release_time = $realtime;
        end
    end

    always #(STEP) settled = on === 1'b1 && fast === 1'b0 && biased
                             && $realtime - release_time >= SETTLE_TIME;

    // CHECKS
    always @(posedge ready) begin
        #0;
        if (!settled) begin
            errors++;
            $display("%0.3f ns: wake model: ready rose while the bias is unsettled", $realtime);
        end
    end

    always @(negedge settled)
        if (ready === 1'b1) begin
            errors++;
            $display("%0.3f ns: wake model: the bias was lost while ready is high", $realtime);
        end

    always @(posedge fast) begin
        #0;
        if (on !== 1'b1) begin
            errors++;
            $display("%0.3f ns: wake model: fast is high while on is low", $realtime);
        end
    end

endmodule
