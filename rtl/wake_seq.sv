// Wake-up sequencer of caiman_phase. While pd is high the clock is gated off
// and every flop is held in reset, so ready is low and the precharge is on.
// When pd falls, a two-flop synchroniser brings the release into the clock
// domain and a counter then ends the precharge after PRECHARGE_CYCLES more
// cycles and raises ready after READY_CYCLES. Ready also closes the clock
// gate, so the sequencer sits idle until the next power-down.

module wake_seq #(
    parameter int PRECHARGE_CYCLES = 4,
    parameter int READY_CYCLES = 22
) (
    input  logic clk,
    input  logic pd,
    output logic pre,
    output logic pre_b,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CYCLES + 1);

    logic             gated_clk;
    logic [1:0]       sync;
    logic             awake;
    logic [WIDTH-1:0] count;
    logic             released;

    // Parameter checks
    if (PRECHARGE_CYCLES < 1)
        $error("wake_seq: PRECHARGE_CYCLES must be at least 1");
    if (READY_CYCLES <= PRECHARGE_CYCLES)
        $error("wake_seq: READY_CYCLES must be larger than PRECHARGE_CYCLES");

    // Clock gate
    // pd reaches the enable with no synchroniser, so the gate latch can go
    // metastable when pd falls next to a clock edge. A runt pulse is harmless
    // because every flop except sync[0] has D equal to Q until awake rises.
    // Ready rises just after a rising edge, while the latch is closed, so the
    // gate shuts cleanly on the following low phase.
    wake_clock_gate clock_gate (
        .clk      (clk),
        .enable   (!pd && !ready),
        .gated_clk(gated_clk)
    );

    // Release synchroniser
    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};

    assign awake = sync[1];

    // Wake-up counter
    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            count <= '0;
        else if (awake && !ready)
            count <= count + 1'b1;

    // Output flops
    // pre drives the precharge switches of the state capacitors, so pre,
    // pre_b and ready are taken from flops and never from the count decode.
    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            released <= 1'b0;
        else if (awake && count == WIDTH'(PRECHARGE_CYCLES - 1))
            released <= 1'b1;

    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            ready <= 1'b0;
        else if (awake && count == WIDTH'(READY_CYCLES - 1))
            ready <= 1'b1;

    assign pre   = !released;
    assign pre_b = released;

endmodule
