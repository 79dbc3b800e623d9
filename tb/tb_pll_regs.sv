// Register block testbench

`timescale 1ps / 1ps

module tb_pll_regs;

    localparam int Period    = 4000;
    localparam int DivPeriod = 4100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        early = 1'b0;
    logic        div = 1'b0;
    logic        bias_en, osc_en, pfd_en, cp_en, force_up, force_dn, oe, lock;
    logic [4:0]  band;
    logic [9:0]  fine;
    logic [5:0]  icp;
    logic [2:0]  m;
    logic [1:0]  a;

    int passed = 0;
    int failed = 0;
    int case_errors = 0;
    int error_outside_access = 0;

    pll_ctrl dut (
        .ref_clk(clk), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .early, .div, .bias_en, .osc_en, .pfd_en, .cp_en, .force_up, .force_dn,
        .band, .fine, .icp, .m, .a, .oe, .lock
    );

    `include "pll_tb_cases.svh"
    `include "pll_tb_apb.svh"

    always #(Period / 2) clk = ~clk;
    always #(DivPeriod / 2) div = ~div;

    // PSLVERR and PREADY outside the access phase
    always @(posedge clk)
        if (!(psel && penable) && pslverr !== 1'b0) error_outside_access++;

    // Register map at reset
    logic [7:0]  map_address [11] = '{8'h00, 8'h04, 8'h08, 8'h0c, 8'h10, 8'h14, 8'h18, 8'h1c, 8'h20, 8'h24, 8'h28};
    logic [31:0] map_reset [11]   = '{32'h0000_0000, 32'h0000_0010, 32'h0000_0000, 32'h0000_0010,
                                      32'h0000_0200, 32'h0000_0015, 32'h0100_0086, 32'h0000_2670,
                                      32'h0000_0000, 32'h0000_0000, 32'h0000_0000};
    string       map_name [11]    = '{"CTRL", "DIVN", "STATUS", "BAND", "FINE", "ICP", "CALCFG", "LOOPCFG",
                                      "COUNT", "TRIMUP", "TRIMDN"};

    logic [31:0] bad_ratio [6]    = '{0, 11, 21, 31, 32'h110, 32'h8000_0010};
    logic [7:0]  outside [6]      = '{8'h2c, 8'h30, 8'h80, 8'hfc, 8'h05, 8'h0a};
    logic [7:0]  read_only [4]    = '{8'h08, 8'h20, 8'h24, 8'h28};

    logic [31:0] data;
    bit          error;

    initial begin
        $display("pll_ctrl register testbench");
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        begin_case("reset values of every register");
        for (int i = 0; i < 11; i++) begin
            read_register(map_address[i], data);
            expect_value({"reset value of ", map_name[i]}, data, map_reset[i]);
        end
        expect_value("pready", pready, 1);
        end_case();

        begin_case("CTRL, CALCFG and LOOPCFG keep only their fields");
        write_register(8'h00, 32'hffff_fff6);
        read_register(8'h00, data);
        expect_value("CTRL", data, 32'h6);
        write_register(8'h00, 32'h0);
        write_register(8'h18, 32'hffff_ffff);
        read_register(8'h18, data);
        expect_value("CALCFG", data, 32'h03ff_00ff);
        write_register(8'h18, 32'h0123_0075);
        read_register(8'h18, data);
        expect_value("CALCFG", data, 32'h0123_0075);
        write_register(8'h1c, 32'hffff_ffff);
        read_register(8'h1c, data);
        expect_value("LOOPCFG", data, 32'h0000_ff77);
        write_register(8'h1c, 32'h0000_3545);
        read_register(8'h1c, data);
        expect_value("LOOPCFG", data, 32'h0000_3545);
        end_case();

        begin_case("DIVN takes 12 to 20 without error and moves M and A");
        for (int ratio = 12; ratio <= 20; ratio++) begin
            apb_write(8'h04, ratio, error);
            expect_value("PSLVERR", error, 0);
            read_register(8'h04, data);
            expect_value("DIVN", data, ratio);
            repeat (12) @(posedge clk);
            expect_value("4 M + A", 4 * m + a, ratio);
        end
        end_case();

        begin_case("DIVN outside 12 to 20 answers PSLVERR and is not taken");
        write_register(8'h04, 32'd17);
        for (int i = 0; i < 6; i++) begin
            apb_write(8'h04, bad_ratio[i], error);
            expect_value("PSLVERR", error, 1);
            read_register(8'h04, data);
            expect_value("DIVN after a rejected write", data, 17);
        end
        repeat (12) @(posedge clk);
        expect_value("4 M + A", 4 * m + a, 17);
        end_case();

        begin_case("an address outside the map answers PSLVERR and reads 0");
        for (int i = 0; i < 6; i++) begin
            apb_read(outside[i], data, error);
            expect_value("PSLVERR on read", error, 1);
            expect_value("read data", data, 0);
            apb_write(outside[i], 32'hffff_ffff, error);
            expect_value("PSLVERR on write", error, 1);
        end
        read_register(8'h00, data);
        expect_value("CTRL untouched", data, 0);
        end_case();

        begin_case("read-only registers ignore writes without error");
        for (int i = 0; i < 4; i++) begin
            write_register(read_only[i], 32'hffff_fffd);
            read_register(read_only[i], data);
            expect_value("read-only register", data, 0);
        end
        end_case();

        begin_case("BAND, FINE and ICP are written only in manual mode");
        write_register(8'h0c, 32'd5);
        write_register(8'h10, 32'd100);
        write_register(8'h14, 32'd9);
        repeat (3) @(posedge clk);
        expect_value("band output", band, 16);
        expect_value("fine output", fine, 512);
        expect_value("icp output", icp, 21);
        write_register(8'h00, 32'h4);
        write_register(8'h0c, 32'd5);
        write_register(8'h10, 32'd100);
        write_register(8'h14, 32'd9);
        repeat (3) @(posedge clk);
        expect_value("band output", band, 5);
        expect_value("fine output", fine, 100);
        expect_value("icp output", icp, 9);
        read_register(8'h0c, data);
        expect_value("BAND", data, 5);
        read_register(8'h10, data);
        expect_value("FINE", data, 100);
        read_register(8'h14, data);
        expect_value("ICP", data, 9);
        write_register(8'h0c, 32'd31);
        write_register(8'h10, 32'd1023);
        write_register(8'h14, 32'd63);
        read_register(8'h0c, data);
        expect_value("BAND at its top", data, 31);
        read_register(8'h10, data);
        expect_value("FINE at its top", data, 1023);
        read_register(8'h14, data);
        expect_value("ICP at its top", data, 63);
        write_register(8'h00, 32'h0);
        end_case();

        begin_case("enables stay low while CTRL.enable is low, and oe follows force_oe");
        expect_value("bias_en", bias_en, 0);
        expect_value("osc_en", osc_en, 0);
        expect_value("pfd_en", pfd_en, 0);
        expect_value("cp_en", cp_en, 0);
        expect_value("oe", oe, 0);
        write_register(8'h00, 32'h8);
        expect_value("oe with force_oe", oe, 1);
        write_register(8'h00, 32'h0);
        expect_value("oe without force_oe", oe, 0);
        expect_value("lock", lock, 0);
        end_case();

        begin_case("PSLVERR is low outside the access phase");
        expect_value("cycles with PSLVERR outside access", error_outside_access, 0);
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pll_ctrl register testbench failed");
        $finish;
    end

endmodule
