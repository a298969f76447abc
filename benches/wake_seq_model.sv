// Reference model of wake_seq for its testbench

`timescale 1ns / 1ps

module wake_seq_model #(
    parameter int PRECHARGE_CYCLES = 0,
    parameter int READY_CYCLES = 0,
    parameter realtime WINDOW = 1.0
) (
    input  logic clk,
    input  logic pd,
    output logic defined,
    output logic released_least,
    output logic released_most,
    output logic ready_least,
    output logic ready_most
);

    // The precharge is released on the (2 + PRECHARGE_CYCLES)th clock rising
    // edge after pd falls and ready rises on the (2 + READY_CYCLES)th. A rising
    // edge within WINDOW of the pd fall may or may not be taken by the
    // sequencer, so we count the edges that must have been taken (least) and
    // those that may have been (most). Both outputs must then follow the same
    // one of the two counts.
    logic    awake = 1'b0;
    int      least = 0;
    int      most = 0;
    logic    clk_before = 1'bx;
    realtime clock_rise = -1.0e9;
    realtime pd_fall = -1.0e9;

    initial
        defined = 1'b0;

    // Power-down and release
    always @(pd) begin
        if (pd === 1'b1) begin
            defined = 1'b1;
            awake = 1'b0;
            least = 0;
            most = 0;
        end else if (pd === 1'b0) begin
            if (defined && !awake) begin
                awake = 1'b1;
                pd_fall = $realtime;
                least = 0;
                most = ($realtime - clock_rise < WINDOW) ? 1 : 0;
            end
        end else begin
            defined = 1'b0;
            awake = 1'b0;
        end
    end

    // Count clock rising edges while awake
    always @(clk) begin
        if (clk_before === 1'b0 && clk === 1'b1) begin
            clock_rise = $realtime;
            if (awake) begin
                if ($realtime - pd_fall >= WINDOW)
                    least = least + 1;
                most = most + 1;
            end
        end else if (clk !== 1'b0 && clk !== 1'b1 && awake) begin
            // An unknown clock while awake leaves the count unknown
            defined = 1'b0;
        end
        clk_before = clk;
    end

    assign released_least = awake && least >= PRECHARGE_CYCLES + 2;
    assign released_most = awake && most >= PRECHARGE_CYCLES + 2;
    assign ready_least = awake && least >= READY_CYCLES + 2;
    assign ready_most = awake && most >= READY_CYCLES + 2;

endmodule
