`timescale 1ns / 1ps

// Proportional-integral filter of the bang-bang loop. Each sign taken on CKL moves the
// integral by Ki and sets the proportional offset to +-Kp, and both codes change on that
// same edge. In the acquisition gears the step is too large for the proportional bank,
// so it is added to the fine code and halves with each gear until tracking starts.
// A first-order sigma-delta carries the integral's fraction onto the fine code, and the
// gain control's dither is added to it. A slip in acquisition moves the integral by one
// more gear-start step towards the reference. Opening the loop restores the presets.
// The acquisition Ki and step are formed a CKL ahead, from the gear that CKL will use.
module pi_filter #(
    parameter int TRACK_GEAR = 8,
    // Proportional unit over fine LSB, Q10 (12 kHz / 55 kHz)
    parameter int PROP_UNIT_Q10 = 223
) (
    input  logic              ckl,
    input  logic              fb,
    input  logic              rst_n,
    input  logic              early,
    input  logic              hold,
    input  logic              open_loop,
    input  logic [3:0]        gear,
    input  logic [3:0]        gear_kept,
    input  logic              gear_raised,
    input  logic [3:0]        kp,
    // Ki is the proportional step over 2^ki_shift, in frequency
    input  logic [2:0]        ki_shift,
    // Settings after this CKL, and those of the first CKL after a release (ready low)
    input  logic              ready,
    input  logic [2:0]        next_ki_shift,
    input  logic [10:0]       next_acq_step,
    input  logic [3:0]        next_gear_start,
    input  logic [2:0]        first_ki_shift,
    input  logic [10:0]       first_acq_step,
    input  logic [3:0]        first_gear_start,
    input  logic [10:0]       fine_preset,
    input  logic              sigma_delta,
    input  logic signed [2:0] dither,
    // Frequency aid
    input  logic              aid_down,
    input  logic              aid_up,
    output logic [10:0]       fine,
    output logic [4:0]        prop
);

    localparam int FRACTION = 10;
    localparam logic [20:0] FULL_SCALE = {11'h7ff, 10'h3ff};

    logic        closed;
    logic [20:0] integral;
    logic [9:0]  residue;
    logic [10:0] fine_reg;
    logic [4:0]  prop_reg;

    // Acquisition terms, registered from the gear and settings of the next CKL
    logic [10:0] step_kept, step_raised;
    logic [20:0] ki_kept, ki_raised;
    logic [21:0] sum_kept, sum_raised;
    logic        raised_reg;
    logic [20:0] kept_ki_reg, raised_ki_reg;
    logic [21:0] kept_sum_reg, raised_sum_reg;
    logic [21:0] aid_amount_reg;
    logic [10:0] first_step;
    logic [20:0] first_ki;
    logic [20:0] acquire_ki;
    logic [21:0] acquire_sum;

    // Terms ready before the sign
    logic        tracking;
    logic [20:0] track_ki;
    logic [20:0] ki;
    logic [20:0] integral_held;
    logic [21:0] aid_amount;
    logic [21:0] raised;
    logic [21:0] lowered;
    logic [20:0] integral_base;
    logic signed [24:0] carried;
    logic signed [24:0] offset_up, offset_down;

    // Both outcomes of the sign
    logic        primed;
    logic [21:0] fine_step;
    logic [21:0] integral_up, integral_down;
    logic signed [24:0] fine_up, fine_down;
    logic [20:0] integral_next;
    logic signed [24:0] fine_sum;
    logic signed [14:0] fine_whole;
    logic [10:0] fine_next;
    logic [4:0]  prop_next;

    // Next gear's step, for both outcomes of the window
    assign step_kept   = gear_kept >= TRACK_GEAR[3:0] ? 11'd0 : next_acq_step >> gear_kept;
    assign step_raised = gear_kept >= TRACK_GEAR[3:0] - 4'd1 ? 11'd0 : step_kept >> 1;
    assign ki_kept     = 21'({10'd0, step_kept} << (4'(FRACTION) - {1'b0, next_ki_shift}));
    assign ki_raised   = 21'({10'd0, step_raised} << (4'(FRACTION) - {1'b0, next_ki_shift}));
    assign sum_kept    = {1'b0, ki_kept} + {1'b0, step_kept, 10'd0};
    assign sum_raised  = {1'b0, ki_raised} + {1'b0, step_raised, 10'd0};

    // Both outcomes are registered and the sign's choice is kept beside them. Selecting
    // before the registers let synthesis share one adder behind the sign's mux.
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            raised_reg     <= 1'b0;
            kept_ki_reg    <= '0;
            raised_ki_reg  <= '0;
            kept_sum_reg   <= '0;
            raised_sum_reg <= '0;
            aid_amount_reg <= '0;
        end else begin
            raised_reg     <= gear_raised;
            kept_ki_reg    <= ki_kept;
            raised_ki_reg  <= ki_raised;
            kept_sum_reg   <= sum_kept;
            raised_sum_reg <= sum_raised;
            aid_amount_reg <= {1'b0, next_acq_step >> next_gear_start, 10'd0};
        end
    end

    // The first CKL after a release finds the registers stale, so it forms the terms from the
    // CKREF side, which has held still since before the release. The gears are then at gear_start.
    assign first_step = first_gear_start >= TRACK_GEAR[3:0] ? 11'd0 : first_acq_step >> first_gear_start;
    assign first_ki   = 21'({10'd0, first_step} << (4'(FRACTION) - {1'b0, first_ki_shift}));

    assign acquire_ki  = !ready ? first_ki : raised_reg ? raised_ki_reg : kept_ki_reg;
    assign acquire_sum = !ready ? {1'b0, first_ki} + {1'b0, first_step, 10'd0}
                       : raised_reg ? raised_sum_reg : kept_sum_reg;
    assign aid_amount  = ready ? aid_amount_reg : {1'b0, first_acq_step >> first_gear_start, 10'd0};

    // Tracking gear
    assign tracking  = gear >= TRACK_GEAR[3:0];
    assign track_ki  = 21'(({17'd0, kp} * PROP_UNIT_Q10) >> ki_shift);
    assign ki        = tracking ? track_ki : acquire_ki;
    assign fine_step = tracking ? {1'b0, track_ki} : acquire_sum;

    // Frequency aid, saturating at both ends
    assign integral_held = closed ? integral : {fine_preset, 10'h200};
    assign raised        = {1'b0, integral_held} + aid_amount;
    assign lowered       = {1'b0, integral_held} - aid_amount;
    assign integral_base = aid_up   ? (raised[21] ? FULL_SCALE : raised[20:0])
                         : aid_down ? (lowered[21] ? 21'd0 : lowered[20:0])
                         : integral_held;

    // The fine code carries the sigma-delta residue and the dither. Both are whole numbers
    // of fractions, so the sum's low bits are the residue's next value.
    assign carried = $signed({15'd0, sigma_delta ? residue : 10'd0}) + ($signed(25'(dither)) <<< FRACTION);

    // Both sums are formed from CKL registers during the whole CKL period, so the sign,
    // which arrives shortly before CKL, only selects between them. The terms that do not
    // come from the integral are added first, so its own path meets one adder after the aid.
    assign offset_up     = carried + $signed({3'd0, fine_step});
    assign offset_down   = carried - $signed({3'd0, fine_step});
    assign integral_up   = {1'b0, integral_base} + {1'b0, ki};
    assign integral_down = {1'b0, integral_base} - {1'b0, ki};
    assign fine_up       = $signed({4'd0, integral_base}) + offset_up;
    assign fine_down     = $signed({4'd0, integral_base}) + offset_down;

    // Integral path, saturating at both ends
    assign integral_next = early ? (integral_down[21] ? 21'd0 : integral_down[20:0])
                                 : (integral_up[21] ? FULL_SCALE : integral_up[20:0]);

    // Fine code, with the acquisition step beside Ki
    assign fine_sum   = early ? fine_down : fine_up;
    assign fine_whole = 15'(fine_sum >>> FRACTION);
    assign fine_next  = fine_whole < 0 ? 11'd0 : fine_whole > 15'sd2047 ? 11'h7ff : fine_whole[10:0];
    assign prop_next  = !tracking ? 5'd16 : early ? 5'd16 - {1'b0, kp} : 5'd16 + {1'b0, kp};

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)
            primed <= 1'b0;
        else
            primed <= 1'b1;
    end

    // A CKL with no FB rise since reset has no terms, so it leaves the filter alone
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            closed   <= 1'b0;
            integral <= '0;
            residue  <= '0;
            fine_reg <= '0;
            prop_reg <= 5'd16;
        end else if (open_loop) begin
            closed   <= 1'b0;
        end else if (!hold && primed) begin
            closed   <= 1'b1;
            integral <= integral_next;
            residue  <= sigma_delta ? fine_sum[9:0] : 10'd0;
            fine_reg <= fine_next;
            prop_reg <= prop_next;
        end
    end

    // Presets drive the bank until the first update
    assign fine = closed ? fine_reg : fine_preset;
    assign prop = closed ? prop_reg : 5'd16;

endmodule
