// Lock and loss-of-lock detector

`timescale 1ps / 1ps

// Lock is declared after a window in which the integral gain sat at its lock
// value, the integer fine code stayed within the tolerance of its value at the
// window's start, and the divided cycles counted over the window matched the
// reference cycles within one. It is held while every later window matches.
// Loss of lock is armed only while lock is declared.
module pll_lock (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        clear,
    input  logic [3:0]  log2_window,
    input  logic [3:0]  tolerance,
    input  logic        ki_lock,
    input  logic [9:0]  fine_int,
    input  logic        decision,
    input  logic        saturated,
    input  logic        counter_idle,
    input  logic        counter_done,
    input  logic        counter_gate,
    input  logic [15:0] counter_value,
    output logic        counter_start,
    output logic        lock,
    output logic        lol
);

    localparam int RunLimit = 64;

    logic        waiting;
    logic        steady;
    logic [9:0]  centre;
    logic [6:0]  run;
    logic        last_decision;

    logic [15:0] target;
    logic        matched;
    logic [9:0]  wander;
    logic        run_out;

    assign target        = 16'd1 << log2_window;
    assign counter_start = active && !waiting && counter_idle;
    assign matched       = counter_value + 16'd1 >= target && counter_value <= target + 16'd1;
    assign wander        = fine_int > centre ? fine_int - centre : centre - fine_int;
    assign run_out       = run >= 7'(RunLimit);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            waiting       <= 1'b0;
            steady        <= 1'b0;
            centre        <= '0;
            run           <= '0;
            last_decision <= 1'b0;
            lock          <= 1'b0;
            lol           <= 1'b0;
        end else begin
            lol <= 1'b0;

            if (!active) begin
                waiting <= 1'b0;
                steady  <= 1'b0;
                lock    <= 1'b0;
                run     <= '0;
            end else begin
                // Open a window
                if (counter_start) begin
                    waiting <= 1'b1;
                    steady  <= 1'b1;
                    centre  <= fine_int;
                end else if (waiting && counter_gate && (!ki_lock || wander > 10'(tolerance))) begin
                    steady <= 1'b0;
                end

                // Judge the window
                if (waiting && counter_done) begin
                    waiting <= 1'b0;
                    if (lock && !matched) begin
                        lock <= 1'b0;
                        lol  <= 1'b1;
                    end else if (!lock && matched && steady && ki_lock) begin
                        lock <= 1'b1;
                    end
                end

                // Count a same-sign run while armed
                last_decision <= decision;
                if (!lock || decision != last_decision) run <= 7'd1;
                else if (!run_out)                        run <= run + 7'd1;

                if (lock && (run_out || saturated)) begin
                    lock <= 1'b0;
                    lol  <= 1'b1;
                end

                // A ratio change drops lock, disarms, and spoils the open window
                if (clear) begin
                    lock   <= 1'b0;
                    lol    <= 1'b0;
                    steady <= 1'b0;
                end
            end
        end

endmodule
