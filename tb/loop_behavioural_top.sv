`timescale 1ns / 1fs

// d_cosim top of the behavioural loop: the logic shell with a behavioural divider.
// Icarus runs once a process, so every Verilog part of the deck sits in this one top.
module loop_behavioural_top (
    input  logic        ckref,
    input  logic        ckv,
    input  logic        early,
    input  logic        rst_n,
    input  logic [3:0]  p_pin,
    output logic        fb,
    output logic [3:0]  p,
    output logic [1:0]  g,
    output logic        restart,
    output logic [10:0] dtc,
    output logic [10:0] fine,
    output logic [4:0]  prop,
    output logic [4:0]  band
);

    loop_cosim logic_shell (
        .ckref   (ckref),
        .fb      (fb),
        .early   (early),
        .rst_n   (rst_n),
        .p       (p),
        .g       (g),
        .restart (restart),
        .dtc     (dtc),
        .fine    (fine),
        .prop    (prop),
        .band    (band)
    );

    divider_model divider (
        .ckv     (ckv),
        .restart (restart),
        .p       (p_pin),
        .fb      (fb)
    );

endmodule
