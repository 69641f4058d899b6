"""Run ngspice decks for command benches and read back what they print."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff runs this command at, from its environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


def run_deck(workdir, name, text, minutes=30):
    """Write a deck, run ngspice on it in batch mode, return its log and CPU seconds.

    Any ngspice error, a missing 'done' marker or a time-out raises SimulationError.
    """
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    started = os.times()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
            timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    finished = os.times()
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if result.returncode != 0 or errors or "hemclock_done" not in output:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {log})")
    return output, cpu


def printed_values(output):
    """The 'name = value' lines that a deck printed, as floats."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_subcircuits(names, defined_text=""):
    """Kit standard-cell subcircuits by name, skipping those already in defined_text."""
    wanted = {name.lower() for name in names}
    defined = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", defined_text, re.MULTILINE | re.IGNORECASE)}
    wanted -= defined
    found, keep, lines = set(), False, []
    for line in KIT_CELLS.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1].lower()
            keep = name in wanted
            if keep:
                found.add(name)
        if keep:
            lines.append(line)
        if keep and line.lower().startswith(".ends"):
            keep = False
    missing = wanted - found
    if missing:
        raise SimulationError(f"kit cells not found: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"
