`timescale 1ns / 1ps

// Background control of Kp from the lag-one correlation of the signs. Over each window
// of 256 signs we count the signs equal to the one before (A); the correlation is
// (A - 128) / 128. A correlation above the target means the phase wanders between
// corrections, so Kp rises, and one below it means the loop overshoots, so Kp falls.
module gain_control #(
    parameter logic [3:0] KP_RESET = 4'd4
) (
    input  logic       ckl,
    input  logic       rst_n,
    input  logic       ckl_rst_n,
    input  logic       early,
    input  logic       run,
    input  logic       enable,
    input  logic [3:0] kp_written,
    input  logic       kp_epoch,
    input  logic [7:0] target,
    input  logic [7:0] dead_band,
    output logic [3:0] kp
);

    logic        epoch_seen;
    logic        last_early;
    logic        primed;
    logic [7:0]  position;
    logic [8:0]  agreements;
    logic [8:0]  agreements_total;
    logic signed [10:0] correlation;
    logic signed [10:0] upper, lower;
    logic        raise, lower_kp;

    assign agreements_total = agreements + 9'(primed && early == last_early);
    assign correlation = $signed({2'b0, agreements_total}) - 11'sd128;
    assign upper = $signed({{3{target[7]}}, target}) + $signed({3'b0, dead_band});
    assign lower = $signed({{3{target[7]}}, target}) - $signed({3'b0, dead_band});
    assign raise    = correlation > upper;
    assign lower_kp = correlation < lower;

    // Kp, kept over a restart
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            kp         <= KP_RESET;
            epoch_seen <= 1'b0;
        end else begin
            epoch_seen <= kp_epoch;
            if (!enable || epoch_seen != kp_epoch)
                kp <= kp_written;
            else if (run && position == 8'd255) begin
                if (raise && kp != 4'd15)
                    kp <= kp + 4'd1;
                else if (lower_kp && kp > 4'd1)
                    kp <= kp - 4'd1;
            end
        end
    end

    // Correlation window
    always_ff @(posedge ckl or negedge ckl_rst_n) begin
        if (!ckl_rst_n) begin
            last_early <= 1'b0;
            primed     <= 1'b0;
            position   <= '0;
            agreements <= '0;
        end else if (!run) begin
            primed     <= 1'b0;
            position   <= '0;
            agreements <= '0;
        end else begin
            last_early <= early;
            primed     <= 1'b1;
            position   <= position + 8'd1;
            agreements <= position == 8'd255 ? 9'd0 : agreements_total;
        end
    end

endmodule
