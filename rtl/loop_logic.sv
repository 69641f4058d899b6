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
    // DTC LSB per DCO period, 10.3
    input  logic [12:0] dtc_gain,
    input  logic [12:0] dtc_centre,
    // DTC gain after the first CKL, for the start code
    input  logic [12:0] dtc_start_gain,
    input  logic [10:0] dtc_offset,
    input  logic [2:0]  start_trim,
    // Kp is kp_adapted when adaptive, kp otherwise
    input  logic [3:0]  kp,
    input  logic [3:0]  kp_adapted,
    input  logic        adaptive,
    // Kp and its source after this CKL, and on the direct path for the first CKL after a release
    input  logic [3:0]  kp_next,
    input  logic [3:0]  next_kp,
    input  logic        next_adaptive,
    input  logic [3:0]  first_kp,
    input  logic        first_adaptive,
    input  logic [3:0]  gear_stop,
    // The settings' gear_stop after this CKL and on the direct path
    input  logic [3:0]  aid_stop_next,
    input  logic [3:0]  aid_stop_first,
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
    output logic        below_aid_stop,
    // Residual of the sign in the LMS
    output logic        residual_above,
    output logic        residual_near
);

    localparam logic [20:0] ONE_PERIOD = 21'h10_0000;
    localparam logic [20:0] NEAR = 21'h01_0000;

    logic        ckl;
    logic [3:0]  gear_kept;
    logic        gears_clear;

    // A slip in acquisition starts the gears again, as the phase is lost
    assign gears_clear = open_loop || reacquire || aid_down || aid_up;
    logic        gear_raised;
    logic [4:0]  modulus;
    logic [4:0]  divider_modulus;
    logic [20:0] residual;
    logic [20:0] residual_next;
    logic [2:0]  above_delay;
    logic [2:0]  near_delay;

    assign ckl = ~fb;

    // Modulus and DTC code from the same MASH step
    mash11 modulator (
        .clk      (ckl),
        .rst_n    (rst_n),
        .word     (word),
        .modulus  (modulus),
        .residual (residual),
        .residual_next (residual_next)
    );

    assign divider_modulus = open_loop ? word[24:20] : modulus;

    // The code of r(j) leaves on CKL j+1, with the modulus of the same step, and its CKD
    // meets the registered sign at CKL j+4, so the residual's flags wait three CKL
    dtc_path dtc_scale (
        .ckl      (ckl),
        .rst_n    (rst_n),
        .residual_next (residual_next),
        .gain     (dtc_gain),
        .start_gain (dtc_start_gain),
        .centre   (dtc_centre),
        .offset   (dtc_offset),
        .code     (dtc)
    );

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            above_delay <= '0;
            near_delay  <= '1;
        end else begin
            above_delay <= {above_delay[1:0], residual > ONE_PERIOD};
            near_delay  <= {near_delay[1:0], residual > ONE_PERIOD - NEAR && residual < ONE_PERIOD + NEAR};
        end
    end

    assign residual_above = above_delay[2];
    assign residual_near  = near_delay[2];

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
        .clear           (gears_clear),
        .ready           (ready),
        .gear_start_next (next_gear_start),
        .gear_start_first (first_gear_start),
        .gear_stop       (gear_stop),
        .aid_stop_next   (aid_stop_next),
        .aid_stop_first  (aid_stop_first),
        .gear            (gear),
        .below_aid_stop  (below_aid_stop),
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
        .clear            (gears_clear),
        .gear_raised      (gear_raised),
        .kp               (kp),
        .kp_adapted       (kp_adapted),
        .adaptive         (adaptive),
        .kp_next          (kp_next),
        .next_kp          (next_kp),
        .next_adaptive    (next_adaptive),
        .first_kp         (first_kp),
        .first_adaptive   (first_adaptive),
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
