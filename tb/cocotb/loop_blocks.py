"""The loop model's blocks at one corner, from the parameter sets in tests/cases."""
from dataclasses import dataclass
from pathlib import Path

from model.blocks import Bbpd, Dco, Dtc
from model.parameters import LoopParameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")


@dataclass
class LoopBlocks:
    parameters: LoopParameters
    dco: Dco
    dtc: Dtc
    bbpd: Bbpd


def parameter_path(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    return CASES / f"logic_parameters_{corner}.json"


def load(corner, seed):
    parameters = LoopParameters.load(parameter_path(corner))
    return LoopBlocks(parameters, Dco(parameters), Dtc(parameters), Bbpd(parameters, seed))
