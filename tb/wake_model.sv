`timescale 1ns / 1ps

module wake_model #(
    parameter realtime FAST_TIME = 38.0,    // vbp and vb23 near their fast-phase values at slow_cold
    parameter realtime HOLD_TIME = 30.0,    // gates on their replicas after the boost is out
    parameter realtime SETTLE_TIME = 6.0,   // decay of the bypass release steps on g2, g3 and gb
    parameter realtime STEP = 0.1
) (
    input  logic on,
    input  logic fast,
    input  logic bypass,
    input  logic ready,
    output logic settled,
    output int   errors
);

    logic    boosted = 1'b0;
    logic    biased = 1'b0;
    realtime fast_rise = 0.0;
    realtime fast_fall = 0.0;
    realtime release_time = 0.0;

    initial begin
        settled = 1'b0;
        errors = 0;
    end

    // BIAS
    // Settled needs fast held for FAST_TIME with on high, then bypass held for
    // HOLD_TIME after fast falls, then SETTLE_TIME with on high and both low.
    // Dropping on, or raising fast or bypass again, loses it.
    always @(posedge fast) fast_rise = $realtime;

    always @(negedge on or posedge fast or posedge bypass) begin
        boosted = 1'b0;
        biased = 1'b0;
    end

    // The order of falling edges at one instant is not defined, so each is
    // judged only after every edge of that instant.
    always @(negedge fast) begin
        #0;
        if (on === 1'b1 && bypass === 1'b1 && $realtime - fast_rise >= FAST_TIME) begin
            boosted = 1'b1;
            fast_fall = $realtime;
        end
    end

    always @(negedge bypass) begin
        #0;
        if (on === 1'b1 && fast === 1'b0 && boosted && $realtime - fast_fall >= HOLD_TIME) begin
            biased = 1'b1;
            release_time = $realtime;
        end
    end

    always #(STEP) settled = on === 1'b1 && fast === 1'b0 && bypass === 1'b0 && biased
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

    always @(posedge fast or posedge bypass) begin
        #0;
        if (on !== 1'b1) begin
            errors++;
            $display("%0.3f ns: wake model: fast or bypass is high while on is low", $realtime);
        end
    end

    always @(posedge fast or negedge bypass) begin
        #0;
        if (fast === 1'b1 && bypass !== 1'b1) begin
            errors++;
            $display("%0.3f ns: wake model: the boost is on with the feed bypass open", $realtime);
        end
    end

endmodule
