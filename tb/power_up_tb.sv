`timescale 1ns / 1fs

// The d_cosim shell at power-up with FB high at time zero, as the transistor divider
// starts, and falling once when restart pulls it down before the first CKREF edge. The
// datapath must still take the presets and the frequency word.
module power_up_tb;

    logic        ckref = 1'b0;
    logic        ckv = 1'b0;
    logic        early = 1'b0;
    logic        rst_n = 1'b1;
    logic        power_up_high = 1'b1;
    logic        divider_fb;
    logic        fb;
    int          failures = 0;
    int          seen_9 = 0;
    int          seen_10 = 0;

    logic [3:0]  p;
    logic [1:0]  g;
    logic        restart;
    logic [10:0] dtc, fine;
    logic [4:0]  prop, band;

    loop_cosim dut (.*);
    divider_model divider (.ckv (ckv), .restart (restart), .p (p), .fb (divider_fb));

    assign fb = divider_fb | power_up_high;

    always #0.15625 ckv = ~ckv;
    initial begin
        #4;
        forever begin
            ckref = 1'b1;
            #4 ckref = 1'b0;
            #4;
        end
    end

    initial begin
        void'($value$plusargs("power_up_high=%d", power_up_high));
        #0.5 power_up_high = 1'b0;
    end

    always @(posedge fb) begin
        if (p == 4'd9) seen_9++;
        if (p == 4'd10) seen_10++;
    end

    initial begin
        repeat (40) @(posedge ckref);
        #1;
        if (fine !== 11'd1125) begin
            failures++;
            $display("fine %0d, preset 1125", fine);
        end
        if (band !== 5'd17) begin
            failures++;
            $display("band %0d, preset 17", band);
        end
        if (seen_9 == 0 || seen_10 == 0) begin
            failures++;
            $display("P took 9 %0d times and 10 %0d times at 25.6", seen_9, seen_10);
        end
        if (failures == 0) $display("PASS power_up_tb");
        else $display("FAIL power_up_tb");
        $finish;
    end

endmodule
