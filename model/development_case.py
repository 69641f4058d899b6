#!/usr/bin/env python3
"""Writes tests/cases/model_development.json, the parameter set for developing and testing the model."""
import sys
from pathlib import Path

import numpy as np

from model.parameters import BAND_COUNT, DTC_BITS, LoopParameters

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_development.json"

MEASURED = "block figure of the first loop at tt (README, block figures table)"
ASSUMED = "assumed for development, not from a simulation"


def development_parameters():
    codes = np.arange(2 ** DTC_BITS)
    # assumed INL shape: a bow of the README's 0.77 ps plus a step at the MSB transition
    bow = 0.77e-12 * np.sin(np.pi * codes / codes[-1])
    msb = np.where(codes >= 1024, 0.15e-12, 0.0) - 0.15e-12 * codes / codes[-1]
    inl = bow + msb
    inl -= inl[0] + (inl[-1] - inl[0]) * codes / codes[-1]
    inl *= 0.77e-12 / np.max(np.abs(inl))

    bands = 2.90e9 * (3.52 / 2.90) ** (np.arange(BAND_COUNT) / (BAND_COUNT - 1))
    return LoopParameters(
        corner="development",
        band_hz=[float(value) for value in bands],
        fine_lsb_hz=60.8e3,
        prop_unit_hz=13.1e3,
        dco_noise_dbc_1mhz=-112.0,
        dco_flicker_corner_hz=200e3,
        dtc_lsb_s=0.511e-12,
        dtc_inl_s=[float(value) for value in inl],
        dtc_jitter_s=0.15e-12,
        dtc_flicker_corner_hz=1e6,
        refbuf_jitter_s=0.05e-12,
        bbpd_sigma_s=0.3e-12,
        bbpd_offset_s=2.6e-12,
        bbpd_metastable_s=0.5e-12,
        reference_floor_dbc=-150.0,
        divider_latency=2,
        sources={
            "generated": "by model/development_case.py; a test input, never the source of a reported figure",
            "band_hz": "assumed: 32 bands in equal ratios from 2.90 to 3.52 GHz, the planned tt span",
            "fine_lsb_hz": MEASURED,
            "prop_unit_hz": MEASURED,
            "dtc_lsb_s": MEASURED,
            "dtc_inl_s": "assumed shape (bow plus an MSB step) scaled to the README's 0.77 ps INL at tt",
            "dco_noise_dbc_1mhz": ASSUMED,
            "dco_flicker_corner_hz": ASSUMED,
            "dtc_jitter_s": ASSUMED,
            "dtc_flicker_corner_hz": ASSUMED,
            "refbuf_jitter_s": "assumed at the plan's 50 fs budget",
            "bbpd_sigma_s": "assumed at the plan's 0.3 ps budget",
            "bbpd_offset_s": MEASURED,
            "bbpd_metastable_s": ASSUMED,
            "reference_floor_dbc": "assumed at the plan's -150 dBc/Hz",
        },
    )


def main():
    development_parameters().save(CASE)
    print(f"wrote {CASE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
