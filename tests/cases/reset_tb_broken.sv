// Reset test that does not compile

module tb_pll_reset;
    initial begin
        $display("reset test complete")
    end
endmodule
