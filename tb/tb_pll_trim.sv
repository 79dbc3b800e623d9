// Pump trim testbench

`timescale 1ps / 1ps

module tb_pll_trim;

    localparam int Period = 4000;
    localparam int Window = 256;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic        counter_start;
    logic        force_up;
    logic        force_down;
    logic        done;
    logic        fail;
    logic [5:0]  code;
    logic [15:0] count_up;
    logic [15:0] count_down;

    // Stand-in counter that answers the window with a set count
    logic        counter_idle;
    logic        counter_done;
    logic [15:0] counter_value;
    int          answers[2];
    int          answer_index = 0;
    int          counter_phase = 0;
    int          counter_timer = 0;
    int          windows_up = 0;
    int          windows_down = 0;
    int          forced_both = 0;
    int          settle_seen[2];
    int          since_change = 0;
    logic        last_force_up = 1'b0;
    logic        last_force_down = 1'b0;

    int passed = 0;
    int failed = 0;
    int case_errors = 0;

    pll_trim #(.GainTarget(215)) dut (
        .clk, .rst_n, .start, .abort,
        .counter_idle, .counter_done, .counter_value, .counter_start,
        .force_up, .force_down, .done, .fail, .code, .count_up, .count_down
    );

    always #(Period / 2) clk = ~clk;

    assign counter_idle  = counter_phase == 0;
    assign counter_done  = counter_phase == 2 && counter_timer == 0;
    assign counter_value = 16'(answers[answer_index]);

    always @(posedge clk) begin
        if (force_up && force_down) forced_both++;
        if (force_up != last_force_up || force_down != last_force_down) since_change = 0;
        else since_change++;
        last_force_up = force_up;
        last_force_down = force_down;
        case (counter_phase)
            0: if (counter_start) begin
                if (force_up && !force_down) windows_up++;
                if (force_down && !force_up) windows_down++;
                settle_seen[windows_up + windows_down - 1] = since_change;
                counter_phase <= 1;
                counter_timer <= Window - 1;
            end
            1: begin
                if ((answer_index == 0 && !force_up) || (answer_index == 1 && !force_down)) forced_both++;
                if (counter_timer == 0) begin
                    counter_phase <= 2;
                    counter_timer <= 5;
                end else begin
                    counter_timer <= counter_timer - 1;
                end
            end
            default: if (counter_timer == 0) begin
                counter_phase <= 0;
                answer_index <= answer_index + 1;
            end else begin
                counter_timer <= counter_timer - 1;
            end
        endcase
    end

    `include "pll_tb_cases.svh"

    // One trim with the given counts, expecting the given code, or a refusal for Refused
    localparam int Refused = -1;

    task automatic trim(input int up, input int down, input int expected);
        int waited;
        int code_before;
        bit finished;
        code_before = code;
        answers[0] = up;
        answers[1] = down;
        answer_index = 0;
        windows_up = 0;
        windows_down = 0;
        forced_both = 0;
        @(posedge clk);
        #100 start = 1'b1;
        @(posedge clk);
        #100 start = 1'b0;
        waited = 0;
        while (!done && waited < 1000) begin
            @(posedge clk);
            waited++;
        end
        finished = done;
        #100;
        $display("  up %0d, down %0d: code %0d, fail %0d", up, down, code, fail);
        expect_value("done within 1000 cycles", finished, 1);
        if (expected == Refused) begin
            expect_value("fail", fail, 1);
            expect_value("code kept after a refusal", code, code_before);
        end else begin
            expect_value("fail", fail, 0);
            expect_value("code", code, expected);
        end
        expect_value("count_up", count_up, up);
        expect_value("count_down", count_down, down);
        expect_value("windows with the pump forced up", windows_up, 1);
        expect_value("windows with the pump forced down", windows_down, 1);
        expect_value("cycles forced both ways or off in a window", forced_both, 0);
        expect_value("force_up after the trim", force_up, 0);
        expect_value("force_down after the trim", force_down, 0);
        expect_value("settling cycles before the up window", settle_seen[0], 3);
        expect_value("settling cycles before the down window", settle_seen[1], 3);
    endtask

    initial begin
        $display("pll_trim testbench, code = round(6 x 215/1024 x (up + down) / (up - down)), clamped to 1..63,");
        $display("refused when up - down < (up + down) / 64");
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        begin_case("counts 12% of the window apart give the nominal code");
        trim(270, 240, 21);
        end_case();

        begin_case("rounding: 20.68 gives 21 and exactly 21.5 gives 22");
        trim(270, 239, 21);
        trim(271, 241, 22);
        end_case();

        begin_case("smaller and larger gains");
        trim(300, 200, 6);
        trim(2000, 100, 1);
        trim(262, 250, 54);
        end_case();

        begin_case("a quotient of 64 or more takes 63");
        trim(260, 252, 63);
        trim(261, 252, 63);
        trim(60000, 58000, 63);
        trim(263, 250, 50);
        end_case();

        begin_case("a difference below 1/64 of the sum is refused, and the code kept");
        trim(270, 240, 21);
        trim(259, 252, Refused);
        trim(258, 254, Refused);
        trim(60000, 59000, Refused);
        trim(60000, 59999, Refused);
        end_case();

        begin_case("counts in the other order, or equal, are refused");
        trim(240, 270, Refused);
        trim(256, 256, Refused);
        trim(300, 200, 6);
        end_case();

        begin_case("abort in the middle stops the forcing");
        answers[0] = 270;
        answers[1] = 240;
        answer_index = 0;
        @(posedge clk);
        #100 start = 1'b1;
        @(posedge clk);
        #100 start = 1'b0;
        repeat (100) @(posedge clk);
        #100 abort = 1'b1;
        @(posedge clk);
        #100 abort = 1'b0;
        expect_value("force_up", force_up, 0);
        expect_value("force_down", force_down, 0);
        repeat (400) @(posedge clk);
        expect_value("done after abort", done, 0);
        expect_value("fail after abort", fail, 0);
        counter_phase = 0;
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pll_trim testbench failed");
        $finish;
    end

endmodule
