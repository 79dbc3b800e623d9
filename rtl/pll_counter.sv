// Frequency counter

`timescale 1ps / 1ps

// Both edges of the gate pass the same two div flops, so the counted window is
// as long as the gate. The result is read only after its toggle has crossed
// back, when it has been steady for two reference cycles. Keep gate_meta and
// gate_sync together as a synchroniser in the flow.
module pll_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic        div_rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [3:0]  log2_window,
    output logic        idle,
    output logic        done,
    output logic [15:0] value,
    output logic [15:0] count
);

    // A div slower than one edge in 16 reference cycles counts as stopped
    localparam int Timeout = 32;

    typedef enum logic [1:0] {Idle, Open, Wait, Drain} phase_t;

    phase_t      phase;
    logic        gate;
    logic [12:0] remaining;
    logic        done_sync;
    logic        done_seen;
    logic        returned;

    logic        gate_meta;
    logic        gate_sync;
    logic [15:0] running;
    logic        done_toggle;

    assign idle     = phase == Idle;
    assign returned = done_sync != done_seen;

    // The result is valid with done, in the cycle the toggle arrives
    assign done  = phase == Wait && !abort && (returned || remaining == 13'(Timeout - 1));
    assign value = returned ? running : '0;

    // Open the gate for 2^log2_window cycles, then wait for the result. The
    // window's down-count ends at zero and goes on as the time-out's up-count.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase     <= Idle;
            gate      <= 1'b0;
            done_seen <= 1'b0;
            count     <= '0;
        end else begin
            if (done) count <= value;
            case (phase)
                Idle: begin
                    done_seen <= done_sync;
                    if (start && !abort) begin
                        phase <= Open;
                        gate  <= 1'b1;
                    end
                end
                Open: begin
                    done_seen <= done_sync;
                    if (abort) begin
                        phase <= Drain;
                        gate  <= 1'b0;
                    end else if (remaining == '0) begin
                        phase <= Wait;
                        gate  <= 1'b0;
                    end
                end
                Wait, Drain: begin
                    if (returned || remaining == 13'(Timeout - 1)) begin
                        done_seen <= done_sync;
                        phase     <= Idle;
                    end else if (abort) begin
                        phase <= Drain;
                    end
                end
                default: phase <= Idle;
            endcase
        end

    // Time the window and the wait without reset, since the window's length
    // is loaded as the gate opens
    always_ff @(posedge clk)
        case (phase)
            Idle:    remaining <= window(log2_window) - 13'd1;
            Open:    remaining <= abort || remaining == '0 ? '0 : remaining - 13'd1;
            default: remaining <= remaining + 13'd1;
        endcase

    // Count in the div domain, and close the window on the edge that takes
    // the gate's fall out of the synchroniser. The count then holds as the
    // result until the next gate clears it.
    always_ff @(negedge div or negedge div_rst_n)
        if (!div_rst_n) begin
            gate_meta   <= 1'b0;
            gate_sync   <= 1'b0;
            done_toggle <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            if (gate_sync && !gate_meta) done_toggle <= ~done_toggle;
        end

    // Keep the count without reset, since every window clears it first and
    // the reference side reads it only after its toggle
    always_ff @(negedge div)
        if (gate_sync) begin
            if (running != 16'hffff) running <= running + 16'd1;
        end else if (gate_meta) begin
            running <= '0;
        end

    // Return the result
    pll_sync done_synchroniser (
        .clk, .rst_n, .d(done_toggle), .q(done_sync)
    );

    function automatic logic [12:0] window(input logic [3:0] log2);
        logic [3:0] clamped;
        clamped = log2 < 4'd2 ? 4'd2 : (log2 > 4'd12 ? 4'd12 : log2);
        return 13'd1 << clamped;
    endfunction

endmodule
