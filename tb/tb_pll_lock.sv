// Lock detector testbench

`timescale 1ps / 1ps

module tb_pll_lock;

    localparam int Period = 4000;
    localparam int Window = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        active = 1'b0;
    logic        clear = 1'b0;
    logic        ki_lock = 1'b0;
    logic [9:0]  fine_int = 10'd500;
    logic        decision = 1'b0;
    logic        saturated = 1'b0;
    logic        counter_start;
    logic        lock;
    logic        lol;

    // Stand-in counter: gate open for the window, result five cycles later
    logic        counter_idle;
    logic        counter_gate = 1'b0;
    logic        counter_done = 1'b0;
    logic [15:0] counter_value = '0;
    int          measured = Window;
    int          counter_phase = 0;
    int          counter_timer = 0;
    int          windows = 0;

    int passed = 0;
    int failed = 0;
    int case_errors = 0;
    int lol_count = 0;
    int lock_rises = 0;
    logic lock_before = 1'b0;
    int cycle = 0;
    int start_cycle = 0;
    bit alternate = 1'b1;

    pll_lock dut (
        .clk, .rst_n, .active, .clear,
        .log2_window (4'd6),
        .tolerance   (4'd2),
        .ki_lock, .fine_int, .decision, .saturated,
        .counter_idle, .counter_done, .counter_value,
        .counter_start, .lock, .lol
    );

    always #(Period / 2) clk = ~clk;

    assign counter_idle = counter_phase == 0;

    always @(posedge clk) begin
        counter_done <= 1'b0;
        case (counter_phase)
            0: if (counter_start) begin
                counter_phase <= 1;
                counter_gate  <= 1'b1;
                counter_timer <= Window - 1;
            end
            1: if (counter_timer == 0) begin
                counter_gate  <= 1'b0;
                counter_phase <= 2;
                counter_timer <= 4;
            end else begin
                counter_timer <= counter_timer - 1;
            end
            default: if (counter_timer == 0) begin
                counter_phase <= 0;
                counter_done  <= 1'b1;
                counter_value <= 16'(measured);
                windows++;
            end else begin
                counter_timer <= counter_timer - 1;
            end
        endcase
    end

    // Alternate the decision each cycle unless a case holds it
    always @(posedge clk) begin
        cycle++;
        if (lock && !lock_before) lock_rises++;
        lock_before = lock;
        if (lol) lol_count++;
        if (alternate) decision <= #100 ~decision;
    end

    `include "pll_tb_cases.svh"

    // Wait for a number of whole windows to be judged
    task automatic wait_windows(input int count);
        int target;
        target = windows + count;
        while (windows < target) @(posedge clk);
        @(posedge clk);
        #100;
    endtask

    task automatic restart_detector();
        active = 1'b0;
        repeat (20) @(posedge clk);
        active = 1'b1;
        lol_count = 0;
    endtask

    // Hold the decision for a run of cycles, then flip it
    task automatic run_of(input int length);
        @(posedge clk);
        #100;
        alternate = 1'b0;
        decision = ~decision;
        repeat (length) @(posedge clk);
        #100;
        decision = ~decision;
        alternate = 1'b1;
        repeat (4) @(posedge clk);
        #100;
    endtask

    task automatic get_lock();
        ki_lock = 1'b1;
        measured = Window;
        wait_windows(2);
        if (!lock) begin
            case_errors++;
            $display("  lock was not declared at %0t ps", $time);
        end
        lol_count = 0;
    endtask

    initial begin
        $display("pll_lock testbench, window %0d, tolerance 2 LSB, run limit 64", Window);
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        begin_case("no lock while the gain is above its lock value");
        active = 1'b1;
        wait_windows(3);
        expect_value("lock", lock, 0);
        end_case();

        begin_case("lock one window after the gain reaches its lock value, with a steady code and a matching count");
        restart_detector();
        wait_windows(2);
        @(posedge clk);
        #100 ki_lock = 1'b1;
        start_cycle = cycle;
        while (!lock && cycle < start_cycle + 200) @(posedge clk);
        $display("  lock %0d cycles after the gain reached its lock value", cycle - start_cycle);
        expect_true("lock within 64 to 66 cycles", cycle - start_cycle >= 64 && cycle - start_cycle <= 66);
        end_case();

        begin_case("the gain leaving its lock value inside a window keeps that window from declaring lock");
        restart_detector();
        ki_lock = 1'b1;
        wait (counter_gate);
        repeat (20) @(posedge clk);
        #100 ki_lock = 1'b0;
        repeat (3) @(posedge clk);
        #100 ki_lock = 1'b1;
        wait_windows(1);
        expect_value("lock after that window", lock, 0);
        wait_windows(1);
        expect_value("lock after the next window", lock, 1);
        end_case();

        begin_case("a count within one of the window holds lock, two off does not declare it");
        restart_detector();
        get_lock();
        measured = Window + 1;
        wait_windows(2);
        expect_value("lock at a count of 65", lock, 1);
        measured = Window - 1;
        wait_windows(2);
        expect_value("lock at a count of 63", lock, 1);
        expect_value("loss of lock events", lol_count, 0);
        restart_detector();
        measured = Window + 2;
        lock_rises = 0;
        wait_windows(3);
        expect_value("lock declared at a count of 66", lock_rises, 0);
        measured = Window - 2;
        wait_windows(3);
        expect_value("lock declared at a count of 62", lock_rises, 0);
        measured = Window;
        end_case();

        begin_case("a code wandering by 3 LSB in a window does not declare lock, 2 LSB does");
        restart_detector();
        fork
            begin
                forever begin
                    repeat (20) @(posedge clk);
                    fine_int <= #100 10'd503;
                    repeat (2) @(posedge clk);
                    fine_int <= #100 10'd500;
                end
            end
            wait_windows(4);
        join_any
        disable fork;
        expect_value("lock with 3 LSB of wander", lock, 0);
        fork
            begin
                forever begin
                    repeat (20) @(posedge clk);
                    fine_int <= #100 10'd498;
                    repeat (2) @(posedge clk);
                    fine_int <= #100 10'd500;
                end
            end
            wait_windows(3);
        join_any
        disable fork;
        fine_int = 10'd500;
        expect_value("lock with 2 LSB of wander", lock, 1);
        end_case();

        begin_case("before lock a run of 200 decisions and a saturated code do nothing");
        restart_detector();
        ki_lock = 1'b0;
        run_of(200);
        saturated = 1'b1;
        repeat (5) @(posedge clk);
        saturated = 1'b0;
        expect_value("loss of lock events", lol_count, 0);
        end_case();

        begin_case("in lock a run of 63 passes and a run of 64 fires loss of lock");
        get_lock();
        run_of(63);
        expect_value("loss of lock events after 63", lol_count, 0);
        expect_value("lock after 63", lock, 1);
        run_of(64);
        expect_value("loss of lock events after 64", lol_count, 1);
        expect_value("lock after 64", lock, 0);
        end_case();

        begin_case("a DIVN write drops lock and disarms until lock is declared again");
        restart_detector();
        get_lock();
        @(posedge clk);
        #100 clear = 1'b1;
        @(posedge clk);
        #100 clear = 1'b0;
        expect_value("lock after the write", lock, 0);
        ki_lock = 1'b0;
        run_of(150);
        saturated = 1'b1;
        repeat (3) @(posedge clk);
        saturated = 1'b0;
        expect_value("loss of lock events while disarmed", lol_count, 0);
        get_lock();
        run_of(64);
        expect_value("loss of lock events after lock again", lol_count, 1);
        end_case();

        begin_case("a DIVN write restarts the steady run: lock no sooner than 64 cycles later");
        restart_detector();
        get_lock();
        wait (counter_gate);
        repeat (30) @(posedge clk);
        #100 clear = 1'b1;
        @(posedge clk);
        #100 clear = 1'b0;
        start_cycle = cycle;
        expect_value("lock after the write", lock, 0);
        while (!lock && cycle < start_cycle + 300) @(posedge clk);
        $display("  lock %0d cycles after the write", cycle - start_cycle);
        expect_true("lock again 64 to 70 cycles after the write", cycle - start_cycle >= 64 && cycle - start_cycle <= 70);
        end_case();

        begin_case("a DIVN write forgets the last count: a mismatching window after it keeps lock off");
        restart_detector();
        get_lock();
        wait (counter_gate);
        repeat (2) @(posedge clk);
        measured = Window + 3;
        #100 clear = 1'b1;
        @(posedge clk);
        #100 clear = 1'b0;
        lock_rises = 0;
        wait_windows(2);
        expect_value("lock declared", lock_rises, 0);
        measured = Window;
        wait_windows(2);
        expect_value("lock once the counts match", lock, 1);
        end_case();

        begin_case("in lock a count two off fires loss of lock");
        restart_detector();
        get_lock();
        measured = Window + 2;
        wait_windows(1);
        expect_value("lock", lock, 0);
        expect_value("loss of lock events", lol_count, 1);
        measured = Window;
        end_case();

        begin_case("in lock a saturated code with no band left fires loss of lock");
        restart_detector();
        get_lock();
        @(posedge clk);
        #100 saturated = 1'b1;
        @(posedge clk);
        #100 saturated = 1'b0;
        repeat (2) @(posedge clk);
        expect_value("lock", lock, 0);
        expect_value("loss of lock events", lol_count, 1);
        end_case();

        begin_case("inactive detector holds lock low");
        get_lock();
        active = 1'b0;
        @(posedge clk);
        #100;
        expect_value("lock", lock, 0);
        expect_value("counter_start", counter_start, 0);
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pll_lock testbench failed");
        $finish;
    end

endmodule
