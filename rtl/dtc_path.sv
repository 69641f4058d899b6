`timescale 1ns / 1ps

// DTC code from the MASH residual, registered on CKL. The residual enters at 1.12 and the
// gain at 10.3 (DTC LSB per DCO period), so the product is 13 by 13 bits. The offset, the
// LMS shift and a copy of the gain are registered a CKL ahead, which leaves the multiplier,
// its rounding, one adder and the clamp between the CKL registers and the code.
module dtc_path (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic [20:0] residual,
    // register format, 8 fraction bits
    input  logic [19:0] gain,
    input  logic [19:0] centre,
    input  logic [10:0] offset,
    output logic [10:0] code
);

    // 20-bit register value to 10.3, rounded and held at 1023.875
    function automatic logic [12:0] narrow(logic [19:0] value);
        logic [20:0] sum;
        sum = {1'b0, value} + 21'd16;
        return |sum[20:18] ? 13'h1FFF : sum[17:5];
    endfunction

    logic [12:0]        gain_now;
    logic [12:0]        centre_now;
    logic signed [12:0] shift_now;
    logic signed [12:0] base_now;
    logic signed [13:0] start_sum;
    logic [10:0]        start_code;

    logic               stepped;
    logic               shown;
    logic [12:0]        gain_used;
    logic signed [12:0] base;
    logic [10:0]        code_reg;

    logic [25:0]        product;
    logic signed [28:0] sum;
    logic [10:0]        code_next;

    // Offset and LMS shift
    assign gain_now   = narrow(gain);
    assign centre_now = narrow(centre);
    assign shift_now  = 13'(($signed({1'b0, centre_now}) - $signed({1'b0, gain_now}) + 15'sd4) >>> 3);
    assign base_now   = $signed({2'b0, offset}) + shift_now;

    // Code at one period, the residual's reset value
    assign start_sum  = $signed({3'b0, 11'(({1'b0, gain_now} + 14'd4) >> 3)}) + 14'(base_now);
    assign start_code = start_sum < 0 ? 11'd0 : start_sum > 14'sd2047 ? 11'h7ff : start_sum[10:0];

    // Product, rounding, offset and clamp. The offset and the rounding bit are summed in the
    // product's adder tree, so only one carry chain is left.
    assign product   = residual[20:8] * gain_used;
    assign sum       = $signed({3'b0, product}) + $signed({base, 15'd0}) + 29'sd16384;
    assign code_next = sum < 0 ? 11'd0 : sum[28:15] > 14'sd2047 ? 11'h7ff : sum[25:15];

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            stepped   <= 1'b0;
            shown     <= 1'b0;
            gain_used <= '0;
            base      <= '0;
            code_reg  <= '0;
        end else begin
            stepped   <= 1'b1;
            shown     <= stepped;
            gain_used <= gain_now;
            base      <= base_now;
            code_reg  <= code_next;
        end
    end

    // Until the second CKL the code is the one of the reset residual, one period, at the
    // present settings. Its path does not change while FB runs, as the settings and the
    // LMS gain are still at the first CKL.
    assign code = shown ? code_reg : start_code;

endmodule
