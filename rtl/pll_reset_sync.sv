// Reset synchroniser

`timescale 1ps / 1ps

// Asserts at once and releases on the second active edge of clk
module pll_reset_sync #(
    parameter bit FallingEdge = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    pll_sync #(.FallingEdge(FallingEdge), .ResetValue(1'b0)) release_sync (
        .clk, .rst_n, .d(1'b1), .q(rst_sync_n)
    );

endmodule
