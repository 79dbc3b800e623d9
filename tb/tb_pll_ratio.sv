// Ratio handshake testbench

`timescale 1ps / 1ps

module tb_pll_ratio;

    localparam int RefPeriod  = 4000;
    localparam int RingPeriod = 251;
    localparam int Runs       = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       div = 1'b0;
    logic       div_rst_n;
    logic       ref_rst_n;
    logic [4:0] n = 5'd16;
    logic [2:0] m;
    logic [1:0] a;
    logic       idle;

    // Each wire to the swallow counter has its own delay, up to 1 ns
    logic [2:0] m_far;
    logic [1:0] a_far;
    assign #50  m_far[2] = m[2];
    assign #420 m_far[1] = m[1];
    assign #1000 m_far[0] = m[0];
    assign #730 a_far[1] = a[1];
    assign #170 a_far[0] = a[0];

    logic ring = 1'b0;
    bit   ring_running = 1'b1;
    int   position = 0;
    int   ratio = 16;
    int   loads = 0;
    int   mixed_loads = 0;
    int   short_cycles = 0;
    int   ring_cycles = 0;
    int   last_load_cycle = 0;
    int   lengths[$];

    int passed = 0;
    int failed = 0;
    int case_errors = 0;

    pll_reset_sync ref_reset (.clk, .rst_n, .rst_sync_n(ref_rst_n));
    pll_reset_sync #(.FallingEdge(1'b1)) div_reset (.clk(div), .rst_n, .rst_sync_n(div_rst_n));

    pll_ratio dut (
        .clk, .rst_n(ref_rst_n), .div, .div_rst_n, .n, .m, .a, .idle
    );

    always #(RefPeriod / 2) clk = ~clk;

    always begin
        #(RingPeriod / 2.0);
        if (ring_running) ring = ~ring;
    end

    // High time of div in ring cycles, from the divider's ratio bench
    function automatic int high_time(input int ratio_value);
        case (ratio_value)
            12:      return 4;
            13, 14, 15: return 5;
            16:      return 8;
            17:      return 9;
            18, 19:  return 10;
            default: return 12;
        endcase
    endfunction

    // Pulse-swallow divider: M and A are read at the terminal count, just ahead of div rising
    always @(posedge ring) begin
        ring_cycles++;
        if (position == ratio - 1) begin
            int sampled;
            sampled = 4 * m_far + a_far;
            loads++;
            lengths.push_back(ring_cycles - last_load_cycle);
            last_load_cycle = ring_cycles;
            if (sampled != 15 && sampled != 16) begin
                mixed_loads++;
                $display("  mixed load at %0t ps: m = %0d, a = %0d", $time, m_far, a_far);
            end
            if (sampled < 12) sampled = 12;
            if (sampled > 20) sampled = 20;
            ratio = sampled;
            position = 0;
            div <= #20 1'b1;
        end else begin
            position++;
            if (position == high_time(ratio)) div <= #20 1'b0;
        end
    end

    `include "pll_tb_cases.svh"

    // Write n just after a reference edge and wait for the pair to arrive
    task automatic write_ratio(input int value, output int cycles);
        @(posedge clk);
        #100;
        n = value[4:0];
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
        end while (!idle && cycles < 100);
    endtask

    int cycles;
    int worst_cycles = 0;
    int seed = 17;
    int delay;
    int bad_lengths;

    initial begin
        $display("pll_ratio testbench, ref %0d ps, ring %0d ps, wire delays 50 to 1000 ps", RefPeriod, RingPeriod);

        // Reset
        begin_case("reset gives N = 16 and an idle handshake");
        #10;
        rst_n = 1'b0;
        #1;
        expect_value("m in reset", m, 4);
        expect_value("a in reset", a, 0);
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (10) @(posedge clk);
        expect_value("m", m, 4);
        expect_value("a", a, 0);
        expect_value("idle", idle, 1);
        end_case();

        // Sweep the write across the divided cycle
        begin_case("15 to 16 and back at swept phases: no mixed load, no cycle other than 15 or 16");
        write_ratio(15, cycles);
        repeat (20) @(posedge clk);
        loads = 0;
        mixed_loads = 0;
        lengths.delete();
        for (int run = 0; run < Runs; run++) begin
            delay = $urandom(seed) % 8;
            seed = seed + 1;
            repeat (delay) @(posedge clk);
            #((run * 97) % RefPeriod);
            write_ratio(16, cycles);
            if (cycles > worst_cycles) worst_cycles = cycles;
            repeat (12) @(posedge clk);
            expect_value("m after 15 to 16", m_far, 4);
            expect_value("a after 15 to 16", a_far, 0);
            expect_value("ratio in use after 15 to 16", ratio, 16);
            write_ratio(15, cycles);
            if (cycles > worst_cycles) worst_cycles = cycles;
            repeat (12) @(posedge clk);
            expect_value("m after 16 to 15", m_far, 3);
            expect_value("a after 16 to 15", a_far, 3);
            expect_value("ratio in use after 16 to 15", ratio, 15);
        end
        bad_lengths = 0;
        foreach (lengths[i]) if (i > 0 && lengths[i] != 15 && lengths[i] != 16) bad_lengths++;
        $display("  %0d terminal counts, %0d writes, handshake done within %0d reference cycles", loads, 2 * Runs, worst_cycles);
        expect_value("mixed loads", mixed_loads, 0);
        expect_value("divided cycles other than 15 or 16", bad_lengths, 0);
        expect_true("at least 400 terminal counts seen", loads >= 400);
        expect_true("handshake done within 8 reference cycles", worst_cycles <= 8);
        end_case();

        // Burst
        begin_case("writes on consecutive cycles end at the last value");
        mixed_loads = 0;
        @(posedge clk);
        #100 n = 5'd16;
        @(posedge clk);
        #100 n = 5'd15;
        @(posedge clk);
        #100 n = 5'd16;
        repeat (30) @(posedge clk);
        expect_value("m", m, 4);
        expect_value("a", a, 0);
        expect_value("idle", idle, 1);
        expect_value("mixed loads", mixed_loads, 0);
        end_case();

        // Stopped divider
        begin_case("a write waits while div is stopped and completes when it runs");
        @(negedge div);
        ring_running = 1'b0;
        repeat (4) @(posedge clk);
        n = 5'd15;
        repeat (40) @(posedge clk);
        expect_value("idle while div is stopped", idle, 0);
        expect_value("m while div is stopped", m, 4);
        ring_running = 1'b1;
        repeat (20) @(posedge clk);
        expect_value("idle after restart", idle, 1);
        expect_value("m after restart", m, 3);
        expect_value("a after restart", a, 3);
        expect_value("mixed loads", mixed_loads, 0);
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pll_ratio testbench failed");
        $finish;
    end

endmodule
