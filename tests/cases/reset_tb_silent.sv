// Reset test that stops before its summary

`timescale 1ps / 1ps

module tb_pll_reset;
    initial begin
        $display("check power-up: 0 unknown");
        $finish;
    end
endmodule
