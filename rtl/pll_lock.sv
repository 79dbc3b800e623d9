// Lock and loss-of-lock detector

`timescale 1ps / 1ps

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
    input  logic [15:0] counter_value,
    output logic        counter_start,
    output logic        lock,
    output logic        lol
);

    localparam int RunLimit = 64;

    logic        waiting;
    logic        matched_last;
    logic [12:0] steady;
    logic [9:0]  centre;
    logic [6:0]  run;
    logic        last_decision;

    logic [15:0] target;
    logic        matched;
    logic [9:0]  wander;
    logic        settled;
    logic        run_out;
    logic        restart;
    logic        missed;
    logic        lost;

    assign target        = 16'd1 << log2_window;
    assign counter_start = active && !waiting && counter_idle;
    assign matched       = counter_value + 16'd1 >= target && counter_value <= target + 16'd1;
    assign wander        = fine_int > centre ? fine_int - centre : centre - fine_int;
    assign settled       = 16'(steady) >= target;
    assign run_out       = run >= 7'(RunLimit);

    // Restart the steady run around the present code, and judge lock
    assign restart = !ki_lock || wander > 10'(tolerance);
    assign missed  = waiting && counter_done && lock && !matched;
    assign lost    = lock && (run_out || saturated);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            centre <= '0;
            lock   <= 1'b0;
            lol    <= 1'b0;
        end else begin
            lol <= 1'b0;

            if (!active) begin
                lock <= 1'b0;
            end else begin
                if (restart) centre <= fine_int;

                if (!lock && settled && matched_last) lock <= 1'b1;

                // Loss of lock needs fresh evidence before lock is declared again
                if (missed || lost) begin
                    lock <= 1'b0;
                    lol  <= 1'b1;
                end

                // A ratio change drops lock, disarms, and restarts both checks
                if (clear) begin
                    lock <= 1'b0;
                    lol  <= 1'b0;
                end
            end
        end

    // Keep the run, the window and the evidence without reset, since the
    // inactive detector clears them, and it is inactive in reset
    always_ff @(posedge clk)
        if (!active) begin
            waiting      <= 1'b0;
            matched_last <= 1'b0;
            steady       <= '0;
            run          <= '0;
        end else begin
            // Time the steady run
            if (restart)       steady <= '0;
            else if (!settled) steady <= steady + 13'd1;

            // Judge each counting window
            if (counter_start) waiting <= 1'b1;
            if (waiting && counter_done) begin
                waiting      <= 1'b0;
                matched_last <= matched;
            end

            // Count a same-sign run while armed
            last_decision <= decision;
            if (!lock || decision != last_decision) run <= 7'd1;
            else if (!run_out)                        run <= run + 7'd1;

            if (missed) steady <= '0;
            if (lost || clear) begin
                matched_last <= 1'b0;
                steady       <= '0;
            end
        end

endmodule
