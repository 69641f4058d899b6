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
    // The gear after this CKL unless the sign raises it
    input  logic [3:0]        gear_kept,
    // The gears go back to gear_start on this CKL
    input  logic              clear,
    input  logic              gear_raised,
    // Kp is kp_adapted when adaptive, kp otherwise
    input  logic [3:0]        kp,
    input  logic [3:0]        kp_adapted,
    input  logic              adaptive,
    // The same after this CKL, and on the direct path for the first CKL after a release
    input  logic [3:0]        kp_next,
    input  logic [3:0]        next_kp,
    input  logic              next_adaptive,
    input  logic [3:0]        first_kp,
    input  logic              first_adaptive,
    // Ki is the proportional step over 2^ki_shift, in frequency; the shift is read after
    // this CKL and on the direct path only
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
    logic        last_gear;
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
    logic        kept_tracks, raised_tracks, first_tracks;
    logic [20:0] track_ki_next, first_track_ki;
    logic [20:0] kept_ki_final, raised_ki_final;
    logic [21:0] kept_step_final, raised_step_final;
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
    // The raised terms are formed from each source of the present step and selected after
    // the shift and the sum, so that the window's choice of the last CKL only selects.
    function automatic logic [20:0] raised_ki(logic [10:0] step, logic [2:0] shift);
        return 21'({10'd0, step >> 1} << (4'(FRACTION) - {1'b0, shift}));
    endfunction
    function automatic logic [21:0] raised_sum(logic [10:0] step, logic [2:0] shift);
        return {1'b0, raised_ki(step, shift)} + {1'b0, step >> 1, 10'd0};
    endfunction

    assign last_gear   = gear >= TRACK_GEAR[3:0] - 4'd1;
    assign step_raised = last_gear ? 11'd0 : step_now >> 1;
    assign ki_raised   = last_gear ? 21'd0 : !ready ? raised_ki(first_step, next_ki_shift)
                       : raised_reg ? raised_ki(raised_step_reg, next_ki_shift) : raised_ki(kept_step_reg, next_ki_shift);
    assign sum_raised  = last_gear ? 22'd0 : !ready ? raised_sum(first_step, next_ki_shift)
                       : raised_reg ? raised_sum(raised_step_reg, next_ki_shift) : raised_sum(kept_step_reg, next_ki_shift);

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
            kept_ki_final  <= '0;
            raised_ki_final <= '0;
            kept_step_final <= '0;
            raised_step_final <= '0;
        end else begin
            raised_reg     <= gear_raised;
            kept_step_reg  <= step_kept;
            raised_step_reg <= step_raised;
            kept_ki_reg    <= ki_kept;
            raised_ki_reg  <= ki_raised;
            kept_sum_reg   <= sum_kept;
            raised_sum_reg <= sum_raised;
            aid_amount_reg <= {1'b0, next_acq_step >> next_gear_start, 10'd0};
            kept_ki_final  <= kept_tracks ? track_ki_next : ki_kept;
            raised_ki_final <= raised_tracks ? track_ki_next : ki_raised;
            kept_step_final <= kept_tracks ? {1'b0, track_ki_next} : sum_kept;
            raised_step_final <= raised_tracks ? {1'b0, track_ki_next} : sum_raised;
        end
    end

    // The first CKL after a release finds the registers stale, so it forms the terms from the
    // CKREF side, which has held still since before the release. The gears are then at gear_start.
    // Their shifts are written out, since synthesis otherwise shares one shifter between them
    // and the next settings' shifts, and the handshake's select then stands in front of the sums
    // A right shift written out as a case, one for each use
    function automatic logic [20:0] shifted_down(logic [20:0] value, logic [3:0] amount);
        case (amount)
            4'd0:    return value;
            4'd1:    return value >> 1;
            4'd2:    return value >> 2;
            4'd3:    return value >> 3;
            4'd4:    return value >> 4;
            4'd5:    return value >> 5;
            4'd6:    return value >> 6;
            4'd7:    return value >> 7;
            4'd8:    return value >> 8;
            4'd9:    return value >> 9;
            4'd10:   return value >> 10;
            4'd11:   return value >> 11;
            4'd12:   return value >> 12;
            4'd13:   return value >> 13;
            4'd14:   return value >> 14;
            default: return value >> 15;
        endcase
    endfunction
    function automatic logic [10:0] step_of_gear(logic [10:0] step, logic [3:0] gear_start);
        return 11'(shifted_down(21'(step), gear_start));
    endfunction
    function automatic logic [20:0] ki_of_step(logic [10:0] step, logic [2:0] shift);
        case (shift)
            3'd0:    return 21'(step) << 10;
            3'd1:    return 21'(step) << 9;
            3'd2:    return 21'(step) << 8;
            3'd3:    return 21'(step) << 7;
            3'd4:    return 21'(step) << 6;
            3'd5:    return 21'(step) << 5;
            3'd6:    return 21'(step) << 4;
            default: return 21'(step) << 3;
        endcase
    endfunction

    assign first_step = first_gear_start >= TRACK_GEAR[3:0] ? 11'd0 : step_of_gear(first_acq_step, first_gear_start);
    assign first_ki   = ki_of_step(first_step, first_ki_shift);

    assign acquire_ki  = !ready ? first_ki : raised_reg ? raised_ki_reg : kept_ki_reg;
    assign acquire_sum = !ready ? {1'b0, first_ki} + {1'b0, first_step, 10'd0}
                       : raised_reg ? raised_sum_reg : kept_sum_reg;
    assign aid_amount  = ready ? aid_amount_reg : {1'b0, step_of_gear(first_acq_step, first_gear_start), 10'd0};

    // Tracking gear
    assign tracking  = gear >= TRACK_GEAR[3:0];
    // Ki of both Kp sources, selected after the product, so that the gain control's enable
    // only selects. Kp has 16 values, so the product is a table of 16 words, which synthesis
    // forms in a few levels of logic where the sum of shifted Kp took a carry chain. The
    // shift is written out, since synthesis shares a shifter between two exclusive uses and
    // would put the select back in front of it.
    function automatic logic [20:0] tracking_ki(logic [3:0] k, logic [2:0] shift);
        logic [20:0] product;
        case (k)
            4'd0:    product = 21'(0 * PROP_UNIT_Q10);
            4'd1:    product = 21'(1 * PROP_UNIT_Q10);
            4'd2:    product = 21'(2 * PROP_UNIT_Q10);
            4'd3:    product = 21'(3 * PROP_UNIT_Q10);
            4'd4:    product = 21'(4 * PROP_UNIT_Q10);
            4'd5:    product = 21'(5 * PROP_UNIT_Q10);
            4'd6:    product = 21'(6 * PROP_UNIT_Q10);
            4'd7:    product = 21'(7 * PROP_UNIT_Q10);
            4'd8:    product = 21'(8 * PROP_UNIT_Q10);
            4'd9:    product = 21'(9 * PROP_UNIT_Q10);
            4'd10:   product = 21'(10 * PROP_UNIT_Q10);
            4'd11:   product = 21'(11 * PROP_UNIT_Q10);
            4'd12:   product = 21'(12 * PROP_UNIT_Q10);
            4'd13:   product = 21'(13 * PROP_UNIT_Q10);
            4'd14:   product = 21'(14 * PROP_UNIT_Q10);
            default: product = 21'(15 * PROP_UNIT_Q10);
        endcase
        return shifted_down(product, {1'b0, shift});
    endfunction

    // Ki and the fine code's step of the next CKL, registered for both outcomes of the gear
    // window, so that only the window's choice and the release's select stand in front of the
    // sums. The next gear tracks if it is gear_kept, or gear_kept + 1 when raised, from 8 on,
    // and the next Kp and settings are those the next CKL reads.
    assign kept_tracks   = gear_kept >= TRACK_GEAR[3:0];
    assign raised_tracks = 4'(gear_kept + 4'd1) >= TRACK_GEAR[3:0];
    assign track_ki_next = next_adaptive ? tracking_ki(kp_next, next_ki_shift) : tracking_ki(next_kp, next_ki_shift);

    // The first CKL after a release forms them from the direct path and the gain control's
    // Kp, which has held still since the CKL before the stop
    assign first_tracks   = first_gear_start >= TRACK_GEAR[3:0];
    assign first_track_ki = first_adaptive ? tracking_ki(kp_adapted, first_ki_shift) : tracking_ki(first_kp, first_ki_shift);

    assign kp_used   = adaptive ? kp_adapted : kp;
    assign ki        = !ready ? (first_tracks ? first_track_ki : acquire_ki)
                     : raised_reg ? raised_ki_final : kept_ki_final;
    assign fine_step = !ready ? (first_tracks ? {1'b0, first_track_ki} : acquire_sum)
                     : raised_reg ? raised_step_final : kept_step_final;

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

    // The pinned and the free sums are clamped apart, so that the aid's end test only selects.
    assign fine_sum_up    = pinned_top || pinned_bottom ? pinned_up : fine_up;
    assign fine_sum_down  = pinned_top || pinned_bottom ? pinned_down : fine_down;
    assign fine_next_up   = pinned_top || pinned_bottom ? clamped(pinned_up) : clamped(fine_up);
    assign fine_next_down = pinned_top || pinned_bottom ? clamped(pinned_down) : clamped(fine_down);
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
