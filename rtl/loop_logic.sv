`timescale 1ns / 1ps

// The logic that acts in the loop: PI filter with acquisition gears, MASH 1-1, DTC path
// and divider control. The datapath runs on CKL, the falling edge of FB, half a reference
// period from every comparison. The modulus is registered again on FB rising for the
// divider, and restart is released on a CKREF edge.
module loop_logic (
    input  logic        ckref,
    input  logic        fb,
    input  logic        early,
    input  logic        rst_n,

    // Quasi-static settings
    input  logic        hold,
    input  logic [24:0] word,
    input  logic [4:0]  band_preset,
    input  logic [10:0] fine_preset,
    input  logic [19:0] dtc_gain,
    input  logic [10:0] dtc_offset,
    input  logic [2:0]  start_trim,
    input  logic [3:0]  kp,
    input  logic [3:0]  gear_start,
    input  logic [3:0]  gear_stop,
    input  logic [10:0] acq_step,
    input  logic [7:0]  restart_cycles,

    output logic [3:0]  p,
    output logic [1:0]  g,
    output logic        restart,
    output logic [10:0] dtc,
    output logic [10:0] fine,
    output logic [4:0]  prop,
    output logic [4:0]  band
);

    logic       ckl;
    logic [3:0] gear;
    logic [4:0] modulus;
    logic [20:0] residual;
    logic [7:0] restart_count;
    logic       band_loaded;
    logic [20:0] residual_delayed;
    logic [10:0] dtc_scaled;
    logic [11:0] dtc_sum;

    assign ckl = ~fb;

    // Band and restart count on CKREF
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            restart_count <= '0;
            band          <= 5'd16;
            band_loaded   <= 1'b0;
        end else if (restart) begin
            band        <= band_preset;
            band_loaded <= 1'b1;
            if (restart_count < restart_cycles)
                restart_count <= restart_count + 8'd1;
        end
    end

    // The divider is released on a falling CKREF edge, because its first FB edge comes
    // 17 to 18 CKV cycles (about 5.5 ns) later, which then lands close to the next CKD
    always_ff @(negedge ckref or negedge rst_n) begin
        if (!rst_n)
            restart <= 1'b1;
        else if (band_loaded && restart_count >= restart_cycles)
            restart <= 1'b0;
    end

    // Modulus and DTC code from the same MASH step
    mash11 modulator (
        .clk      (ckl),
        .rst_n    (rst_n),
        .word     (word),
        .modulus  (modulus),
        .residual (residual)
    );

    // The divider counts P one FB cycle after it is registered, so the residual waits
    // one more CKL to stay aligned with the FB edge that its modulus moves
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)
            residual_delayed <= 21'h10_0000;
        else
            residual_delayed <= residual;
    end

    dtc_path dtc_scale (
        .residual (residual_delayed),
        .gain     (dtc_gain),
        .code     (dtc_scaled)
    );

    assign dtc_sum = {1'b0, dtc_scaled} + {1'b0, dtc_offset};
    assign dtc = dtc_sum[11] ? 11'h7ff : dtc_sum[10:0];

    modulus_reg divider_control (
        .fb         (fb),
        .rst_n      (rst_n),
        .modulus    (modulus),
        .start_trim (start_trim),
        .p          (p),
        .group      (g)
    );

    // Loop filter
    gear_control gears (
        .ckl        (ckl),
        .rst_n      (rst_n),
        .early      (early),
        .hold       (hold),
        .gear_start (gear_start),
        .gear_stop  (gear_stop),
        .gear       (gear)
    );

    pi_filter filter (
        .ckl         (ckl),
        .rst_n       (rst_n),
        .early       (early),
        .hold        (hold),
        .gear        (gear),
        .kp          (kp),
        .acq_step    (acq_step),
        .fine_preset (fine_preset),
        .fine        (fine),
        .prop        (prop)
    );

endmodule
