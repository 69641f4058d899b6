`timescale 1ns / 1ps

// DTC code from the MASH residual: residual (periods, 20 fraction bits) times the gain
// (DTC LSB per DCO period, 8 fraction bits), rounded and held to the 11-bit range.
module dtc_path (
    input  logic [20:0] residual,
    input  logic [19:0] gain,
    output logic [10:0] code
);

    logic [40:0] product;
    logic [13:0] rounded;

    assign product = residual * gain;
    assign rounded = 14'((product + 41'h800_0000) >> 28);
    assign code = rounded > 14'd2047 ? 11'h7ff : rounded[10:0];

endmodule
