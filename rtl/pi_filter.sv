`timescale 1ns / 1ps

// Proportional-integral filter of the bang-bang loop. Each sign taken on CKL moves the
// integral by Ki and sets the proportional offset to +-Kp, and both codes change on that
// same edge. In the acquisition gears the step is too large for the proportional bank,
// so it is added to the fine code and halves with each gear until tracking starts.
// A slip in acquisition moves the integral by one more gear-start step towards the
// reference. Opening the loop puts both codes back to their presets.
module pi_filter #(
    parameter int TRACK_GEAR = 8,
    // Proportional unit over fine LSB, Q10 (12 kHz / 55 kHz)
    parameter int PROP_UNIT_Q10 = 223
) (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic        early,
    input  logic        hold,
    input  logic        open_loop,
    input  logic [3:0]  gear,
    input  logic [3:0]  kp,
    // Ki is the proportional step over 2^ki_shift, in frequency
    input  logic [2:0]  ki_shift,
    input  logic [10:0] acq_step,
    input  logic [10:0] fine_preset,
    // Frequency aid, in fine LSB
    input  logic        aid_down,
    input  logic        aid_up,
    input  logic [10:0] aid_step,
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
    logic [20:0] integral_held;
    logic [21:0] aid_amount;
    logic [21:0] raised;
    logic [21:0] lowered;
    logic [20:0] integral_base;
    logic [21:0] integral_sum;
    logic [20:0] integral_next;
    logic [21:0] fine_step;
    logic signed [23:0] fine_sum;
    logic [10:0] fine_next;
    logic [4:0]  prop_next;

    assign tracking = gear >= TRACK_GEAR[3:0];

    // Gear steps
    assign step = tracking ? 11'd0 : acq_step >> gear;
    assign ki = tracking ? 21'(({17'd0, kp} * PROP_UNIT_Q10) >> ki_shift)
                         : 21'({10'd0, step} << (4'(FRACTION) - {1'b0, ki_shift}));

    // Frequency aid, saturating at both ends. It comes from registers at CKL, so the
    // extra adder sits ahead of the sign's path, not in it.
    assign integral_held = closed ? integral : {fine_preset, 10'h200};
    assign aid_amount    = {1'b0, aid_step, 10'd0};
    assign raised        = {1'b0, integral_held} + aid_amount;
    assign lowered       = {1'b0, integral_held} - aid_amount;
    assign integral_base = aid_up   ? (raised[21] ? FULL_SCALE : raised[20:0])
                         : aid_down ? (lowered[21] ? 21'd0 : lowered[20:0])
                         : integral_held;

    // Integral path, saturating at both ends
    assign integral_sum  = early ? {1'b0, integral_base} - {1'b0, ki}
                                 : {1'b0, integral_base} + {1'b0, ki};
    assign integral_next = !integral_sum[21] ? integral_sum[20:0] : early ? '0 : FULL_SCALE;

    // Proportional path. The step goes in with Ki, in one adder beside the integral's, so
    // the sign does not pass two carry chains. Where the integral saturates, the fine code
    // saturates the same way, so the result equals adding the step to integral_next.
    assign fine_step = {1'b0, ki} + {1'b0, step, 10'd0};
    assign fine_sum  = early ? $signed({3'b0, integral_base}) - $signed({2'b0, fine_step})
                             : $signed({3'b0, integral_base}) + $signed({2'b0, fine_step});
    assign fine_next = fine_sum < 0 ? 11'd0 : fine_sum > $signed({3'b0, FULL_SCALE}) ? 11'h7ff
                     : fine_sum[20:FRACTION];
    assign prop_next = !tracking ? 5'd16 : early ? 5'd16 - {1'b0, kp} : 5'd16 + {1'b0, kp};

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            closed   <= 1'b0;
            integral <= '0;
            fine_reg <= '0;
            prop_reg <= 5'd16;
        end else if (open_loop) begin
            closed   <= 1'b0;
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
