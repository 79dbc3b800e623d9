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
    output logic        fail,
    output logic        divide_load,
    output logic        divide_step,
    output logic [15:0] divide_dividend,
    output logic [15:0] divide_divisor,
    input  logic        divide_bit,
    input  logic        divide_zero
);

    // The gate reaches the div domain about two cycles later, so the ring has
    // three cycles after a band change before the first counted edge. A new
    // fine code takes two more cycles through the integral path.
    localparam logic [5:0] Settle       = 6'd1;
    localparam logic [5:0] SettleFine   = 6'd3;
    localparam int         RatioTimeout = 63;
    localparam logic [9:0] MidScale     = 10'd512;
    localparam logic [9:0] FineTop      = 10'd1023;
    localparam logic [9:0] HalfScale    = 10'd511;

    // Fraction bits of the interpolation between the last two counts
    localparam int         FractionBits = 5;

    typedef enum logic [2:0] {Idle, WaitRatio, Settling, Measure, Divide} phase_t;
    typedef enum logic [1:0] {Binary, Neighbour, TopEnd, BottomEnd} step_t;

    phase_t      phase;
    step_t       step;
    logic [2:0]  bit_index;
    logic        went_up;
    logic [15:0] trial_count;
    logic [5:0]  timer;
    logic [5:0]  settle;

    logic [15:0] target;
    logic        keep;
    logic [4:0]  trial_band;
    logic        neighbour_nearer;
    logic [4:0]  chosen_band;
    logic [15:0] chosen_count;
    logic        below_bottom;
    logic        end_reached;

    logic        faster;
    logic        end_band;
    logic [14:0] product;
    logic        divided;
    logic [9:0]  move;

    assign target        = 16'd1 << log2_window;
    assign counter_start = phase == Settling && timer == settle && counter_idle && !abort && !start;

    // Keep a trial band that runs at or below the target
    assign keep = counter_value <= target;

    // Compare the neighbour with the last trial, ties to the trial
    assign neighbour_nearer = distance(counter_value, target) < distance(trial_count, target);
    assign trial_band       = went_up ? band - 5'd1 : band + 5'd1;
    assign chosen_band      = neighbour_nearer ? band : trial_band;
    assign chosen_count     = neighbour_nearer ? counter_value : trial_count;

    // Band 0 still runs fast, so count it again at fine code 0
    assign below_bottom = chosen_band == '0 && chosen_count > target;

    // Check the end band with its fine code at the end toward the target
    assign end_reached = step == TopEnd ? counter_value >= target : counter_value <= target;

    // Interpolate the target between the kept band and its neighbour:
    // the offset from the target (the first remainder) / spacing of a band
    // step, at most a half, by restoring division in the trim, which is idle
    // meanwhile. The spacing takes the place of the trial count, which the
    // division no longer needs.
    // Each quotient bit adds the band step into the product as it is formed.
    // At an end band the two counts are one band at mid-scale and at its end
    // code, so the scale and the limit are the 511 codes between them.
    assign divided    = trial_count == '0 || (bit_index == '0 && divide_zero) || bit_index == 3'(FractionBits);
    assign move       = limited(product >> FractionBits, end_band ? HalfScale : band_step >> 1);
    assign fine_start = faster ? MidScale + move : MidScale - move;

    // Load the offset on entry to the division, then step once a cycle
    assign divide_load     = phase == Measure && counter_done && !abort && !start &&
                             ((step == Neighbour && !below_bottom) ||
                              ((step == TopEnd || step == BottomEnd) && end_reached));
    assign divide_dividend = step == Neighbour ? distance(chosen_count, target) : distance(trial_count, target);
    assign divide_divisor  = trial_count;
    assign divide_step     = phase == Divide && !divided && !abort && !start;

    // Step the search
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase     <= Idle;
            fine_load <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            fine_load <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;

            if (abort) begin
                phase <= Idle;
            end else if (start) begin
                phase     <= WaitRatio;
                fine_load <= 1'b1;
            end else begin
                case (phase)
                    // Let a new ratio reach the divider
                    WaitRatio: if (ratio_idle || timer == 6'(RatioTimeout)) phase <= Settling;

                    Settling: if (timer == settle && counter_idle) phase <= Measure;

                    Measure: if (counter_done) begin
                        phase <= Settling;
                        case (step)
                            Binary: if (bit_index == '0 && keep && band == 5'd31) fine_load <= 1'b1;

                            Neighbour: begin
                                if (below_bottom) fine_load <= 1'b1;
                                else                                            phase     <= Divide;
                            end

                            TopEnd, BottomEnd: begin
                                if (end_reached) begin
                                    phase <= Divide;
                                end else begin
                                    phase     <= Idle;
                                    fine_load <= 1'b1;
                                    fail      <= 1'b1;
                                end
                            end

                            default: phase <= Idle;
                        endcase
                    end

                    Divide: if (divided) begin
                        phase     <= Idle;
                        fine_load <= 1'b1;
                        done      <= 1'b1;
                    end

                    default: phase <= Idle;
                endcase
            end
        end

    // Keep the codes, counts and the division without reset, since a start
    // loads or clears each before it is read
    always_ff @(posedge clk)
        if (start) begin
            step      <= Binary;
            bit_index <= 3'd4;
            band      <= 5'd16;
            fine      <= MidScale;
            settle    <= SettleFine;
            timer     <= '0;
            product   <= '0;
        end else if (!abort) begin
            case (phase)
                WaitRatio: begin
                    timer <= timer + 6'd1;
                    if (ratio_idle || timer == 6'(RatioTimeout)) timer <= 6'd1;
                end

                Settling: if (timer != settle) timer <= timer + 6'd1;

                Measure: if (counter_done) begin
                    timer  <= 6'd1;
                    settle <= Settle;
                    case (step)
                        // Clear the trial bit of a band that ran fast, and try the next bit
                        Binary: begin
                            trial_count <= counter_value;
                            if (bit_index != '0) begin
                                band      <= (keep ? band : band & ~(5'd1 << bit_index)) | (5'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                            end else if (keep && band == 5'd31) begin
                                step   <= TopEnd;
                                fine   <= FineTop;
                                settle <= SettleFine;
                            end else begin
                                step    <= Neighbour;
                                band    <= keep ? band + 5'd1 : band - 5'd1;
                                went_up <= keep;
                            end
                        end

                        Neighbour: begin
                            if (below_bottom) begin
                                step        <= BottomEnd;
                                trial_count <= chosen_count;
                                band        <= '0;
                                fine        <= '0;
                                settle      <= SettleFine;
                            end else begin
                                band        <= chosen_band;
                                trial_count <= distance(counter_value, trial_count);
                                faster      <= chosen_count < target;
                                end_band    <= 1'b0;
                                product     <= '0;
                            end
                        end

                        TopEnd, BottomEnd: begin
                            if (end_reached) begin
                                trial_count <= distance(counter_value, trial_count);
                                faster      <= step == TopEnd;
                                end_band    <= 1'b1;
                                product     <= '0;
                            end else begin
                                fine <= MidScale;
                            end
                        end

                        default: ;
                    endcase
                end

                // Form one quotient bit a cycle, then start the fine code at
                // the interpolated target, never beyond half a band step (or
                // the end code at an end band)
                Divide: begin
                    if (divided) begin
                        fine <= MidScale;
                    end else begin
                        bit_index <= bit_index + 3'd1;
                        product   <= (product << 1) + (divide_bit ? 15'(end_band ? HalfScale : band_step) : '0);
                    end
                end

                default: ;
            endcase
        end

    function automatic logic [9:0] limited(input logic [14:0] value, input logic [9:0] limit);
        return value > 15'(limit) ? limit : value[9:0];
    endfunction

    function automatic logic [15:0] distance(input logic [15:0] value, input logic [15:0] reference);
        return value > reference ? value - reference : reference - value;
    endfunction

endmodule
