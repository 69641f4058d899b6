`timescale 1ns / 1ps

// Two-flop synchroniser for a level
module sync2 #(
    parameter logic RESET = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= RESET;
            out   <= RESET;
        end else begin
            first <= in;
            out   <= first;
        end
    end

endmodule
