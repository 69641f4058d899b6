`timescale 1ns / 1ps

// CKL values for reading on CKREF. The CKL side takes a snapshot every 16 CKL and
// toggles a flag, and the CKREF side copies the snapshot once the flag has passed its
// two flops, so the snapshot has been still for at least a CKREF cycle by then.
module status_snapshot #(
    parameter int WIDTH = 35
) (
    input  logic             ckl,
    input  logic             ckref,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] value,
    output logic [WIDTH-1:0] value_ckref
);

    logic [3:0]       count;
    logic [WIDTH-1:0] snapshot;
    logic             toggle;
    logic [2:0]       toggle_sync;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            snapshot <= '0;
            toggle   <= 1'b0;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd15) begin
                snapshot <= value;
                toggle   <= ~toggle;
            end
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= '0;
            value_ckref <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], toggle};
            if (toggle_sync[2] != toggle_sync[1])
                value_ckref <= snapshot;
        end
    end

endmodule
