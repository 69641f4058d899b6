`timescale 1ns / 1ps

// Proportional-integral filter of the bang-bang loop. Each sign taken on CKL moves the
// integral by Ki and sets the proportional offset to +-Kp, and both codes change on that
// same edge. In the acquisition gears the step is too large for the proportional bank,
// so it is added to the fine code and halves with each gear until tracking starts.
module pi_filter #(
    parameter int TRACK_GEAR = 8,
    // Ki is the proportional step over 2^KI_SHIFT, in frequency
    parameter int KI_SHIFT = 5,
    // Proportional unit over fine LSB, Q10 (12 kHz / 55 kHz)
    parameter int PROP_UNIT_Q10 = 223
) (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic        early,
    input  logic        hold,
    input  logic [3:0]  gear,
    input  logic [3:0]  kp,
    input  logic [10:0] acq_step,
    input  logic [10:0] fine_preset,
    output logic [10:0] fine,
    output logic [4:0]  prop
);

    localparam int FRACTION = 10;
    localparam logic [20:0] FULL_SCALE = {11'h7ff, 10'h3ff};

    logic        closed;
    logic [20:0] integral;
    logic [10:0] fine_reg;
    logic [4:0]  prop_reg;

    logic        tracking;
    logic [10:0] step;
    logic [20:0] ki;
    logic [20:0] integral_base;
    logic [21:0] integral_sum;
    logic [20:0] integral_next;
    logic [11:0] fine_sum;
    logic [10:0] fine_next;
    logic [4:0]  prop_next;

    assign tracking = gear >= TRACK_GEAR[3:0];

    // Gear steps
    assign step = tracking ? 11'd0 : acq_step >> gear;
    assign ki = tracking ? 21'(({17'd0, kp} * PROP_UNIT_Q10) >> KI_SHIFT)
                         : 21'({10'd0, step} << (FRACTION - KI_SHIFT));

    // Integral path, saturating at both ends
    assign integral_base = closed ? integral : {fine_preset, 10'h200};
    assign integral_sum  = early ? {1'b0, integral_base} - {1'b0, ki}
                                 : {1'b0, integral_base} + {1'b0, ki};
    assign integral_next = !integral_sum[21] ? integral_sum[20:0] : early ? '0 : FULL_SCALE;

    // Proportional path
    assign fine_sum = early ? {1'b0, integral_next[20:FRACTION]} - {1'b0, step}
                            : {1'b0, integral_next[20:FRACTION]} + {1'b0, step};
    assign fine_next = !fine_sum[11] ? fine_sum[10:0] : early ? '0 : 11'h7ff;
    assign prop_next = !tracking ? 5'd16 : early ? 5'd16 - {1'b0, kp} : 5'd16 + {1'b0, kp};

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            closed   <= 1'b0;
            integral <= '0;
            fine_reg <= '0;
            prop_reg <= 5'd16;
        end else if (!hold) begin
            closed   <= 1'b1;
            integral <= integral_next;
            fine_reg <= fine_next;
            prop_reg <= prop_next;
        end
    end

    // Presets drive the bank until the first update
    assign fine = closed ? fine_reg : fine_preset;
    assign prop = closed ? prop_reg : 5'd16;

endmodule
