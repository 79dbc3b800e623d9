// Start-up sequencer

`timescale 1ps / 1ps

module pll_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        auto_recal,
    input  logic        manual,
    input  logic        divn_write,
    input  logic [4:0]  divn,
    input  logic [4:0]  divn_old,
    input  logic [3:0]  band_log2_setting,
    input  logic [3:0]  trim_log2_setting,
    input  logic [9:0]  band_step_setting,
    input  logic [2:0]  ki_acquire_setting,
    input  logic [2:0]  ki_lock_setting,
    input  logic [3:0]  lock_log2_setting,
    input  logic [3:0]  lock_tolerance_setting,
    input  logic        band_write,
    input  logic        icp_write,
    input  logic        fine_write,
    input  logic [9:0]  code_value,
    input  logic        ratio_idle,

    input  logic        counter_idle,
    input  logic        counter_done,
    input  logic [15:0] counter_value,
    output logic        counter_start,
    output logic        counter_abort,
    output logic [3:0]  counter_log2,

    input  logic [9:0]  fine_int,
    input  logic        fine_sat,
    input  logic        decision,
    input  logic        ki_lock,
    output logic        integral_enable,
    output logic        integral_restart,
    output logic [9:0]  fine_init,
    output logic [2:0]  ki_start,
    output logic [2:0]  ki_floor,

    output logic        bias_en,
    output logic        osc_en,
    output logic        pfd_en,
    output logic        cp_en,
    output logic        force_up,
    output logic        force_dn,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic        oe,
    output logic        lock,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  state_code,
    output logic [15:0] trim_up,
    output logic [15:0] trim_down
);

    // 25 reference cycles, 100 ns at 250 MHz
    localparam int         BiasCycles = 25;
    localparam logic [5:0] IcpCal     = 6'd6;
    localparam logic [9:0] MidScale   = 10'd512;
    localparam logic [9:0] FineTop    = 10'd1023;
    // Trim windows below 256 cycles leave the count difference within a few
    // counts of its quantisation, and the code then spreads over 15 to 63
    localparam logic [3:0] TrimLog2Floor = 4'd8;
    // Cycles from the ratio handshake's end to the first decision on the new
    // ratio at the accumulator: the divided cycle, the sampler and two flops
    localparam logic [2:0] RatioLatency = 3'd4;
    // Twice the 1 us relock budget. A phase error that passes div's high time
    // reads the wrong way and can hold the loop off frequency, and loss of
    // lock is armed only in lock, so nothing else ends such an acquisition.
    localparam logic [8:0] RelockLimit  = 9'd500;
    // Hold the accumulator this long when acquisition follows a band search,
    // while the PFD pulls in a phase error of up to half a period. Decisions
    // taken then follow the phase transient and the trim's stale decision,
    // and each sign change among them would halve the gain before the slew.
    localparam logic [3:0] AcquireHold  = 4'd8;

    typedef enum logic [3:0] {
        Off        = 4'd0,
        BiasWait   = 4'd1,
        BandSearch = 4'd2,
        Trim       = 4'd3,
        Acquire    = 4'd4,
        Failed     = 4'd6,
        Manual     = 4'd7
    } state_t;

    state_t     state;
    state_t     next_state;
    logic [8:0] timer;
    logic       full;
    logic       full_next;
    logic       start_search;

    logic [3:0] band_log2;
    logic [2:0] trim_log2;
    logic [9:0] band_step;
    logic [3:0] lock_log2;
    logic [3:0] lock_tolerance;

    logic [4:0] band_code;
    logic       band_up;
    logic       band_pending;
    logic [1:0] holdoff;
    logic       ratio_step;
    logic       ratio_jump;
    logic       at_top;
    logic       at_bottom;
    logic       step_up;
    logic       step_down;
    logic       saturated;
    logic       restart_pending;
    logic       ratio_up;
    logic       ratio_down;
    logic [2:0] restart_timer;

    logic       search_start;
    logic       search_counter_start;
    logic [4:0] search_band;
    logic [9:0] search_fine;
    logic [9:0] search_fine_start;
    logic       search_fine_load;
    logic       search_done;
    logic       search_fail;
    logic       trim_start;
    logic       divide_load;
    logic       divide_step;
    logic [15:0] divide_dividend;
    logic [15:0] divide_divisor;
    logic       divide_bit;
    logic       divide_zero;
    logic       trim_counter_start;
    logic       trim_done;
    logic       trim_fail;
    logic [5:0] trim_code;
    logic       lock_counter_start;
    logic       lock_active;
    logic       band_move;
    logic       lock_lost;
    logic       relock_armed;
    logic       relock_expired;
    logic [3:0] hold_timer;
    logic       acquire_start;

    // Classify a DIVN write. Only a change of one or none from a declared lock
    // is a step, because the band and the feed-forward hold for the ratio of
    // that lock. A second write before lock would be judged against a ratio
    // the loop never reached, so it searches the bands again.
    assign ratio_step = divn_write && lock && (divn == divn_old || divn == divn_old + 5'd1 || divn + 5'd1 == divn_old);
    assign ratio_jump = divn_write && !ratio_step;

    // Choose the next state
    always_comb begin
        next_state   = state;
        full_next    = full;
        start_search = 1'b0;

        if (!enable) begin
            next_state = Off;
        end else begin
            case (state)
                Off: next_state = BiasWait;

                BiasWait: if (timer == 9'(BiasCycles - 1)) begin
                    if (manual) begin
                        next_state = Manual;
                    end else begin
                        next_state   = BandSearch;
                        full_next    = 1'b1;
                        start_search = 1'b1;
                    end
                end

                // A DIVN write restarts the calibration with the new ratio
                BandSearch, Trim: begin
                    if (manual) begin
                        next_state = Manual;
                    end else if (divn_write) begin
                        next_state   = BandSearch;
                        start_search = 1'b1;
                    end else if (state == BandSearch && search_fail) begin
                        next_state = Failed;
                    end else if (state == BandSearch && search_done) begin
                        if (full) next_state = Trim;
                        else      next_state = Acquire;
                    end else if (state == Trim && trim_done && trim_fail) begin
                        next_state = Failed;
                    end else if (state == Trim && trim_done) begin
                        next_state = Acquire;
                    end
                end

                // Search the bands again after a jump of more than one, keeping the pump code
                Acquire: begin
                    if (manual) begin
                        next_state = Manual;
                    end else if (ratio_jump) begin
                        next_state   = BandSearch;
                        full_next    = 1'b0;
                        start_search = 1'b1;
                    end else if (relock_expired || (lol && auto_recal)) begin
                        next_state   = BandSearch;
                        full_next    = auto_recal;
                        start_search = 1'b1;
                    end
                end

                Failed: begin
                    if (manual) begin
                        next_state = Manual;
                    end else if (divn_write) begin
                        next_state   = BandSearch;
                        full_next    = 1'b1;
                        start_search = 1'b1;
                    end
                end

                Manual: if (!manual) begin
                    next_state   = BandSearch;
                    full_next    = 1'b1;
                    start_search = 1'b1;
                end

                default: next_state = Off;
            endcase
        end
    end

    // Enter acquisition
    assign acquire_start = next_state == Acquire && state != Acquire;

    // Watch for lock after a DIVN write or a calibration
    assign relock_expired = state == Acquire && relock_armed && !lock && timer == RelockLimit;
    assign lol            = lock_lost || relock_expired;

    // Share the counter among its users
    assign search_start  = start_search;
    assign trim_start    = state == BandSearch && next_state == Trim;
    assign lock_active   = state == Acquire && next_state == Acquire;
    assign counter_abort = next_state != state || start_search;

    always_comb
        case (state)
            BandSearch: begin
                counter_start = search_counter_start;
                counter_log2  = band_log2;
            end
            Trim: begin
                counter_start = trim_counter_start;
                counter_log2  = {1'b1, trim_log2};
            end
            Acquire: begin
                counter_start = lock_counter_start;
                counter_log2  = lock_log2;
            end
            default: begin
                counter_start = 1'b0;
                counter_log2  = band_log2;
            end
        endcase

    // Step the band when the fine code saturates
    assign at_top    = fine_int == FineTop;
    assign at_bottom = fine_int == '0;
    assign step_up   = at_top && band_code != 5'd31;
    assign step_down = at_bottom && band_code != '0;
    assign saturated = state == Acquire && fine_sat && !(step_up || step_down);
    assign band_move = lock_active && fine_sat && holdoff == '0 && (step_up || step_down);

    assign band = state == BandSearch ? search_band : band_code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state            <= Off;
            full             <= 1'b1;
            band_code        <= 5'd16;
            band_pending     <= 1'b0;
            holdoff          <= '0;
            icp              <= 6'd21;
            fine_init        <= MidScale;
            integral_restart <= 1'b0;
            integral_enable  <= 1'b0;
            bias_en          <= 1'b0;
            osc_en           <= 1'b0;
            pfd_en           <= 1'b0;
            cp_en            <= 1'b0;
            oe               <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            restart_pending  <= 1'b0;
            restart_timer    <= '0;
            relock_armed     <= 1'b0;
        end else begin
            state <= next_state;
            full  <= full_next;

            // Enables follow the next state
            bias_en         <= next_state != Off;
            osc_en          <= next_state != Off && next_state != BiasWait;
            pfd_en          <= next_state == Acquire || next_state == Manual;
            cp_en           <= next_state == Trim || next_state == Acquire || next_state == Manual;
            integral_enable <= next_state == Acquire && state == Acquire && hold_timer == '0;

            // Clear the flags at the start of a calibration
            if (start_search) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end

            // Keep the searched band
            if (state == BandSearch && next_state != BandSearch) band_code <= search_band;

            // Set the failure only on entry to Failed, so a restart in the same cycle keeps it clear
            if (next_state == Failed && state != Failed) cal_fail <= 1'b1;
            if (acquire_start) cal_done <= 1'b1;

            // Pump code
            if (trim_start)                  icp <= IcpCal;
            if (trim_done && !trim_fail && state == Trim) icp <= trim_code;

            // Codes written in manual mode
            if (manual && band_write) band_code <= code_value[4:0];
            if (manual && icp_write)  icp       <= code_value[5:0];

            // Load the integral path
            integral_restart <= 1'b0;
            band_pending     <= 1'b0;
            holdoff          <= holdoff == '0 ? '0 : holdoff - 2'd1;
            // A search without trim loads mid-scale on the edge that ends it,
            // so the start of acquisition takes precedence over that load
            if (acquire_start) begin
                integral_restart <= 1'b1;
                fine_init        <= search_fine_start;
            end else if (search_fine_load) begin
                integral_restart <= 1'b1;
                fine_init        <= search_fine;
            end else if (lock_active && restart_pending && restart_timer == RatioLatency) begin
                // Move the fine code half a band step with the ratio, because the
                // proportional path reaches only about 4.5% above rest, short of
                // the 8.3% from N = 12 to 13, and a lag past div's low time reads
                // as a lead
                integral_restart <= 1'b1;
                fine_init        <= ratio_up ? add_step(fine_int, band_step >> 1) :
                                    ratio_down ? subtract_step(fine_int, band_step >> 1) : fine_int;
            end else if (band_move) begin
                // Move the band and the fine code together on the load edge
                integral_restart <= 1'b1;
                band_pending     <= 1'b1;
                holdoff          <= 2'd3;
                fine_init        <= step_up ? subtract_step(fine_int, band_step) : add_step(fine_int, band_step);
            end else if (manual && fine_write) begin
                integral_restart <= 1'b1;
                fine_init        <= code_value;
            end
            if (band_pending) band_code <= band_up ? band_code + 5'd1 : band_code - 5'd1;

            // Restart the gain once decisions on the new ratio reach the
            // accumulator, because earlier ones would halve it at once
            if (!lock_active || (restart_pending && restart_timer == RatioLatency)) begin
                restart_pending <= 1'b0;
                restart_timer   <= '0;
            end else if (restart_pending && ratio_idle) begin
                restart_timer <= restart_timer + 3'd1;
            end
            if (state == Acquire && ratio_step) begin
                restart_pending <= 1'b1;
                restart_timer   <= '0;
            end

            // Arm the watchdog at a DIVN write and at the start of acquisition,
            // time only acquisition without lock
            if ((enable && !manual && divn_write) || acquire_start)
                relock_armed <= 1'b1;
            else if (!enable || manual || lock)
                relock_armed <= 1'b0;

            // oe rises at lock and falls on loss of lock or outside acquisition.
            // Lock is already low in the cycle after either, so its level can
            // stand for its rising edge.
            if (next_state != Acquire || lol) oe <= 1'b0;
            else if (lock)                     oe <= 1'b1;
        end

    // Keep the settings, step directions and timers without reset, since
    // each is loaded before it is read
    always_ff @(posedge clk) begin
        // Take the settings at the start of a calibration. The trim's log2
        // lies in 8..12, so its top bit is not kept.
        if (start_search) begin
            band_log2      <= clamp_log2(band_log2_setting);
            trim_log2      <= 3'(trim_log2_setting < TrimLog2Floor ? TrimLog2Floor : clamp_log2(trim_log2_setting));
            band_step      <= band_step_setting;
            ki_start       <= ki_acquire_setting;
            ki_floor       <= ki_lock_setting;
            lock_log2      <= clamp_log2(lock_log2_setting);
            lock_tolerance <= lock_tolerance_setting;
        end

        // Time the hold at the start of acquisition
        if (acquire_start)         hold_timer <= AcquireHold;
        else if (hold_timer != '0) hold_timer <= hold_timer - 4'd1;

        // Time the bias wait, then acquisition without lock for the watchdog.
        // The timer clears in the off state, which always precedes the wait.
        if (state == BiasWait)                                    timer <= timer + 9'd1;
        else if (divn_write || state != Acquire || !relock_armed) timer <= '0;
        else if (timer != RelockLimit)                            timer <= timer + 9'd1;

        // Note the direction of a ratio step and of a band step
        if (state == Acquire && ratio_step) begin
            ratio_up   <= divn == divn_old + 5'd1;
            ratio_down <= divn + 5'd1 == divn_old;
        end
        if (band_move) band_up <= step_up;
    end

    assign state_code = state == Acquire && lock ? 4'd5 : state;

    pll_band_search search (
        .clk, .rst_n,
        .start         (search_start),
        .abort         (state == BandSearch && next_state != BandSearch),
        .log2_window   (band_log2),
        .band_step,
        .ratio_idle,
        .counter_idle,
        .counter_done,
        .counter_value,
        .counter_start (search_counter_start),
        .band          (search_band),
        .fine          (search_fine),
        .fine_load     (search_fine_load),
        .fine_start    (search_fine_start),
        .done          (search_done),
        .fail          (search_fail),
        .divide_load, .divide_step, .divide_dividend, .divide_divisor, .divide_bit, .divide_zero
    );

    pll_trim #(.IcpCal(IcpCal)) trim (
        .clk, .rst_n,
        .start         (trim_start),
        .abort         (state == Trim && next_state != Trim),
        .counter_idle,
        .counter_done,
        .counter_value,
        .counter_start (trim_counter_start),
        .force_up,
        .force_down    (force_dn),
        .done          (trim_done),
        .fail          (trim_fail),
        .code          (trim_code),
        .count_up      (trim_up),
        .count_down    (trim_down),
        .search_load     (divide_load),
        .search_step     (divide_step),
        .search_dividend (divide_dividend),
        .search_divisor  (divide_divisor),
        .search_bit      (divide_bit),
        .search_zero     (divide_zero)
    );

    pll_lock lock_detector (
        .clk, .rst_n,
        .active        (lock_active),
        .clear         (divn_write),
        .log2_window   (lock_log2),
        .tolerance     (lock_tolerance),
        .ki_lock,
        .fine_int,
        .decision,
        .saturated,
        .counter_idle,
        .counter_done,
        .counter_value,
        .counter_start (lock_counter_start),
        .lock,
        .lol           (lock_lost)
    );

    function automatic logic [3:0] clamp_log2(input logic [3:0] log2);
        return log2 < 4'd2 ? 4'd2 : (log2 > 4'd12 ? 4'd12 : log2);
    endfunction

    function automatic logic [9:0] subtract_step(input logic [9:0] code, input logic [9:0] step);
        return code > step ? code - step : '0;
    endfunction

    function automatic logic [9:0] add_step(input logic [9:0] code, input logic [9:0] step);
        return {1'b0, code} + {1'b0, step} > 11'd1023 ? FineTop : code + step;
    endfunction

endmodule
