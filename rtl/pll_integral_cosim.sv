// Integral path for d_cosim

`timescale 1ps / 1ps

// One vector each way, because vlnggen reorders scalar ports and the
// Icarus shim maps the first node of a d_cosim port to the top bit.
module pll_integral_cosim (
    input  logic [17:0] pins_in,
    output logic [36:0] pins_out
);

    pll_integral core (
        .clk       (pins_in[17]),
        .rst_n     (pins_in[16]),
        .enable    (pins_in[15]),
        .early     (pins_in[14]),
        .restart   (pins_in[13]),
        .ki_start  (pins_in[12:10]),
        .ki_floor  (3'd7),
        .fine_init (pins_in[9:0]),
        .fine      (pins_out[21:12]),
        .fine_unit (pins_out[36:22]),
        .fine_int  (pins_out[11:2]),
        .ki_lock   (pins_out[1]),
        .fine_sat  (pins_out[0]),
        .decision  ()
    );

endmodule
