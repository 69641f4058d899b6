`timescale 1ns / 1ps

// Simulation shell of loop_logic for ngspice d_cosim, with the settings taken from plusargs
module loop_cosim (
    input  logic        ckref,
    input  logic        fb,
    input  logic        early,
    input  logic        rst_n,
    output logic [3:0]  p,
    output logic [1:0]  g,
    output logic        restart,
    output logic [10:0] dtc,
    output logic [10:0] fine,
    output logic [4:0]  prop,
    output logic [4:0]  band
);

    real    n_frac = 25.6;
    real    dtc_gain = 390.625;
    int     band_preset = 16;
    int     fine_preset = 1024;
    int     kp = 4;
    int     gear_start = 0;
    int     gear_stop = 8;
    int     acq_step = 400;
    int     restart_cycles = 4;
    int     hold = 0;
    int     open_cycles = 0;
    int     dtc_offset = 0;
    int     start_trim = 0;
    int     closed_count = 0;
    logic   opening = 1'b1;

    logic        power_on = 1'b1;
    logic [24:0] word;
    logic [19:0] gain;

    // d_cosim sets the inputs at time zero before the processes wait on them, so the
    // reset edge there can be lost. A short internal pulse resets the logic for sure.
    initial begin
        void'($value$plusargs("n_frac=%f", n_frac));
        void'($value$plusargs("dtc_gain=%f", dtc_gain));
        void'($value$plusargs("band=%d", band_preset));
        void'($value$plusargs("fine=%d", fine_preset));
        void'($value$plusargs("kp=%d", kp));
        void'($value$plusargs("gear=%d", gear_start));
        void'($value$plusargs("gear_stop=%d", gear_stop));
        void'($value$plusargs("acq_step=%d", acq_step));
        void'($value$plusargs("restart_cycles=%d", restart_cycles));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("open_cycles=%d", open_cycles));
        void'($value$plusargs("dtc_offset=%d", dtc_offset));
        void'($value$plusargs("start_trim=%d", start_trim));
        word = 25'($rtoi(n_frac * 1048576.0 + 0.5));
        gain = 20'($rtoi(dtc_gain * 256.0 + 0.5));
        #0.001 power_on = 1'b0;
        #0.001 power_on = 1'b1;
    end

    // The loop stays open for the first open_cycles comparisons
    always @(negedge fb) begin
        if (closed_count + 1 < open_cycles)
            closed_count <= closed_count + 1;
        else
            opening <= 1'b0;
    end

    loop_logic core (
        .ckref          (ckref),
        .fb             (fb),
        .early          (early),
        .rst_n          (rst_n & power_on),
        .hold           (hold != 0 || (open_cycles > 0 && opening)),
        .word           (word),
        .band_preset    (5'(band_preset)),
        .fine_preset    (11'(fine_preset)),
        .dtc_gain       (gain),
        .dtc_offset     (11'(dtc_offset)),
        .start_trim     (3'(start_trim)),
        .kp             (4'(kp)),
        .gear_start     (4'(gear_start)),
        .gear_stop      (4'(gear_stop)),
        .acq_step       (11'(acq_step)),
        .restart_cycles (8'(restart_cycles)),
        .p              (p),
        .g              (g),
        .restart        (restart),
        .dtc            (dtc),
        .fine           (fine),
        .prop           (prop),
        .band           (band)
    );

endmodule
