#!/usr/bin/env python3
"""Writes tests/cases/model_mash_sequence.json from an Icarus run of rtl/mash11.sv."""
import json
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_mash_sequence.json"
WORDS = [24.96, 25.001, 25.6, 26.24]
STEPS = 300

BENCH = """`timescale 1ns / 1ps
module mash_sequence;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [24:0] word;
    logic [4:0] modulus;
    logic [20:0] residual;
    mash11 dut (.clk(clk), .rst_n(rst_n), .word(word), .modulus(modulus), .residual(residual));
    always #4 clk = ~clk;
    initial begin
        if (!$value$plusargs("word=%d", word)) $fatal(1, "no word");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (STEPS) begin
            @(negedge clk);
            $display("%0d %0d", modulus, residual);
        end
        $finish;
    end
endmodule
"""


def run(word, directory):
    result = subprocess.run(["vvp", "-n", str(directory / "mash.vvp"), f"+word={word}"],
                            capture_output=True, text=True, check=True, timeout=60)
    rows = [line.split() for line in result.stdout.splitlines() if line and line[0].isdigit()]
    if len(rows) != STEPS:
        raise RuntimeError(f"Icarus gave {len(rows)} steps for word {word}, not {STEPS}")
    return [[int(modulus), int(residual)] for modulus, residual in rows]


def main(case=CASE):
    with tempfile.TemporaryDirectory() as name:
        directory = Path(name)
        (directory / "mash_sequence.sv").write_text(BENCH.replace("STEPS", str(STEPS)))
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mash_sequence", "-o", str(directory / "mash.vvp"),
                        str(ROOT / "rtl" / "mash11.sv"), str(directory / "mash_sequence.sv")],
                       check=True, timeout=60)
        cases = []
        for value in WORDS:
            word = int(value * 2 ** 20 + 0.5)
            cases.append({"n_frac": value, "word": word, "modulus_residual": run(word, directory)})
    Path(case).write_text(json.dumps({
        "generated": "by model/mash_reference.py from an Icarus run of rtl/mash11.sv, one row a CKL after reset",
        "cases": cases}))
    print(f"wrote {case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
