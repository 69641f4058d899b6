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
    // The gears go back to gear_start on this CKL
    input  logic              clear,
    input  logic              gear_raised,
    // Kp is kp_adapted when adaptive, kp otherwise
    input  logic [3:0]        kp,
    input  logic [3:0]        kp_adapted,
    input  logic              adaptive,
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
    logic [10:0] step_now, step_set;
    logic [20:0] ki_set;
    logic [21:0] sum_set;
    logic [10:0] kept_step_reg, raised_step_reg;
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
    logic [3:0]  kp_used;
    logic [20:0] track_ki;
    logic [20:0] ki;
    logic [20:0] integral_held;
    logic [21:0] aid_amount;
    logic [21:0] raised;
    logic [21:0] lowered;
    logic        pinned_top, pinned_bottom;
    logic signed [22:0] aid_term;
    logic signed [24:0] carried;
    logic signed [24:0] pinned_base;

    // Both outcomes of the sign
    logic        primed;
    logic [21:0] fine_step;
    logic signed [23:0] integral_up, integral_down;
    logic signed [24:0] fine_up, fine_down;
    logic signed [24:0] pinned_up, pinned_down;
    logic [20:0] integral_up_next, integral_down_next;
    logic [20:0] integral_next;
    logic signed [24:0] fine_sum_up, fine_sum_down;
    logic [10:0] fine_next_up, fine_next_down;
    logic [9:0]  residue_next;
    logic [10:0] fine_next;
    logic [4:0]  prop_next;

    // Next gear's terms, for both outcomes of the window. Without a clear the gear after this
    // CKL is the present one, or one more, and the settings are those in use, since every
    // change of them clears the gears; so the kept terms are the present ones and the raised
    // step is half the present step. A clear takes gear_start from the next settings.
    assign step_now    = !ready ? first_step : raised_reg ? raised_step_reg : kept_step_reg;
    assign step_set    = next_gear_start >= TRACK_GEAR[3:0] ? 11'd0 : next_acq_step >> next_gear_start;
    assign ki_set      = 21'({10'd0, step_set} << (4'(FRACTION) - {1'b0, next_ki_shift}));
    assign sum_set     = {1'b0, ki_set} + {1'b0, step_set, 10'd0};
    assign step_kept   = clear ? step_set : step_now;
    assign ki_kept     = clear ? ki_set : acquire_ki;
    assign sum_kept    = clear ? sum_set : acquire_sum;
    assign step_raised = gear >= TRACK_GEAR[3:0] - 4'd1 ? 11'd0 : step_now >> 1;
    assign ki_raised   = 21'({10'd0, step_raised} << (4'(FRACTION) - {1'b0, next_ki_shift}));
    assign sum_raised  = {1'b0, ki_raised} + {1'b0, step_raised, 10'd0};

    // Both outcomes are registered and the sign's choice is kept beside them. Selecting
    // before the registers let synthesis share one adder behind the sign's mux.
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            raised_reg     <= 1'b0;
            kept_step_reg  <= '0;
            raised_step_reg <= '0;
            kept_ki_reg    <= '0;
            raised_ki_reg  <= '0;
            kept_sum_reg   <= '0;
            raised_sum_reg <= '0;
            aid_amount_reg <= '0;
        end else begin
            raised_reg     <= gear_raised;
            kept_step_reg  <= step_kept;
            raised_step_reg <= step_raised;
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
    // Ki of both Kp sources, selected after the product, so that the gain control's enable
    // only selects. The product and the shift are written out, since synthesis shares a
    // multiplier or a shifter between two exclusive uses and would put the select back in
    // front of them.
    function automatic logic [20:0] tracking_ki(logic [3:0] k, logic [2:0] shift);
        logic [20:0] product;
        product = '0;
        for (int b = 0; b < 11; b++)
            if (PROP_UNIT_Q10[b])
                product = product + (21'(k) << b);
        case (shift)
            3'd0:    return product;
            3'd1:    return product >> 1;
            3'd2:    return product >> 2;
            3'd3:    return product >> 3;
            3'd4:    return product >> 4;
            3'd5:    return product >> 5;
            3'd6:    return product >> 6;
            default: return product >> 7;
        endcase
    endfunction

    assign kp_used   = adaptive ? kp_adapted : kp;
    assign track_ki  = adaptive ? tracking_ki(kp_adapted, ki_shift) : tracking_ki(kp, ki_shift);
    assign ki        = tracking ? track_ki : acquire_ki;
    assign fine_step = tracking ? {1'b0, track_ki} : acquire_sum;

    // Frequency aid, saturating at both ends. The aided base is min(held + aid, full scale)
    // or max(held - aid, 0); where neither end is reached it is held +- aid, and that term
    // enters the same sums as Ki, so no adder lies in front of another on the integral's
    // path. Where an end is reached the base is pinned there, and those sums, formed apart
    // from the integral, are selected instead.
    assign integral_held = closed ? integral : {fine_preset, 10'h200};
    assign raised        = {1'b0, integral_held} + aid_amount;
    assign lowered       = {1'b0, integral_held} - aid_amount;
    assign pinned_top    = aid_up && raised[21];
    assign pinned_bottom = !aid_up && aid_down && lowered[21];
    assign aid_term      = aid_up ? $signed({1'b0, aid_amount}) : aid_down ? -$signed({1'b0, aid_amount}) : 23'sd0;
    assign pinned_base   = pinned_top ? $signed({4'd0, FULL_SCALE}) : 25'sd0;

    // The fine code carries the sigma-delta residue and the dither. Both are whole numbers
    // of fractions, so the sum's low bits are the residue's next value.
    assign carried = $signed({15'd0, sigma_delta ? residue : 10'd0}) + ($signed(25'(dither)) <<< FRACTION);

    // Both outcomes of the sign are formed from CKL registers during the whole CKL period,
    // so the sign, which arrives shortly before CKL, only selects between them.
    assign integral_up   = $signed({3'd0, integral_held}) + 24'(aid_term) + $signed({3'd0, ki});
    assign integral_down = $signed({3'd0, integral_held}) + 24'(aid_term) - $signed({3'd0, ki});
    assign fine_up       = $signed({4'd0, integral_held}) + 25'(aid_term) + carried + $signed({3'd0, fine_step});
    assign fine_down     = $signed({4'd0, integral_held}) + 25'(aid_term) + carried - $signed({3'd0, fine_step});
    assign pinned_up     = pinned_base + carried + $signed({3'd0, fine_step});
    assign pinned_down   = pinned_base + carried - $signed({3'd0, fine_step});

    // Integral path, saturating at both ends. A base pinned at the bottom plus Ki is Ki, and
    // one pinned at the top less Ki is full scale less Ki; every other sum lies above zero
    // going up and below full scale going down.
    assign integral_up_next   = pinned_bottom ? ki
                              : integral_up > $signed({3'd0, FULL_SCALE}) ? FULL_SCALE : integral_up[20:0];
    assign integral_down_next = pinned_top ? FULL_SCALE - ki
                              : integral_down < 0 ? 21'd0 : integral_down[20:0];
    assign integral_next = early ? integral_down_next : integral_up_next;

    // Fine code, with the acquisition step beside Ki
    // Each outcome is clamped before the sign selects it. A sign's mux right behind the two
    // sums let synthesis merge them into one adder behind the sign.
    function automatic logic [10:0] clamped(logic signed [24:0] sum);
        logic signed [14:0] whole;
        whole = 15'(sum >>> FRACTION);
        return whole < 0 ? 11'd0 : whole > 15'sd2047 ? 11'h7ff : whole[10:0];
    endfunction

    assign fine_sum_up    = pinned_top || pinned_bottom ? pinned_up : fine_up;
    assign fine_sum_down  = pinned_top || pinned_bottom ? pinned_down : fine_down;
    assign fine_next_up   = clamped(fine_sum_up);
    assign fine_next_down = clamped(fine_sum_down);
    assign fine_next      = early ? fine_next_down : fine_next_up;
    assign residue_next   = early ? fine_sum_down[9:0] : fine_sum_up[9:0];
    assign prop_next  = !tracking ? 5'd16 : early ? 5'd16 - {1'b0, kp_used} : 5'd16 + {1'b0, kp_used};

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
            residue  <= sigma_delta ? residue_next : 10'd0;
            fine_reg <= fine_next;
            prop_reg <= prop_next;
        end
    end

    // Presets drive the bank until the first update
    assign fine = closed ? fine_reg : fine_preset;
    assign prop = closed ? prop_reg : 5'd16;

endmodule
