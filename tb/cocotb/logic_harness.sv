`timescale 1ns / 1ps

// hemclock_logic with its outputs packed into one vector, so that the bench reads them
// all with one access per event
module logic_harness (
    input  logic        ckref,
    input  logic        fb,
    input  logic        early,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [56:0] observed
);

    logic [15:0] reg_rdata;
    logic [3:0]  p;
    logic [1:0]  g;
    logic        restart;
    logic [10:0] dtc;
    logic [10:0] fine;
    logic [4:0]  prop;
    logic [4:0]  band;
    logic        locked;
    logic        cal_failed;

    hemclock_logic dut (
        .ckref       (ckref),
        .fb          (fb),
        .early       (early),
        .rst_n       (rst_n),
        .reg_write   (reg_write),
        .reg_address (reg_address),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .p           (p),
        .g           (g),
        .restart     (restart),
        .dtc         (dtc),
        .fine        (fine),
        .prop        (prop),
        .band        (band),
        .locked      (locked),
        .cal_failed  (cal_failed)
    );

    assign observed = {reg_rdata, p, g, restart, dtc, fine, prop, band, locked, cal_failed};

endmodule
