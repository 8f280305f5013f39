`timescale 1ns / 1ps

module conhat_seq #(
    // gated clock edges from en rising to buf_en, synchroniser included;
    // 14 puts buf_en near 266 ns, after the tank frequency has settled
    parameter int unsigned WAKE_EDGES = 14,
    // edges from ready to filter_on, which opens the bias filters' bypasses
    // once vvar and the varactor gates have settled to a millivolt
    parameter int unsigned FILTER_EDGES = 10
) (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic buf_en,
    output logic ready,
    output logic filter_on
);

    localparam int unsigned BUF_EN_STEP = WAKE_EDGES - 3;
    localparam int unsigned READY_STEP = WAKE_EDGES - 2;
    localparam int unsigned LAST_STEP = READY_STEP + FILTER_EDGES;
    localparam int unsigned STEP_BITS = $clog2(LAST_STEP + 1);

    logic       gated_clk;
    logic [1:0] sync;
    logic [STEP_BITS-1:0] step;

    // clock gate
    // the raw en gates the clock, so nothing toggles in power-down
    // a runt edge when en rises can only reach sync[0], because every other
    // flop sees its reset value on d until sync[1] is set
    assign gated_clk = clk & en;

    // synchroniser
    always_ff @(posedge gated_clk or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], en};

    // wake-up count and outputs
    // every state outside the count, such as a step past LAST_STEP after
    // power-up without reset, falls to power-down and restarts the count
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            step      <= '0;
            pd        <= 1'b1;
            buf_en    <= 1'b0;
            ready     <= 1'b0;
            filter_on <= 1'b0;
        end else if (sync[1] && step <= STEP_BITS'(LAST_STEP)) begin
            if (step != STEP_BITS'(LAST_STEP))
                step <= step + 1'b1;
            pd        <= 1'b0;
            buf_en    <= step >= STEP_BITS'(BUF_EN_STEP);
            ready     <= buf_en && step >= STEP_BITS'(READY_STEP);
            filter_on <= ready && step == STEP_BITS'(LAST_STEP);
        end else begin
            step      <= '0;
            pd        <= 1'b1;
            buf_en    <= 1'b0;
            ready     <= 1'b0;
            filter_on <= 1'b0;
        end

endmodule
