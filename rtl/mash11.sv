`timescale 1ns / 1ps

// MASH 1-1 delta-sigma modulator for the divider modulus. The frequency word is
// N_int.alpha with a 20-bit fraction, and a one-LSB pseudo-random dither enters the
// first accumulator so that rational words give no short limit cycle. Each clock
// gives the instantaneous modulus (N_int - 1 to N_int + 2) and the accumulated phase
// error that this modulus leaves on the divider output, in DCO periods, for the DTC.
module mash11 #(
    parameter logic [30:0] SEED = 31'h2545_F491
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [24:0] word,
    output logic [4:0]  modulus,
    output logic [20:0] residual
);

    logic [4:0]  integer_part;
    logic [19:0] fraction;
    logic [19:0] acc1, acc2;
    logic        carry2_last;
    logic [30:0] lfsr;
    logic        stepped;
    logic [4:0]  modulus_reg;

    logic [20:0] sum1, sum2;
    logic        dither;
    logic [4:0]  modulus_next;
    logic [20:0] residual_next;

    assign integer_part = word[24:20];
    assign fraction     = word[19:0];

    // x^31 + x^28 + 1
    assign dither = lfsr[30];

    // Both stages in one step
    assign sum1 = {1'b0, acc1} + {1'b0, fraction} + {20'd0, dither};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};

    assign modulus_next = integer_part + {4'd0, sum1[20]} + {4'd0, sum2[20]} - {4'd0, carry2_last};

    // The phase that this step leaves on FB is acc2(old) - acc2(new) periods, within
    // (-1, 1). We add one period so the DTC code is never negative.
    assign residual_next = 21'h10_0000 + {1'b0, acc2} - {1'b0, sum2[19:0]};

    // Until the first step the divider counts N_int, which keeps the flops on a constant reset
    assign modulus = stepped ? modulus_reg : integer_part;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            lfsr        <= SEED;
            stepped     <= 1'b0;
            modulus_reg <= '0;
            residual    <= 21'h10_0000;
        end else begin
            acc1        <= sum1[19:0];
            acc2        <= sum2[19:0];
            carry2_last <= sum2[20];
            lfsr        <= {lfsr[29:0], lfsr[30] ^ lfsr[27]};
            stepped     <= 1'b1;
            modulus_reg <= modulus_next;
            residual    <= residual_next;
        end
    end

endmodule
