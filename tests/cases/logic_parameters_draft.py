#!/usr/bin/env python3
"""Write the logic bench's parameter sets from the model's development set.

tt is the model's development set itself. For slow and fast the corner's own block figures
replace the DCO, DTC and BBPD gains, and the bands keep the development spread between
the dco bench's covered ends. These files stand in until the model bench's fitted sets
are typed in.
"""
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model.development_case import development_parameters  # noqa: E402

# dco bench (cover_lo_ghz, cover_hi_ghz, fine_lsb_khz, prop_unit_khz), dtc bench lsb_ps and
# bbpd bench offset_ps, from their signoff sim runs of 2026-12-22 on the schematic
BLOCK_FIGURES = {
    "slow": (2.881, 3.557, 56.5, 14.3, 0.735, -1.5),
    "fast": (2.906, 3.466, 68.9, 13.6, 0.389, 1.8),
}
NOTE = ("development set of the logic bench, written by tests/cases/logic_parameters_draft.py "
        "from the model's development set{}; to be replaced by the model bench's fitted set")
CORNER_NOTE = (" with the {} block figures of 2026-12-22 (dco bench covered ends, fine LSB, prop unit; "
               "dtc bench LSB; bbpd bench offset)")


def draft(corner):
    parameters = development_parameters()
    parameters.corner = corner
    if corner == "tt":
        parameters.sources = {"logic_bench": NOTE.format(""), **parameters.sources}
        return parameters
    low, high, lsb_khz, unit_khz, dtc_ps, offset_ps = BLOCK_FIGURES[corner]
    half_fine = 1023.5 * lsb_khz * 1e3
    first = low * 1e9 + half_fine
    last = high * 1e9 - half_fine
    parameters.band_hz = [first * (last / first) ** (band / 31) for band in range(32)]
    parameters.fine_lsb_hz = lsb_khz * 1e3
    parameters.prop_unit_hz = unit_khz * 1e3
    parameters.dtc_lsb_s = dtc_ps * 1e-12
    parameters.bbpd_offset_s = offset_ps * 1e-12
    parameters.sources = {"logic_bench": NOTE.format(CORNER_NOTE.format(corner)), **parameters.sources}
    return parameters


def main():
    for corner in ("tt", "slow", "fast"):
        path = HERE / f"logic_parameters_{corner}.json"
        draft(corner).save(path)
        text = json.loads(path.read_text())
        path.write_text(json.dumps(text, indent=1) + "\n")
        print(path)


if __name__ == "__main__":
    main()
