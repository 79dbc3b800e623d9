// Two-flop synchroniser

`timescale 1ps / 1ps

module pll_sync #(
    parameter bit FallingEdge = 1'b0,
    parameter bit ResetValue  = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic meta;

    if (FallingEdge) begin : fall
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) {q, meta} <= {2{ResetValue}};
            else        {q, meta} <= {meta, d};
    end else begin : rise
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) {q, meta} <= {2{ResetValue}};
            else        {q, meta} <= {meta, d};
    end

endmodule
