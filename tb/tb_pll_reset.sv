// Controller reset test

`timescale 1ps / 1ps

module tb_pll_reset;

    localparam int Period    = 4000;
    localparam int DivPeriod = 3700;
    localparam int Width     = 83;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        early = 1'b0;
    logic        div = 1'b0;
    bit          div_running = 1'b1;

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        bias_en, osc_en, pfd_en, cp_en, force_up, force_dn, oe, lock;
    logic [4:0]  band;
    logic [9:0]  fine;
    logic [14:0] fine_unit;
    logic [5:0]  icp;
    logic [2:0]  m;
    logic [1:0]  a;

    logic [Width-1:0] outputs;
    logic [Width-1:0] ever_unknown = '0;
    int               checks = 0;

    pll_ctrl dut (
        .ref_clk(clk), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .early, .div, .bias_en, .osc_en, .pfd_en, .cp_en, .force_up, .force_dn,
        .band, .fine, .fine_unit, .icp, .m, .a, .oe, .lock
    );

    assign outputs = {prdata, pready, pslverr, bias_en, osc_en, pfd_en, cp_en, force_up, force_dn,
                      band, fine, fine_unit, icp, m, a, oe, lock};

    always #(Period / 2) clk = ~clk;

    always begin
        #(DivPeriod / 2);
        if (div_running) div = ~div;
    end

    // Name an output bit by its place in the vector
    function automatic string bit_name(input int index);
        if (index >= 51) return $sformatf("prdata[%0d]", index - 51);
        if (index == 50) return "pready";
        if (index == 49) return "pslverr";
        if (index == 48) return "bias_en";
        if (index == 47) return "osc_en";
        if (index == 46) return "pfd_en";
        if (index == 45) return "cp_en";
        if (index == 44) return "force_up";
        if (index == 43) return "force_dn";
        if (index >= 38) return $sformatf("band[%0d]", index - 38);
        if (index >= 28) return $sformatf("fine[%0d]", index - 28);
        if (index >= 13) return $sformatf("fine_unit[%0d]", index - 13);
        if (index >= 7)  return $sformatf("icp[%0d]", index - 7);
        if (index >= 4)  return $sformatf("m[%0d]", index - 4);
        if (index >= 2)  return $sformatf("a[%0d]", index - 2);
        if (index == 1)  return "oe";
        return "lock";
    endfunction

    // Count the x and z bits of every output, bit by bit
    task automatic check(input string label);
        int    unknown;
        string names;
        unknown = 0;
        names = "";
        for (int i = 0; i < Width; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown++;
                ever_unknown[i] = 1'b1;
                if (unknown <= 8) names = {names, " ", bit_name(i)};
            end
        end
        checks++;
        $display("check %s: %0d unknown%s", label, unknown, names);
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk);
        #100 {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, address, data};
        @(posedge clk);
        #100 penable = 1'b1;
        @(posedge clk);
        #100 {psel, penable, pwrite} = 3'b000;
    endtask

    int distinct;

    initial begin
        $display("pll_ctrl reset test, %0d output bits", Width);

        // Power-up: reset from the first picosecond, clocks running
        #1 rst_n = 1'b0;
        #1 check("power-up reset at 2 ps");
        #998 check("power-up reset at 1 ns");
        #9000 check("power-up reset at 10 ns");
        #40000 check("power-up reset at 50 ns");
        #51000 check("power-up reset at 101 ns");
        #300 rst_n = 1'b1;
        #1 check("release, 1 ps after");
        @(posedge clk) #100 check("release, 1 cycle after");
        @(posedge clk) #100 check("release, 2 cycles after");
        @(posedge clk) #100 check("release, 3 cycles after");
        repeat (7) @(posedge clk);
        #100 check("release, 10 cycles after");

        // Reset in the middle of a calibration
        apb_write(8'h04, 32'd18);
        apb_write(8'h00, 32'h9);
        repeat (300) @(posedge clk);
        early = 1'b1;
        check("running, before the second reset");
        #1300 rst_n = 1'b0;
        #1 check("second reset, 1 ps after");
        #1000 check("second reset, 1 ns after");
        repeat (5) @(posedge clk);
        #100 check("second reset, 5 cycles after");
        #700 rst_n = 1'b1;
        @(posedge clk) #100 check("second release, 1 cycle after");
        repeat (4) @(posedge clk);
        #100 check("second release, 5 cycles after");
        repeat (15) @(posedge clk);
        #100 check("second release, 20 cycles after");

        // Reset with div stopped and a read of an unmapped address under way
        apb_write(8'h00, 32'h1);
        repeat (100) @(posedge clk);
        div_running = 1'b0;
        {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b1, 1'b0, 8'hf0, 32'hffff_ffff};
        #500 rst_n = 1'b0;
        #1 check("third reset, div stopped, APB read active, 1 ps after");
        repeat (5) @(posedge clk);
        #100 check("third reset, 5 cycles after");
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #100 check("third release, 2 cycles after");
        {psel, penable} = 2'b00;
        repeat (10) @(posedge clk);
        #100 check("third release, 12 cycles after");

        distinct = 0;
        for (int i = 0; i < Width; i++) if (ever_unknown[i]) distinct++;
        $display("checks %0d", checks);
        $display("unknown_outputs %0d", distinct);
        $display("reset test complete");
        $finish;
    end

endmodule
