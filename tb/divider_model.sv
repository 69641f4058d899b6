`timescale 1ns / 1fs

// Behavioural MMD: FB rises every 16 + P cycles of CKV and falls halfway through.
// P is read as FB rises, before the logic registers a new value, as the transistor cells
// read it, so a value registered on an FB edge counts in the next cycle. After restart
// falls, FB first rises on CKV edge first_rise whatever P is, as in the transistor divider.
module divider_model (
    input  logic       ckv,
    input  logic       restart,
    input  logic [3:0] p,
    output logic       fb
);

    int first_rise = 25;
    int count = 0;
    int modulus = 25;

    initial begin
        fb = 1'b0;
        void'($value$plusargs("first_rise=%d", first_rise));
    end

    always @(posedge ckv) begin
        if (restart) begin
            count   <= 0;
            modulus <= first_rise;
            fb      <= 1'b0;
        end else if (count + 1 == modulus) begin
            count   <= 0;
            fb      <= 1'b1;
            modulus <= 16 + p;
        end else begin
            count <= count + 1;
            if (count + 1 == modulus / 2) fb <= 1'b0;
        end
    end

endmodule
