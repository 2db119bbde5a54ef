// calsearch with its ports gathered into vectors of at most 32 bits, for ngspice's d_cosim on Icarus.
`timescale 1ns / 1ps
module calsearch_pins (
    input  logic [22:0] pins_in,       // {clk, rst_n, start, log2n, fine, q}
    output logic [17:0] status,        // {cal, fineb, out_of_range, done}
    output logic [24:0] tpb_high,      // tpb[74:50], slices 15 to 11
    output logic [24:0] tpb_middle,    // tpb[49:25]
    output logic [24:0] tpb_low,       // tpb[24:0]
    output logic [24:0] tnb_high,
    output logic [24:0] tnb_middle,
    output logic [24:0] tnb_low
);

    // Icarus's bridge reads 32 bits of a port, and a wider port stalls the simulation.
    calsearch search (
        .clk          (pins_in[22]),
        .rst_n        (pins_in[21]),
        .start        (pins_in[20]),
        .log2n        (pins_in[19:16]),
        .fine         (pins_in[15]),
        .q            (pins_in[14:0]),
        .cal          (status[17]),
        .fineb        (status[16]),
        .tpb          ({tpb_high, tpb_middle, tpb_low}),
        .tnb          ({tnb_high, tnb_middle, tnb_low}),
        .out_of_range (status[15:1]),
        .done         (status[0])
    );

endmodule
