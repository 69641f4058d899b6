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
    input  logic [3:0] gear_start_next,
    // gear_start on the direct path, which the datapath reads before the first CKL
    input  logic [3:0] gear_start_first,
    input  logic [3:0] gear_stop,
    // The settings' gear_stop after this CKL and on the direct path, which ends the frequency aid
    input  logic [3:0] aid_stop_next,
    input  logic [3:0] aid_stop_first,
    output logic [3:0] gear,
    // gear below the settings' gear_stop, registered with the gear
    output logic       below_aid_stop,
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
    logic       balanced_late, balanced_early;
    logic [3:0] gear_raised_next, advance_raised;
    logic       below_reg;

    // The gear is registered as the gear after each CKL, gear_kept plus the raise, which
    // equals gear_start + advance from the settings that CKL leaves. Before the first CKL
    // after a release the register has not yet seen those settings, and the gears stand at
    // gear_start, since the datapath is cleared or the loop was open before every release
    // (the logic bench checks the advance there), so gear_start is taken from the direct
    // path, which is what the datapath reads while ready is low.
    assign gear = ready ? gear_reg : gear_start_first;
    assign below_aid_stop = ready ? below_reg : gear_start_first < aid_stop_first;

    assign early_total = early_count + {4'd0, early};

    // |2 * early - 16| <= THRESHOLD, formed for both signs from the count before the sign
    // arrives, so that the sign only selects
    assign balanced_late  = (early_count >= 5'(8 - THRESHOLD / 2)) && (early_count <= 5'(8 + THRESHOLD / 2));
    assign balanced_early = (early_count + 5'd1 >= 5'(8 - THRESHOLD / 2)) && (early_count + 5'd1 <= 5'(8 + THRESHOLD / 2));
    assign balanced = early ? balanced_early : balanced_late;

    // Next gear, with the sign's part kept apart
    assign advance_kept = clear ? 4'd0 : advance;
    assign window_end   = !clear && !hold && count == 4'd15 && gear < gear_stop;
    assign gear_kept    = gear_start_next + advance_kept;
    assign gear_raised  = window_end && balanced;

    // The raised gear is formed before the sign too
    assign advance_raised   = advance_kept + 4'd1;
    assign gear_raised_next = gear_kept + 4'd1;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            advance     <= '0;
            gear_reg    <= '0;
            below_reg   <= 1'b0;
            count       <= '0;
            early_count <= '0;
        end else begin
            advance  <= gear_raised ? advance_raised : advance_kept;
            gear_reg <= gear_raised ? gear_raised_next : gear_kept;
            below_reg <= gear_raised ? gear_raised_next < aid_stop_next : gear_kept < aid_stop_next;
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
