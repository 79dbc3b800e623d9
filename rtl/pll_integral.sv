// PLL integral path

`timescale 1ps / 1ps

module pll_integral (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,
    input  logic [9:0]  fine_init,
    input  logic [2:0]  ki_start,
    input  logic [2:0]  ki_floor,
    input  logic        restart,
    output logic [9:0]  fine,
    output logic [14:0] fine_unit,
    output logic [9:0]  fine_int,
    output logic        ki_lock,
    output logic        fine_sat,
    output logic        decision
);

    // Gain in units of 1/64 LSB, 512 shifted right once per sign change
    localparam logic [9:0]  AcquireGain = 10'd512;
    localparam logic [15:0] FullScale   = 16'hffff;

    logic        early_retimed;
    logic        last_decision;
    logic        have_decision;
    logic        loaded;
    logic [2:0]  gain_shift;
    logic [15:0] accumulator;
    logic [5:0]  modulator_error;
    logic [9:0]  fine_code;
    (* keep *) logic [14:0] unit_code;

    logic        load;
    logic        sign_change;
    logic [2:0]  next_shift;
    logic [9:0]  gain;
    logic        clipped;
    logic [15:0] stepped;
    logic [15:0] next_accumulator;
    logic [6:0]  modulator_sum;
    logic [9:0]  next_integer;
    logic [9:0]  next_code;

    // Thermometer of the top four code bits, unit k high above k
    function automatic logic [14:0] units(input logic [3:0] top);
        for (int k = 0; k < 15; k++) units[k] = top > k[3:0];
    endfunction

    // Retime the sampler decision on the falling edge, 2 ns from the edge
    // that moves it whatever the clock tree adds, then pass it to the rising
    // edge, so the code still moves two cycles after the sampling edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) early_retimed <= 1'b0;
        else        early_retimed <= early;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) decision <= 1'b0;
        else        decision <= early_retimed;

    // Halve the gain on a sign change
    assign load        = restart || !loaded;
    assign sign_change = have_decision && (decision != last_decision);
    assign next_shift  = (sign_change && gain_shift < ki_floor) ? gain_shift + 3'd1 : gain_shift;
    assign gain        = AcquireGain >> next_shift;

    // Step and clamp the accumulator
    always_comb begin
        clipped = 1'b0;
        if (decision) begin
            if (accumulator < {6'd0, gain}) begin
                stepped = '0;
                clipped = 1'b1;
            end else begin
                stepped = accumulator - {6'd0, gain};
            end
        end else begin
            if (accumulator > FullScale - {6'd0, gain}) begin
                stepped = FullScale;
                clipped = 1'b1;
            end else begin
                stepped = accumulator + {6'd0, gain};
            end
        end
    end

    always_comb begin
        if (load)        next_accumulator = {fine_init, 6'd0};
        else if (enable) next_accumulator = stepped;
        else             next_accumulator = accumulator;
    end

    // Dither the fraction into the integer code
    assign modulator_sum = {1'b0, modulator_error} + {1'b0, next_accumulator[5:0]};
    assign next_integer  = next_accumulator[15:6];

    // Hold the top code instead of wrapping to zero
    assign next_code = load                                             ? fine_init :
                       (modulator_sum[6] && next_integer != 10'd1023) ? next_integer + 10'd1 :
                                                                        next_integer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loaded        <= 1'b0;
            gain_shift    <= '0;
            have_decision <= 1'b0;
            fine_sat      <= 1'b0;
        end else begin
            loaded <= 1'b1;

            if (load) begin
                gain_shift    <= ki_start;
                have_decision <= 1'b0;
                fine_sat      <= 1'b0;
            end else begin
                if (enable) begin
                    gain_shift    <= next_shift;
                    have_decision <= 1'b1;
                end
                fine_sat <= enable && clipped;
            end
        end
    end

    // Keep the accumulator, the modulator and the last decision without
    // reset, because the first edge after reset loads them, and the outputs
    // show fine_init until then
    always_ff @(posedge clk) begin
        accumulator <= next_accumulator;

        fine_code <= next_code;

        // Load the units from the next code on the same edge as the binary
        // bits. Decoding the code after its flops would let a carry glitch
        // other units.
        unit_code <= units(next_code[9:6]);

        if (load) begin
            modulator_error <= '0;
        end else begin
            if (enable) last_decision <= decision;
            modulator_error <= modulator_sum[5:0];
        end
    end

    // Show fine_init until the first edge after reset loads it, because a
    // register cannot take a reset value from a port.
    assign fine      = loaded ? fine_code : fine_init;
    assign fine_unit = loaded ? unit_code : units(fine_init[9:6]);
    assign fine_int  = loaded ? accumulator[15:6] : fine_init;
    assign ki_lock   = gain_shift >= ki_floor;

endmodule
