`timescale 1ns / 1ps

// Self-checking MASH 1-1 bench: range, mean modulus and residual over long runs
module mash11_tb;

    localparam int CYCLES = 100000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [24:0] word;
    logic [4:0]  modulus;
    logic [20:0] residual;

    int failures = 0;

    mash11 dut (.clk(clk), .rst_n(rst_n), .word(word), .modulus(modulus), .residual(residual));

    always #4 clk = ~clk;

    // Word from a decimal N + alpha, fraction rounded to 20 bits
    function automatic logic [24:0] word_of(real target);
        longint scaled;
        scaled = longint'(target * 1048576.0 + 0.5);
        return scaled[24:0];
    endfunction

    task automatic check(string name, bit condition, string detail);
        if (!condition) begin
            failures++;
            if (failures < 20) $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic run_word(real target);
        longint sum_modulus, dither_sum, dither_last, integer_part, fraction;
        int lowest, highest;
        real mean;

        word = word_of(target);
        integer_part = word[24:20];
        fraction = word[19:0];

        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        check("reset modulus", modulus === word[24:20], $sformatf("%0d", modulus));
        check("reset residual", residual === 21'h10_0000, $sformatf("%h", residual));
        rst_n = 1'b1;

        sum_modulus = 0;
        dither_last = 0;
        lowest = 99;
        highest = 0;
        for (int step = 1; step <= CYCLES; step++) begin
            @(negedge clk);
            check("unknown output", !$isunknown(modulus) && !$isunknown(residual), $sformatf("step %0d", step));
            sum_modulus += modulus;
            if (modulus < lowest) lowest = modulus;
            if (modulus > highest) highest = modulus;

            // Residual against the accumulated phase: what is left must be the dither,
            // one LSB or none a step
            dither_sum = (sum_modulus - step * integer_part) * 64'd1048576 - step * fraction
                       - (longint'(residual) - 64'd1048576);
            check("residual", dither_sum - dither_last == 0 || dither_sum - dither_last == 1,
                  $sformatf("N+a=%f step %0d dither step %0d", target, step, dither_sum - dither_last));
            dither_last = dither_sum;
        end

        mean = real'(sum_modulus) / CYCLES;
        check("mean", mean - real'(word) / 1048576.0 < 1.0e-4 && real'(word) / 1048576.0 - mean < 1.0e-4,
              $sformatf("N+a=%f mean %f", target, mean));
        check("range low", lowest >= integer_part - 1 && lowest >= 23, $sformatf("N+a=%f lowest %0d", target, lowest));
        check("range high", highest <= integer_part + 2 && highest <= 28, $sformatf("N+a=%f highest %0d", target, highest));
        check("dither mean", dither_sum > CYCLES / 2 - 2000 && dither_sum < CYCLES / 2 + 2000,
              $sformatf("N+a=%f dither sum %0d", target, dither_sum));
        $display("N+a = %f: mean %f, N %0d to %0d", target, mean, lowest, highest);
    endtask

    initial begin
        word = '0;
        run_word(24.96);
        run_word(25.0);
        run_word(25.6);
        run_word(25.5);
        run_word(26.0);
        run_word(26.24);
        if (failures == 0) $display("PASS mash11_tb");
        else $fatal(1, "mash11_tb: %0d failures", failures);
        $finish;
    end

endmodule
