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
    output logic [15:0] count_down
);

    localparam int          Settle = 3;
    localparam logic [33:0] Scale  = 34'(IcpCal) * 34'(GainTarget);

    typedef enum logic [3:0] {
        Idle, SettleUp, MeasureUp, SettleDown, MeasureDown, Prepare, Divide, Finish
    } phase_t;

    phase_t      phase;
    logic [2:0]  timer;
    logic [2:0]  quotient_bit;
    logic [33:0] remainder;
    logic [33:0] divisor;
    logic [5:0]  quotient;

    logic [16:0] sum;
    logic [16:0] difference;
    logic [33:0] numerator;
    logic        usable;

    assign counter_start = (phase == SettleUp || phase == SettleDown) && timer == 3'(Settle) && counter_idle
                           && !abort && !start;

    // Round half up: (Scale x sum + 512 x difference) / (1024 x difference)
    assign sum        = {1'b0, count_up} + {1'b0, count_down};
    assign difference = {1'b0, count_up} - {1'b0, count_down};
    assign numerator  = Scale * 34'(sum) + (34'(difference) << 9);

    // Refuse a difference below 1/64 of the sum, 8 counts at a window of 256.
    // A right pump gives about 27 there, with 2 of quantisation, and anything
    // below the floor would have clamped to 63 anyway. An equal or reversed
    // pair means a pump with no gain or the wrong sign, which no code can mend.
    assign usable = count_up > count_down && (23'(difference) << 6) >= 23'(sum);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= Idle;
            timer        <= '0;
            force_up     <= 1'b0;
            force_down   <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            code         <= '0;
            count_up     <= '0;
            count_down   <= '0;
            quotient_bit <= '0;
            remainder    <= '0;
            divisor      <= '0;
            quotient     <= '0;
        end else begin
            done      <= 1'b0;

            if (abort) begin
                phase      <= Idle;
                fail       <= 1'b0;
                force_up   <= 1'b0;
                force_down <= 1'b0;
            end else if (start) begin
                phase      <= SettleUp;
                fail       <= 1'b0;
                timer      <= '0;
                force_up   <= 1'b1;
                force_down <= 1'b0;
            end else begin
                case (phase)
                    SettleUp: begin
                        if (timer != 3'(Settle)) timer <= timer + 3'd1;
                        else if (counter_idle)    phase <= MeasureUp;
                    end

                    // Turn the pump round once the div domain has stopped counting
                    MeasureUp: if (counter_done) begin
                        count_up   <= counter_value;
                        force_up   <= 1'b0;
                        force_down <= 1'b1;
                        timer      <= '0;
                        phase      <= SettleDown;
                    end

                    SettleDown: begin
                        if (timer != 3'(Settle)) timer <= timer + 3'd1;
                        else if (counter_idle)    phase <= MeasureDown;
                    end

                    MeasureDown: if (counter_done) begin
                        count_down <= counter_value;
                        force_down <= 1'b0;
                        phase      <= Prepare;
                    end

                    // Divide by restoring, one quotient bit a cycle. A quotient of
                    // 64 or more leaves every bit set, which is the clamp to 63.
                    Prepare: begin
                        remainder    <= numerator;
                        divisor      <= 34'(difference) << 15;
                        quotient     <= '0;
                        quotient_bit <= 3'd5;
                        fail         <= !usable;
                        if (usable) phase <= Divide;
                        else        phase <= Finish;
                    end

                    Divide: begin
                        divisor <= divisor >> 1;
                        if (remainder >= divisor) begin
                            remainder              <= remainder - divisor;
                            quotient[quotient_bit] <= 1'b1;
                        end
                        quotient_bit <= quotient_bit - 3'd1;
                        if (quotient_bit == '0) phase <= Finish;
                    end

                    // Keep the old code after a refused pair
                    Finish: begin
                        if (!fail) code <= quotient == '0 ? 6'd1 : quotient;
                        done  <= 1'b1;
                        phase <= Idle;
                    end

                    default: phase <= Idle;
                endcase
            end
        end

endmodule
