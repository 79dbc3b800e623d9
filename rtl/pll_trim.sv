// Pump trim

`timescale 1ps / 1ps

module pll_trim #(
    parameter logic [5:0] IcpCal     = 6'd6,
    // Target of the measured gain (up - down) / (up + down), scaled to the
    // code, in units of 1/1024. Over the forced points, about 60 mV either
    // side of rest, the 32-band ring is close to linear in vctl, and the
    // measured gain reads 0.98 times the loop's small-signal G at tt and ff
    // and 0.92 at ss (model fits). 225 (0.22) sets G near 0.22 at tt and ff
    // and 0.24 at ss. Lower targets leave relock at the edge of its 1 us,
    // higher ones take the bandwidth at ss past 13 MHz.
    parameter int         GainTarget = 225
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        counter_idle,
    input  logic        counter_done,
    input  logic [15:0] counter_value,
    output logic        counter_start,
    output logic        force_up,
    output logic        force_down,
    output logic        done,
    output logic        fail,
    output logic [5:0]  code,
    output logic [15:0] count_up,
    output logic [15:0] count_down,

    // The band search borrows the division while the trim is idle. The
    // defaults leave it unused where the trim stands alone.
    input  logic        search_load     = 1'b0,
    input  logic        search_step     = 1'b0,
    input  logic [15:0] search_dividend = '0,
    input  logic [15:0] search_divisor  = '0,
    output logic        search_bit,
    output logic        search_zero
);

    localparam int          Settle = 3;
    localparam logic [33:0] Scale  = 34'(IcpCal) * 34'(GainTarget);

    typedef enum logic [3:0] {
        Idle, SettleUp, MeasureUp, SettleDown, MeasureDown, Prepare, Divide, Finish
    } phase_t;

    phase_t      phase;
    logic [2:0]  timer;
    logic [15:0] remainder;

    logic [16:0] sum;
    logic [16:0] difference;
    logic [23:0] dividend;
    logic        usable;
    logic        clamped;
    logic [16:0] divisor;
    logic [16:0] shifted;
    logic        subtract;

    assign counter_start = (phase == SettleUp || phase == SettleDown) && timer == 3'(Settle) && counter_idle
                           && !abort && !start;

    // Round half up: (Scale x sum + 512 x difference) / (1024 x difference).
    // The quotient's 1024 is taken from the dividend, whose low bits cannot
    // change it.
    assign sum        = {1'b0, count_up} + {1'b0, count_down};
    assign difference = {1'b0, count_up} - {1'b0, count_down};
    assign dividend   = 24'((Scale * 34'(sum) + (34'(difference) << 9)) >> 10);

    // Refuse a difference below 1/64 of the sum, 8 counts at a window of 256.
    // A right pump gives about 27 there, with 2 of quantisation, and anything
    // below the floor would have clamped to 63 anyway. An equal or reversed
    // pair means a pump with no gain or the wrong sign, which no code can mend.
    assign usable = count_up > count_down && (23'(difference) << 6) >= 23'(sum);

    // Clamp a quotient of 64 or more to 63, and keep the division's six
    // cycles so that the trim lasts as long either way
    assign clamped = 18'(dividend >> 6) >= 18'(difference);

    // Restoring step. The remainder stays below the difference, which fits
    // in 16 bits once the pair is usable, and the code register shifts out
    // the dividend's low bits as the quotient bits shift in. The band
    // search shifts in zeros.
    assign divisor  = search_step ? {1'b0, search_divisor} : difference;
    assign shifted  = {remainder, search_step ? 1'b0 : code[5]};
    assign subtract = shifted >= divisor;

    assign search_bit  = subtract;
    assign search_zero = remainder == '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase      <= Idle;
            force_up   <= 1'b0;
            force_down <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            count_up   <= '0;
            count_down <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase      <= Idle;
                fail       <= 1'b0;
                force_up   <= 1'b0;
                force_down <= 1'b0;
            end else if (start) begin
                phase      <= SettleUp;
                fail       <= 1'b0;
                force_up   <= 1'b1;
                force_down <= 1'b0;
            end else begin
                case (phase)
                    SettleUp: if (timer == 3'(Settle) && counter_idle) phase <= MeasureUp;

                    // Turn the pump round once the div domain has stopped counting
                    MeasureUp: if (counter_done) begin
                        count_up   <= counter_value;
                        force_up   <= 1'b0;
                        force_down <= 1'b1;
                        phase      <= SettleDown;
                    end

                    SettleDown: if (timer == 3'(Settle) && counter_idle) phase <= MeasureDown;

                    MeasureDown: if (counter_done) begin
                        count_down <= counter_value;
                        force_down <= 1'b0;
                        phase      <= Prepare;
                    end

                    Prepare: begin
                        fail <= !usable;
                        if (usable) phase <= Divide;
                        else        phase <= Finish;
                    end

                    Divide: if (timer == '0) phase <= Finish;

                    Finish: begin
                        done  <= 1'b1;
                        phase <= Idle;
                    end

                    default: phase <= Idle;
                endcase
            end
        end

    // Time the settling, divide and set the code, without reset, since each
    // is loaded before it is read. A refused pair keeps the old code, and
    // the code is valid only with done.
    always_ff @(posedge clk)
        if (search_load) begin
            remainder <= search_dividend;
        end else if (search_step) begin
            remainder <= subtract ? 16'(shifted - divisor) : shifted[15:0];
        end else if (start || phase == MeasureUp || phase == MeasureDown) begin
            timer <= '0;
        end else if (phase == SettleUp || phase == SettleDown) begin
            if (timer != 3'(Settle)) timer <= timer + 3'd1;
        end else if (phase == Prepare) begin
            timer     <= 3'd5;
            remainder <= dividend[21:6];
            if (usable) code <= clamped ? 6'd63 : dividend[5:0];
        end else if (phase == Divide) begin
            timer <= timer - 3'd1;
            if (!clamped) begin
                remainder <= subtract ? 16'(shifted - divisor) : shifted[15:0];
                code      <= {code[4:0], subtract};
            end
        end else if (phase == Finish && !fail && code == '0) begin
            code <= 6'd1;
        end

endmodule
