`timescale 1ns / 1ps

// The logic that acts in the loop: PI filter with acquisition gears, MASH 1-1, DTC path
// and divider control. It runs on CKL, the falling edge of FB, half a reference period
// from every comparison, and the modulus is registered again on FB rising for the
// divider. With the loop open the codes sit at their presets and the divider counts
// N_int, which is how the band search measures the DCO.
module loop_logic (
    input  logic        fb,
    input  logic        early,
    input  logic        rst_n,

    // Quasi-static settings
    input  logic        hold,
    input  logic        open_loop,
    input  logic        reacquire,
    input  logic [24:0] word,
    input  logic [10:0] fine_preset,
    input  logic [19:0] dtc_gain,
    input  logic [19:0] dtc_centre,
    input  logic [10:0] dtc_offset,
    input  logic [2:0]  start_trim,
    input  logic [3:0]  kp,
    input  logic [2:0]  ki_shift,
    input  logic [3:0]  gear_start,
    input  logic [3:0]  gear_stop,
    // Filter settings after this CKL, and for the first CKL after a release (ready low)
    input  logic        ready,
    input  logic [2:0]  next_ki_shift,
    input  logic [10:0] next_acq_step,
    input  logic [3:0]  next_gear_start,
    input  logic [2:0]  first_ki_shift,
    input  logic [10:0] first_acq_step,
    input  logic [3:0]  first_gear_start,
    input  logic        sigma_delta,
    // Gain control's dither on the fine code
    input  logic signed [2:0] dither,
    // One slip in acquisition, and the way the DCO is off
    input  logic        aid_down,
    input  logic        aid_up,

    output logic [3:0]  p,
    output logic [1:0]  g,
    output logic [10:0] dtc,
    output logic [10:0] fine,
    output logic [4:0]  prop,
    output logic [3:0]  gear,
    // Residual of the comparison being taken, for the LMS
    output logic        residual_above,
    output logic        residual_near
);

    localparam logic [20:0] ONE_PERIOD = 21'h10_0000;
    localparam logic [20:0] NEAR = 21'h01_0000;

    logic        ckl;
    logic [3:0]  gear_kept;
    logic        gear_raised;
    logic [4:0]  modulus;
    logic [4:0]  divider_modulus;
    logic [20:0] residual;
    logic [20:0] residual_delayed;
    logic [10:0] dtc_scaled;
    logic signed [13:0] dtc_shift;
    logic signed [14:0] dtc_sum;

    assign ckl = ~fb;

    // Modulus and DTC code from the same MASH step
    mash11 modulator (
        .clk      (ckl),
        .rst_n    (rst_n),
        .word     (word),
        .modulus  (modulus),
        .residual (residual)
    );

    assign divider_modulus = open_loop ? word[24:20] : modulus;

    // The divider counts P one FB cycle after it is registered, so the residual waits
    // one more CKL to stay aligned with the FB edge that its modulus moves
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)
            residual_delayed <= ONE_PERIOD;
        else
            residual_delayed <= residual;
    end

    dtc_path dtc_scale (
        .residual (residual_delayed),
        .gain     (dtc_gain),
        .code     (dtc_scaled)
    );

    // The residual averages one period, so a gain away from dtc_centre would also move the
    // mean CKD delay. The code is shifted back by the difference, so that an LMS step leaves
    // the loop's phase where it was.
    assign dtc_shift = 14'(($signed({1'b0, dtc_centre}) - $signed({1'b0, dtc_gain}) + 22'sd128) >>> 8);
    assign dtc_sum = $signed({4'd0, dtc_scaled}) + $signed({4'd0, dtc_offset}) + dtc_shift;
    assign dtc = dtc_sum < 0 ? 11'd0 : dtc_sum > 15'sd2047 ? 11'h7ff : dtc_sum[10:0];

    // The code of residual_delayed reaches CKD at the next comparison, so its sign is
    // held one more CKL to meet the BBPD sign of that comparison
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            residual_above <= 1'b0;
            residual_near  <= 1'b1;
        end else begin
            residual_above <= residual_delayed > ONE_PERIOD;
            residual_near  <= residual_delayed > ONE_PERIOD - NEAR && residual_delayed < ONE_PERIOD + NEAR;
        end
    end

    modulus_reg divider_control (
        .fb         (fb),
        .rst_n      (rst_n),
        .modulus    (divider_modulus),
        .start_trim (start_trim),
        .p          (p),
        .group      (g)
    );

    // Loop filter. A slip in acquisition starts the gears again, as the phase is lost.
    gear_control gears (
        .ckl             (ckl),
        .rst_n           (rst_n),
        .early           (early),
        .hold            (hold),
        .clear           (open_loop || reacquire || aid_down || aid_up),
        .gear_start      (gear_start),
        .gear_start_next (next_gear_start),
        .gear_stop       (gear_stop),
        .gear            (gear),
        .gear_kept       (gear_kept),
        .gear_raised     (gear_raised)
    );

    pi_filter filter (
        .ckl              (ckl),
        .fb               (fb),
        .rst_n            (rst_n),
        .early            (early),
        .hold             (hold),
        .open_loop        (open_loop),
        .gear             (gear),
        .gear_kept        (gear_kept),
        .gear_raised      (gear_raised),
        .kp               (kp),
        .ki_shift         (ki_shift),
        .ready            (ready),
        .next_ki_shift    (next_ki_shift),
        .next_acq_step    (next_acq_step),
        .next_gear_start  (next_gear_start),
        .first_ki_shift   (first_ki_shift),
        .first_acq_step   (first_acq_step),
        .first_gear_start (first_gear_start),
        .fine_preset      (fine_preset),
        .sigma_delta      (sigma_delta),
        .dither           (dither),
        .aid_down         (aid_down),
        .aid_up           (aid_up),
        .fine             (fine),
        .prop             (prop)
    );

endmodule
