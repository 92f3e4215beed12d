// Power-down sequencer that wakes the LNA in a fixed number of clock cycles.
module lna_seq #(
    parameter int N_FAST = 5,
    parameter int N_HOLD = 4,
    parameter int N_SETTLE = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic on,
    output logic fast,
    output logic bypass,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(N_FAST + N_HOLD + N_SETTLE);
    localparam logic [COUNT_WIDTH-1:0] FAST_END = N_FAST - 1;
    localparam logic [COUNT_WIDTH-1:0] HOLD_END = N_FAST + N_HOLD - 1;
    localparam logic [COUNT_WIDTH-1:0] SETTLE_END = N_FAST + N_HOLD + N_SETTLE - 1;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       en_q;
    logic       gate_enable;
    logic       gate_latch;
    logic       gated_clk;
    logic [COUNT_WIDTH-1:0] count;

    // RESET SYNCHRONISER
    // The synchroniser and the enable flop run on the free clock, so no state
    // can stop the clock that would take the sequencer out of it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ENABLE FLOP
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) en_q <= 1'b0;
        else en_q <= en;

    // CLOCK GATE
    // In OFF the gate opens on raw en, a cycle ahead of en_q, and in every
    // other state until the state has reached ON with en_q still high.
    assign gate_enable = on ? !(en_q & ready) : (en | en_q);

    always_latch
        if (!clk) gate_latch <= gate_enable;

    assign gated_clk = clk & gate_latch;

    // STATE
    // OFF, START, HOLD, SETTLE and ON are {on, fast, bypass, ready} = 0000,
    // 1110, 1010, 1000 and 1001, so every output is a flop. The state follows
    // en_q one edge after the enable flop samples en, in both directions, and
    // ready rises 1 + N_FAST + N_HOLD + N_SETTLE edges after the edge that
    // samples en high.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            {on, fast, bypass, ready} <= 4'b0000;
            count <= '0;
        end else begin
            on <= en_q;
            fast <= en_q & (!on | (fast & count != FAST_END));
            bypass <= en_q & (!on | (bypass & count != HOLD_END));
            ready <= en_q & (ready | count == SETTLE_END);
            count <= (en_q & on & !ready) ? count + 1'b1 : '0;
        end

endmodule
