`timescale 1ns / 1ps

// Background control of Kp from a measured loop gain. In tracking an LFSR dithers the fine
// code by the first difference of d = +-1, and the next sign is correlated with d over a window,
// which gives the BBPD gain at whatever noise the loop has. Kp is moved until Kp times that
// correlation is nearest target / 1024, straight there after the short first windows and one
// step a window once they reach full length.
module gain_control #(
    parameter logic [3:0]  KP_RESET = 4'd4,
    parameter logic [14:0] LFSR_SEED = 15'h4A3B
) (
    input  logic              ckl,
    input  logic              rst_n,
    input  logic              ckl_rst_n,
    input  logic              early,
    input  logic              run,
    input  logic              enable,
    input  logic [3:0]        kp_written,
    input  logic              kp_epoch,
    input  logic [9:0]        target,
    // windows of 512 << field signs
    input  logic [2:0]        window_start,
    input  logic [2:0]        window_final,
    output logic [3:0]        kp,
    // fine-code offset of this CKL, -2 to +2
    output logic signed [2:0] dither
);

    logic [14:0]        lfsr;
    logic signed [1:0]  present;
    logic signed [1:0]  last;
    logic               pending;
    logic               pending_valid;
    logic               run_late;
    logic               pending_late;
    logic               pending_valid_late;
    logic [15:0]        position;
    logic signed [17:0] count;
    logic signed [17:0] count_total;
    logic               counted;
    logic               window_end;
    logic [3:0]         window_sum;
    logic [2:0]         window_now;
    logic [15:0]        window_last;

    logic               epoch_seen;
    logic [2:0]         doublings;
    logic signed [17:0] measured;
    logic [2:0]         measured_window;
    logic               due;
    logic               free;
    logic signed [23:0] threshold;
    logic signed [25:0] twice_product;
    logic signed [25:0] lower_margin;
    logic signed [25:0] raise_margin;
    logic               lower_kp;
    logic               raise_kp;

    // Dither
    assign present = lfsr[0] ? 2'sd1 : -2'sd1;
    assign dither  = run ? 3'(present) - 3'(last) : 3'sd0;

    // Correlation window. The sign comes through a CKL register, so the dither that it
    // answers and its gating are held one CKL longer.
    assign window_sum  = {1'b0, window_start} + {1'b0, doublings};
    assign window_now  = window_sum > {1'b0, window_final} ? window_final : window_sum[2:0];
    assign window_last = (16'd512 << window_now) - 16'd1;
    assign counted     = run_late && pending_valid_late;
    assign window_end  = counted && position == window_last;
    assign count_total = count + (early == pending_late ? 18'sd1 : -18'sd1);

    always_ff @(posedge ckl or negedge ckl_rst_n) begin
        if (!ckl_rst_n) begin
            lfsr          <= LFSR_SEED;
            last          <= '0;
            pending       <= 1'b0;
            pending_valid <= 1'b0;
        end else if (!run) begin
            last          <= '0;
            pending_valid <= 1'b0;
        end else begin
            lfsr          <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            last          <= present;
            pending       <= lfsr[0];
            pending_valid <= 1'b1;
        end
    end

    always_ff @(posedge ckl or negedge ckl_rst_n) begin
        if (!ckl_rst_n) begin
            run_late           <= 1'b0;
            pending_late       <= 1'b0;
            pending_valid_late <= 1'b0;
            position           <= '0;
            count              <= '0;
        end else begin
            run_late           <= run;
            pending_late       <= pending;
            pending_valid_late <= pending_valid;
            if (!run_late) begin
                position <= '0;
                count    <= '0;
            end else if (counted) begin
                position <= window_end ? 16'd0 : position + 16'd1;
                count    <= window_end ? 18'sd0 : count_total;
            end
        end
    end

    // Nearest Kp: step down when (2 Kp - 1) c is above 2 target / 1024, up when (2 Kp + 1) c
    // is below it, with c = measured / (512 << measured_window)
    // Each test is the sign of one sum, so that one carry chain follows the partial products
    // of 2 Kp c: (2 Kp - 1) c > t when t + c - 2 Kp c < 0, and (2 Kp + 1) c < t when
    // 2 Kp c + c - t < 0
    assign threshold     = $signed({7'd0, target, 7'd0}) >>> (3'd7 - measured_window);
    assign twice_product = (kp[0] ? 26'(measured) <<< 1 : 26'sd0) + (kp[1] ? 26'(measured) <<< 2 : 26'sd0)
                         + (kp[2] ? 26'(measured) <<< 3 : 26'sd0) + (kp[3] ? 26'(measured) <<< 4 : 26'sd0);
    assign lower_margin  = 26'(threshold) + 26'(measured) - twice_product;
    assign raise_margin  = twice_product + 26'(measured) - 26'(threshold);
    assign lower_kp     = lower_margin[25];
    assign raise_kp     = raise_margin[25];

    // Kp and the window schedule, kept over a restart
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            kp              <= KP_RESET;
            epoch_seen      <= 1'b0;
            doublings       <= '0;
            measured        <= '0;
            measured_window <= '0;
            due             <= 1'b0;
            free            <= 1'b0;
        end else begin
            epoch_seen <= kp_epoch;
            if (!enable || epoch_seen != kp_epoch) begin
                kp        <= kp_written;
                doublings <= '0;
                due       <= 1'b0;
                free      <= 1'b0;
            end else if (!run_late) begin
                due  <= 1'b0;
                free <= 1'b0;
            end else begin
                if (due || free) begin
                    if (lower_kp && kp > 4'd1)
                        kp <= kp - 4'd1;
                    else if (raise_kp && kp != 4'd15)
                        kp <= kp + 4'd1;
                end
                due <= window_end;
                if (window_end) begin
                    measured        <= count_total;
                    measured_window <= window_now;
                    free            <= window_now < window_final;
                    if (window_now < window_final)
                        doublings <= doublings + 3'd1;
                end
            end
        end
    end

endmodule
