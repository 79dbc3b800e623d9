// Integral path testbench

`timescale 1ps / 1ps

module tb_pll_integral;

    localparam int Period = 4000;
    localparam int Settle = 100;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable = 1'b0;
    logic       early = 1'b0;
    logic [9:0] fine_init = 10'd600;
    logic       restart = 1'b0;
    logic [2:0] ki_start = 3'd0;
    logic [2:0] ki_floor = 3'd7;
    logic [9:0] fine;
    logic [14:0] fine_unit;
    logic [9:0] fine_int;
    logic       ki_lock;
    logic       fine_sat;
    logic       decision;

    int passed = 0;
    int failed = 0;
    int case_errors = 0;
    int unknown_cycles = 0;
    int dither_misses = 0;
    int unit_mismatches = 0;
    int unit_steps = 0;
    int carries = 0;
    logic [14:0] units_before;
    int top_before;
    bit reset_seen = 1'b0;

    pll_integral dut (
        .clk, .rst_n, .enable, .early, .fine_init, .ki_start, .ki_floor, .restart,
        .fine, .fine_unit, .fine_int, .ki_lock, .fine_sat, .decision
    );

    // Thermometer of the top four code bits, counted here apart from the RTL
    function automatic logic [14:0] thermometer(input logic [9:0] code);
        thermometer = '0;
        for (int unit = 0; unit < 15; unit++) thermometer[unit] = int'(code[9:6]) > unit;
    endfunction

    // Icarus 13 miscounts $countones of an expression, so count the bits here
    function automatic int changed_units(input logic [14:0] now, input logic [14:0] previous);
        changed_units = 0;
        for (int unit = 0; unit < 15; unit++) if (now[unit] !== previous[unit]) changed_units++;
    endfunction

    always #(Period / 2) clk = ~clk;

    // Watch every output before each rising edge. Icarus 13 takes
    // $isunknown of a concatenation as true in a condition, so the
    // reduction XOR stands in for it.
    always @(negedge clk) begin
        if (reset_seen && ^{fine, fine_int, ki_lock, fine_sat, decision} === 1'bx)
            unknown_cycles++;
        if (reset_seen && rst_n && fine != fine_int && !(fine == fine_int + 10'd1))
            dither_misses++;
    end

    // Check the units 1 ps after both clock edges, and that each change moves
    // as many units as the top four bits move, one at a carry
    always @(clk) begin
        #1;
        if (reset_seen) begin
            if (fine_unit !== thermometer(fine)) unit_mismatches++;
            if (^units_before !== 1'bx && changed_units(fine_unit, units_before) != (top_before > fine[9:6] ? top_before - fine[9:6] : fine[9:6] - top_before))
                unit_steps++;
        end
        units_before = fine_unit;
        top_before = fine[9:6];
    end

    `include "pll_tb_cases.svh"

    // Move to just after the next rising edge, where a sampler flop would change early
    task automatic next_cycle();
        @(posedge clk);
        #(Settle);
    endtask

    task automatic pulse_restart(input int code);
        fine_init = code[9:0];
        restart = 1'b1;
        next_cycle();
        restart = 1'b0;
    endtask

    // Hold the code and let the retimed decision settle
    task automatic prepare(input bit decision, input int code);
        enable = 1'b0;
        early = decision;
        next_cycle();
        next_cycle();
        pulse_restart(code);
    endtask

    task automatic expect_code(input int accumulator_value);
        expect_value("accumulator", dut.accumulator, accumulator_value);
        expect_value("fine_int", fine_int, accumulator_value / 64);
    endtask

    // Sum fine over 64 cycles with the code held
    task automatic expect_average(input int accumulator_value);
        int sum = 0;
        for (int i = 0; i < 64; i++) begin
            next_cycle();
            sum += fine;
        end
        expect_value("sum of fine over 64 cycles", sum, accumulator_value);
    endtask

    int expected;
    logic [14:0] units_before_case;
    logic [9:0]  fine_before_case;
    int alternating[12] = '{31488, 31744, 31616, 31680, 31648, 31664, 31656, 31660,
                            31656, 31660, 31656, 31660};
    int floor4[8] = '{31488, 31744, 31616, 31680, 31648, 31680, 31648, 31680};

    initial begin
        $display("pll_integral testbench, clock period %0d ps", Period);

        // Reset
        // Assert reset after time 0 so that always_ff sees the edge
        begin_case("reset shows fine_init and releases cleanly");
        #(Settle / 10);
        rst_n = 1'b0;
        #(Settle);
        reset_seen = 1'b1;
        expect_value("fine in reset", fine, 600);
        expect_value("fine_unit in reset", fine_unit, 15'h01ff);
        expect_value("fine_int in reset", fine_int, 600);
        expect_value("ki_lock in reset", ki_lock, 0);
        expect_value("fine_sat in reset", fine_sat, 0);
        next_cycle();
        next_cycle();
        rst_n = 1'b1;
        next_cycle();
        expect_code(600 * 64);
        expect_value("fine after release", fine, 600);
        expect_value("fine_unit after release", fine_unit, 15'h01ff);
        end_case();

        // Sign and gain
        begin_case("early held high steps down 8 LSB a cycle");
        prepare(1'b1, 600);
        enable = 1'b1;
        for (int i = 1; i <= 8; i++) begin
            next_cycle();
            expect_code((600 - 8 * i) * 64);
            expect_value("fine", fine, 600 - 8 * i);
        end
        end_case();

        // Latency, continuing down at 536
        begin_case("a decision reaches the code two cycles after its edge");
        early = 1'b0;
        next_cycle();
        expect_code(528 * 64);
        next_cycle();
        expect_code(532 * 64);
        next_cycle();
        expect_code(536 * 64);
        expect_value("ki_lock", ki_lock, 0);
        end_case();

        // Gain halving
        begin_case("alternating decisions halve ki to 1/16 LSB and no further");
        prepare(1'b1, 500);
        enable = 1'b1;
        for (int i = 0; i < 12; i++) begin
            early = ~early;
            next_cycle();
            expect_code(alternating[i]);
            expect_value("ki_lock", ki_lock, i >= 7);
        end
        expect_value("fine_int", fine_int, 494);
        end_case();

        // Sigma-delta average
        begin_case("sigma-delta average over 64 cycles equals the accumulator");
        enable = 1'b0;
        early = 1'b0;
        expect_average(31660);
        for (int step = 1; step <= 16; step++) begin
            enable = 1'b1;
            next_cycle();
            enable = 1'b0;
            expected = 31660 + 4 * step;
            expect_code(expected);
            expect_average(expected);
        end
        end_case();

        // Lower bound
        begin_case("saturation at code 0");
        prepare(1'b1, 3);
        enable = 1'b1;
        for (int i = 0; i < 12; i++) begin
            next_cycle();
            expect_code(0);
            expect_value("fine", fine, 0);
            expect_value("fine_sat", fine_sat, 1);
        end
        early = 1'b0;
        next_cycle();
        expect_code(0);
        expect_value("fine_sat", fine_sat, 1);
        next_cycle();
        expect_code(4 * 64);
        expect_value("fine_sat", fine_sat, 0);
        end_case();

        // Upper bound
        begin_case("saturation at code 1023 + 63/64 without wrapping");
        prepare(1'b0, 1020);
        enable = 1'b1;
        for (int i = 0; i < 70; i++) begin
            next_cycle();
            expect_code(65535);
            expect_value("fine", fine, 1023);
            expect_value("fine_sat", fine_sat, 1);
        end
        early = 1'b1;
        next_cycle();
        expect_value("fine_sat", fine_sat, 1);
        next_cycle();
        expect_code(65535 - 256);
        expect_value("fine_sat", fine_sat, 0);
        end_case();

        // Start gain
        begin_case("ki_start of 2 starts at 2 LSB, and 7 starts at the lock gain");
        ki_start = 3'd2;
        prepare(1'b1, 400);
        enable = 1'b1;
        next_cycle();
        expect_code(400 * 64 - 128);
        next_cycle();
        expect_code(400 * 64 - 256);
        ki_start = 3'd7;
        pulse_restart(400);
        next_cycle();
        expect_code(400 * 64 - 4);
        expect_value("ki_lock", ki_lock, 1);
        ki_start = 3'd0;
        enable = 1'b0;
        end_case();

        // Restart
        begin_case("restart reloads fine_init and the acquisition gain");
        prepare(1'b0, 700);
        enable = 1'b1;
        for (int i = 0; i < 10; i++) begin
            early = ~early;
            next_cycle();
        end
        expect_value("ki_lock before restart", ki_lock, 1);
        early = 1'b1;
        next_cycle();
        next_cycle();
        pulse_restart(321);
        expect_code(321 * 64);
        expect_value("fine", fine, 321);
        expect_value("ki_lock", ki_lock, 0);
        next_cycle();
        expect_code(313 * 64);
        next_cycle();
        expect_code(305 * 64);
        enable = 1'b0;
        pulse_restart(100);
        expect_code(100 * 64);
        end_case();

        // Hold
        begin_case("enable low holds the code and the gain");
        prepare(1'b1, 400);
        enable = 1'b1;
        repeat (3) next_cycle();
        expect_code(376 * 64);
        enable = 1'b0;
        for (int i = 0; i < 10; i++) begin
            early = ~early;
            next_cycle();
            expect_code(376 * 64);
            expect_value("fine", fine, 376);
        end
        early = 1'b1;
        next_cycle();
        enable = 1'b1;
        next_cycle();
        expect_code(368 * 64);
        expect_value("ki_lock", ki_lock, 0);
        end_case();

        // Falling-edge retiming
        begin_case("a decision is taken on the falling edge of the reference");
        prepare(1'b1, 600);
        enable = 1'b1;
        next_cycle();
        expect_code(592 * 64);
        // Change early just before the falling edge: it still reaches the code at k+2
        #(Period / 2 - Settle - 100);
        early = 1'b0;
        next_cycle();
        expect_code(584 * 64);
        expect_value("decision after k+1", decision, 0);
        next_cycle();
        expect_code(588 * 64);
        // Change early just after the falling edge: it waits one more cycle
        #(Period / 2 - Settle + 100);
        early = 1'b1;
        next_cycle();
        expect_code(592 * 64);
        next_cycle();
        expect_code(596 * 64);
        expect_value("decision after k+2", decision, 1);
        next_cycle();
        expect_code(594 * 64);
        end_case();

        // A decision that arrives late, just ahead of a skewed rising edge
        begin_case("early changing 1 ps before a rising edge is not taken on that edge");
        prepare(1'b1, 600);
        enable = 1'b1;
        next_cycle();
        expect_code(592 * 64);
        #(Period - Settle - 1);
        early = 1'b0;
        @(posedge clk);
        #(Settle);
        expect_code(584 * 64);
        expect_value("decision", decision, 1);
        next_cycle();
        expect_code(576 * 64);
        expect_value("decision", decision, 0);
        next_cycle();
        expect_code(580 * 64);
        end_case();

        // Lock gain floor
        begin_case("ki_floor of 4 stops the halving at 1/2 LSB");
        ki_floor = 3'd4;
        prepare(1'b1, 500);
        enable = 1'b1;
        for (int i = 0; i < 8; i++) begin
            early = ~early;
            next_cycle();
            expect_code(floor4[i]);
            expect_value("ki_lock", ki_lock, i >= 4);
        end
        ki_floor = 3'd2;
        expect_value("ki_lock with a floor below the gain", ki_lock, 1);
        ki_floor = 3'd7;
        #1;
        expect_value("ki_lock with the floor back at 7", ki_lock, 0);
        enable = 1'b0;
        end_case();

        // Asynchronous reset between edges
        begin_case("asynchronous reset mid-cycle");
        enable = 1'b1;
        fine_init = 10'd777;
        #(Period / 3);
        rst_n = 1'b0;
        #1;
        expect_value("fine", fine, 777);
        expect_value("fine_int", fine_int, 777);
        expect_value("ki_lock", ki_lock, 0);
        expect_value("fine_sat", fine_sat, 0);
        next_cycle();
        rst_n = 1'b1;
        next_cycle();
        expect_code(777 * 64);
        next_cycle();
        expect_code(769 * 64);
        end_case();

        // Carry between 511 and 512
        begin_case("the dither across 511 and 512 moves unit 7 alone");
        ki_start = 3'd7;
        prepare(1'b0, 511);
        enable = 1'b1;
        for (int i = 0; i < 40; i++) begin
            units_before_case = fine_unit;
            fine_before_case = fine;
            next_cycle();
            if (fine[9:6] != fine_before_case[9:6]) begin
                carries++;
                expect_value("units changed at a carry", fine_unit ^ units_before_case, 15'h0080);
                expect_value("fine_unit", fine_unit, fine == 512 ? 15'h00ff : 15'h007f);
            end
        end
        expect_true("the code dithered across 512", carries >= 4);
        $display("  %0d carries across 512", carries);
        ki_start = 3'd0;
        enable = 1'b0;
        end_case();

        // Whole-run checks
        begin_case("no unknown output and fine within one LSB above fine_int");
        expect_value("cycles with an unknown output", unknown_cycles, 0);
        expect_value("cycles with fine outside fine_int or fine_int + 1", dither_misses, 0);
        expect_value("edges with fine_unit unequal to the thermometer of fine[9:6]", unit_mismatches, 0);
        expect_value("edges moving more or fewer units than the top four bits", unit_steps, 0);
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pll_integral testbench failed");
        $finish;
    end

endmodule
