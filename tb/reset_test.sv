`timescale 1ns / 1ps

// Reset test of hemclock_logic: every output, and reg_rdata at every address, must be
// known during and after reset. With +x_start=1 every input stays unknown until the
// reset is asserted and no clock runs before its release.
module reset_test;

    logic        ckref;
    logic        fb;
    logic        early;
    logic        rst_n;
    logic        reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_wdata;

    logic [15:0] reg_rdata;
    logic [3:0]  p;
    logic [1:0]  g;
    logic        restart;
    logic [10:0] dtc;
    logic [10:0] fine;
    logic [4:0]  prop;
    logic [4:0]  band;
    logic        locked;
    logic        cal_failed;

    int  x_start = 0;
    bit  clocks_on = 1'b0;
    int  checks = 0;

    // Output bits that were unknown at some check: 41 pins, then 16 bits at each address
    logic [40:0]  pins_unknown = '0;
    logic [255:0] reads_unknown = '0;

    hemclock_logic dut (.*);

    always begin
        wait (clocks_on);
        #4 ckref = 1'b1;
        #4 ckref = 1'b0;
    end

    // FB a little slower than CKREF, as a DCO below its band would give
    always begin
        wait (clocks_on);
        #4.3 fb = 1'b1;
        #4.3 fb = 1'b0;
    end

    always @(posedge fb) #1 early = ~early;

    function automatic logic [40:0] pins();
        return {p, g, restart, dtc, fine, prop, band, locked, cal_failed};
    endfunction

    function automatic int unknown_bits(logic [255:0] value);
        int count = 0;
        foreach (value[i])
            if ($isunknown(value[i])) count++;
        return count;
    endfunction

    task automatic check(string phase);
        logic [40:0] now;
        checks++;
        now = pins();
        foreach (now[i])
            if ($isunknown(now[i])) pins_unknown[i] = 1'b1;
        for (int address = 0; address < 16; address++) begin
            reg_address = 4'(address);
            #0.1;
            for (int i = 0; i < 16; i++)
                if ($isunknown(reg_rdata[i])) reads_unknown[address * 16 + i] = 1'b1;
        end
        if ($isunknown(now) || unknown_bits(reads_unknown) != 0)
            $display("unknown outputs %s at %0t: pins %b", phase, $time, now);
    endtask

    initial begin
        int x_outputs;
        void'($value$plusargs("x_start=%d", x_start));

        if (x_start == 0) begin
            ckref = 1'b0;
            fb = 1'b0;
            early = 1'b0;
            reg_write = 1'b0;
            reg_address = '0;
            reg_wdata = '0;
            clocks_on = 1'b1;
        end

        // From unknown to low, so the asynchronous reset sees an edge
        #1 rst_n = 1'b0;
        if (x_start != 0) begin
            #1;
            ckref = 1'b0;
            fb = 1'b0;
            early = 1'b0;
            reg_write = 1'b0;
            reg_address = '0;
            reg_wdata = '0;
        end
        #20 check("in reset");
        rst_n = 1'b1;
        #0.1 check("at release");
        clocks_on = 1'b1;

        // Through the bias wait into the band search
        repeat (20) begin
            #40 check("after release");
        end

        x_outputs = $countones(pins_unknown) + $countones(reads_unknown);
        $display("checks = %0d", checks);
        $display("x_outputs = %0d", x_outputs);
        if (x_outputs == 0 && checks == 22) $display("PASS reset_test");
        else $display("FAIL reset_test");
        $finish;
    end

endmodule
