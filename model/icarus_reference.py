"""Icarus runs of a generated testbench, for the RTL reference sequences that the model is held to."""
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(top, bench, sources, count):
    """Integer rows that the testbench top prints, one a line; there must be count of them."""
    with tempfile.TemporaryDirectory() as name:
        directory = Path(name)
        testbench = directory / f"{top}.sv"
        testbench.write_text(bench)
        image = directory / f"{top}.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources),
                        str(testbench)], check=True, timeout=60)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=60)
    table = [[int(value) for value in line.split()] for line in result.stdout.splitlines() if line[:1].isdigit()]
    if len(table) != count:
        raise RuntimeError(f"Icarus gave {len(table)} rows from {top}, not {count}")
    return table
