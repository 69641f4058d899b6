#!/usr/bin/env python3
"""Writes tests/cases/model_filter_sequence.json from an Icarus run of rtl/gear_control.sv and rtl/pi_filter.sv."""
import json
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_filter_sequence.json"
STEPS = 400
SETTINGS = {"kp": 4, "ki_shift": 5, "acq_step": 400, "fine_preset": 1000, "gear_start": 0, "gear_stop": 8}

BENCH = """`timescale 1ns / 1ps
module filter_sequence;
    logic ckl = 1'b0;
    logic rst_n = 1'b0;
    logic early = 1'b0;
    logic [3:0] gear;
    logic [10:0] fine;
    logic [4:0] prop;
    logic [15:0] lfsr = 16'hACE1;
    gear_control gears (.ckl(ckl), .rst_n(rst_n), .early(early), .hold(1'b0), .clear(1'b0), .gear_start(4'd0),
                        .gear_stop(4'd8), .gear(gear));
    pi_filter filter (.ckl(ckl), .rst_n(rst_n), .early(early), .hold(1'b0), .open_loop(1'b0), .gear(gear),
                      .kp(4'd4), .ki_shift(3'd5), .acq_step(11'd400), .fine_preset(11'd1000), .fine(fine),
                      .prop(prop));
    always #4 ckl = ~ckl;
    initial begin
        repeat (2) @(negedge ckl);
        rst_n = 1'b1;
        repeat (STEPS) begin
            // signs mostly balanced, with runs, so the gears climb
            early = lfsr[0] ^ lfsr[3];
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            @(posedge ckl);
            #1 $display("%0d %0d %0d %0d", early, gear, fine, prop);
        end
        $finish;
    end
endmodule
"""


def main(case=CASE):
    with tempfile.TemporaryDirectory() as name:
        directory = Path(name)
        (directory / "filter_sequence.sv").write_text(BENCH.replace("STEPS", str(STEPS)))
        image = directory / "filter.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "filter_sequence", "-o", str(image),
                        str(ROOT / "rtl" / "gear_control.sv"), str(ROOT / "rtl" / "pi_filter.sv"),
                        str(directory / "filter_sequence.sv")], check=True, timeout=60)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=60)
    rows = [[int(value) for value in line.split()] for line in result.stdout.splitlines() if line[:1].isdigit()]
    if len(rows) != STEPS:
        raise RuntimeError(f"Icarus gave {len(rows)} steps, not {STEPS}")
    Path(case).write_text(json.dumps({
        "generated": "by model/filter_reference.py from an Icarus run of rtl/gear_control.sv and rtl/pi_filter.sv",
        "settings": SETTINGS,
        "columns": ["early", "gear after the edge", "fine after the edge", "prop after the edge"],
        "rows": rows}))
    print(f"wrote {case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
