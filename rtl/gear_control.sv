`timescale 1ns / 1ps

// Acquisition gear shifting on CKL. The signs are counted over windows of 16 comparisons,
// and a window whose early and late counts differ by no more than the threshold shows
// that the phase is held, so the next gear (half the step) is taken, up to gear_stop.
// A fixed count of cycles would halve the gain before the phase is pulled in.
// Clear takes the gear back to gear_start.
module gear_control #(
    parameter int THRESHOLD = 4
) (
    input  logic       ckl,
    input  logic       rst_n,
    input  logic       early,
    input  logic       hold,
    input  logic       clear,
    // Low until the first CKL after a release has taken the settings
    input  logic       ready,
    input  logic [3:0] gear_start,
    input  logic [3:0] gear_start_next,
    input  logic [3:0] gear_stop,
    output logic [3:0] gear,
    // The gear after this CKL is gear_kept, or one more when gear_raised (which follows the sign)
    output logic [3:0] gear_kept,
    output logic       gear_raised
);

    logic [3:0] advance;
    logic [3:0] advance_kept;
    logic [3:0] gear_reg;
    logic       window_end;
    logic [3:0] count;
    logic [4:0] early_count;
    logic [4:0] early_total;
    logic       balanced;

    // The gear is registered as the gear after each CKL, gear_kept plus the raise, which
    // equals gear_start + advance from the settings that CKL leaves. Before the first CKL
    // after a release the register has not yet seen those settings, so the sum is used.
    assign gear = ready ? gear_reg : gear_start + advance;

    assign early_total = early_count + {4'd0, early};

    // |2 * early - 16| <= THRESHOLD
    assign balanced = (early_total >= 5'(8 - THRESHOLD / 2)) && (early_total <= 5'(8 + THRESHOLD / 2));

    // Next gear, with the sign's part kept apart
    assign advance_kept = clear ? 4'd0 : advance;
    assign window_end   = !clear && !hold && count == 4'd15 && gear < gear_stop;
    assign gear_kept    = gear_start_next + advance_kept;
    assign gear_raised  = window_end && balanced;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            advance     <= '0;
            gear_reg    <= '0;
            count       <= '0;
            early_count <= '0;
        end else begin
            advance  <= advance_kept + {3'd0, gear_raised};
            gear_reg <= gear_kept + {3'd0, gear_raised};
            if (clear) begin
                count       <= '0;
                early_count <= '0;
            end else if (!hold) begin
                count <= count + 4'd1;
                if (count == 4'd15)
                    early_count <= '0;
                else
                    early_count <= early_total;
            end
        end
    end

endmodule
