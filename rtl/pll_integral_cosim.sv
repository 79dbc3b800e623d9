// Integral path for d_cosim

`timescale 1ps / 1ps

// Vectors only, because vlnggen reorders scalar ports and the Icarus shim
// maps the first node of a d_cosim port to the top bit. The shim keeps 32
// bits of a port and hangs on a wider one, so the units leave on a port of
// their own, declared first, and the nodes follow the 37-bit concatenation
// {fine_unit, fine, fine_int, ki_lock, fine_sat}.
module pll_integral_cosim (
    input  logic [17:0] pins_in,
    output logic [14:0] pins_unit,
    output logic [21:0] pins_out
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
        .fine_unit (pins_unit),
        .fine_int  (pins_out[11:2]),
        .ki_lock   (pins_out[1]),
        .fine_sat  (pins_out[0]),
        .decision  ()
    );

endmodule
