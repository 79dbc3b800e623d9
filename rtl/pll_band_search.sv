// Band search

`timescale 1ps / 1ps

module pll_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [3:0]  log2_window,
    input  logic [9:0]  band_step,
    input  logic        ratio_idle,
    input  logic        counter_idle,
    input  logic        counter_done,
    input  logic [15:0] counter_value,
    output logic        counter_start,
    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic        fine_load,
    output logic [9:0]  fine_start,
    output logic        done,
    output logic        fail
);

    // The gate reaches the div domain about two cycles later, so the ring has
    // three cycles after a band change before the first counted edge. A new
    // fine code takes two more cycles through the integral path.
    localparam logic [5:0] Settle       = 6'd1;
    localparam logic [5:0] SettleFine   = 6'd3;
    localparam int         RatioTimeout = 63;
    localparam logic [9:0] MidScale     = 10'd512;
    localparam logic [9:0] HalfScale    = 10'd511;

    // Fraction bits of the interpolation between the last two counts
    localparam int         FractionBits = 5;

    typedef enum logic [2:0] {Idle, WaitRatio, Settling, Measure, Divide} phase_t;
    typedef enum logic [1:0] {Binary, Neighbour, TopEnd, BottomEnd} step_t;

    phase_t      phase;
    step_t       step;
    logic [2:0]  bit_index;
    logic [4:0]  result;
    logic [4:0]  trial_band;
    logic [15:0] trial_count;
    logic [5:0]  timer;
    logic [5:0]  settle;

    logic [15:0] target;
    logic        keep;
    logic        neighbour_nearer;
    logic [4:0]  chosen_band;
    logic [15:0] chosen_count;
    logic        end_reached;

    logic [15:0] spacing;
    logic        faster;
    logic        end_band;
    logic [16:0] remainder;
    logic [16:0] doubled;
    logic [2:0]  steps;
    logic [15:0] product;
    logic [15:0] move;

    assign target        = 16'd1 << log2_window;
    assign counter_start = phase == Settling && timer == settle && counter_idle && !abort && !start;

    // Keep a trial band that runs at or below the target
    assign keep = counter_value <= target;

    // Compare the neighbour with the last trial, ties to the trial
    assign neighbour_nearer = distance(counter_value, target) < distance(trial_count, target);
    assign chosen_band      = neighbour_nearer ? band : trial_band;
    assign chosen_count     = neighbour_nearer ? counter_value : trial_count;

    // Check the end band with its fine code at the end toward the target
    assign end_reached = step == TopEnd ? counter_value >= target : counter_value <= target;

    // Interpolate the target between the kept band and its neighbour:
    // the offset from the target (the first remainder) / spacing of a band
    // step, at most a half, by restoring division.
    // Each quotient bit adds the band step into the product as it is formed.
    // At an end band the two counts are one band at mid-scale and at its end
    // code, so the scale and the limit are the 511 codes between them.
    assign doubled = remainder << 1;
    assign move    = product >> FractionBits;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= Idle;
            step        <= Binary;
            bit_index   <= '0;
            result      <= '0;
            trial_band  <= '0;
            trial_count <= '0;
            timer       <= '0;
            settle      <= Settle;
            band        <= 5'd16;
            fine        <= MidScale;
            fine_load   <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            fine_start  <= MidScale;
            spacing     <= '0;
            faster      <= 1'b0;
            end_band    <= 1'b0;
            remainder   <= '0;
            product     <= '0;
            steps       <= '0;
        end else begin
            fine_load <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;

            if (abort) begin
                phase <= Idle;
            end else if (start) begin
                phase     <= WaitRatio;
                step      <= Binary;
                bit_index <= 3'd4;
                result    <= '0;
                band       <= 5'd16;
                fine       <= MidScale;
                fine_load  <= 1'b1;
                fine_start <= MidScale;
                settle     <= SettleFine;
                timer      <= '0;
            end else begin
                case (phase)
                    // Let a new ratio reach the divider
                    WaitRatio: begin
                        timer <= timer + 6'd1;
                        if (ratio_idle || timer == 6'(RatioTimeout)) begin
                            phase <= Settling;
                            timer <= 6'd1;
                        end
                    end

                    Settling: begin
                        if (timer != settle)   timer <= timer + 6'd1;
                        else if (counter_idle) phase <= Measure;
                    end

                    Measure: if (counter_done) begin
                        phase  <= Settling;
                        timer  <= 6'd1;
                        settle <= Settle;
                        case (step)
                            Binary: begin
                                if (keep) result <= band;
                                trial_band  <= band;
                                trial_count <= counter_value;
                                if (bit_index != '0) begin
                                    band      <= (keep ? band : result) | (5'd1 << (bit_index - 3'd1));
                                    bit_index <= bit_index - 3'd1;
                                end else if (keep && band == 5'd31) begin
                                    step      <= TopEnd;
                                    fine      <= 10'd1023;
                                    fine_load <= 1'b1;
                                    settle    <= SettleFine;
                                end else begin
                                    step <= Neighbour;
                                    band <= keep ? band + 5'd1 : band - 5'd1;
                                end
                            end

                            Neighbour: begin
                                if (chosen_band == '0 && chosen_count > target) begin
                                    step        <= BottomEnd;
                                    trial_count <= chosen_count;
                                    band        <= '0;
                                    fine        <= '0;
                                    fine_load   <= 1'b1;
                                    settle      <= SettleFine;
                                end else begin
                                    phase     <= Divide;
                                    band      <= chosen_band;
                                    spacing   <= distance(counter_value, trial_count);
                                    faster    <= chosen_count < target;
                                    end_band  <= 1'b0;
                                    remainder <= {1'b0, distance(chosen_count, target)};
                                    product   <= '0;
                                    steps     <= '0;
                                end
                            end

                            // Interpolate between mid-scale and the end code
                            TopEnd, BottomEnd: begin
                                if (end_reached) begin
                                    phase     <= Divide;
                                    spacing   <= distance(counter_value, trial_count);
                                    faster    <= step == TopEnd;
                                    end_band  <= 1'b1;
                                    remainder <= {1'b0, distance(trial_count, target)};
                                    product   <= '0;
                                    steps     <= '0;
                                end else begin
                                    phase     <= Idle;
                                    fine      <= MidScale;
                                    fine_load <= 1'b1;
                                    fail      <= 1'b1;
                                end
                            end

                            default: phase <= Idle;
                        endcase
                    end

                    // One quotient bit a cycle, then start the fine code at
                    // the interpolated target, never beyond half a band step
                    // (or the end code at an end band)
                    Divide: begin
                        if (spacing == '0 || (steps == '0 && remainder == '0)) begin
                            phase      <= Idle;
                            fine_start <= MidScale;
                            fine       <= MidScale;
                            fine_load  <= 1'b1;
                            done       <= 1'b1;
                        end else if (steps != 3'(FractionBits)) begin
                            steps <= steps + 3'd1;
                            if (doubled >= {1'b0, spacing}) begin
                                remainder <= doubled - {1'b0, spacing};
                                product   <= (product << 1) + 16'(end_band ? HalfScale : band_step);
                            end else begin
                                remainder <= doubled;
                                product   <= product << 1;
                            end
                        end else begin
                            phase      <= Idle;
                            fine_start <= faster ? MidScale + 10'(limited(move)) : MidScale - 10'(limited(move));
                            fine       <= MidScale;
                            fine_load  <= 1'b1;
                            done       <= 1'b1;
                        end
                    end

                    default: phase <= Idle;
                endcase
            end
        end

    function automatic logic [15:0] limited(input logic [15:0] value);
        logic [15:0] limit;
        limit = end_band ? 16'(HalfScale) : 16'(band_step >> 1);
        return value > limit ? limit : value;
    endfunction

    function automatic logic [15:0] distance(input logic [15:0] value, input logic [15:0] reference);
        return value > reference ? value - reference : reference - value;
    endfunction

endmodule
