// Integral path for d_cosim

`timescale 1ps / 1ps

// One vector each way, because vlnggen reorders scalar ports and the
// Icarus shim maps the first node of a d_cosim port to the top bit.
// Keep each vector within 32 pins, because the shim holds a port in one 32-bit
// word and hangs once a wider port changes.
module pll_integral_cosim (
    input  logic [17:0] pins_in,
    output logic [31:0] pins_out
);

    // The units carry the top four bits, which stay inside
    /* verilator lint_off UNUSEDSIGNAL */
    logic [9:0] fine;
    /* verilator lint_on UNUSEDSIGNAL */

    pll_integral core (
        .clk       (pins_in[17]),
        .rst_n     (pins_in[16]),
        .enable    (pins_in[15]),
        .early     (pins_in[14]),
        .restart   (pins_in[13]),
        .ki_start  (pins_in[12:10]),
        .ki_floor  (3'd7),
        .fine_init (pins_in[9:0]),
        .fine      (fine),
        .fine_unit (pins_out[31:17]),
        .fine_int  (pins_out[10:1]),
        .ki_lock   (pins_out[0]),
        .fine_sat  (),
        .decision  ()
    );

    // The bank takes the low six bits
    assign pins_out[16:11] = fine[5:0];

endmodule
