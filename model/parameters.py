"""Parameters of the sampled loop model, one set for each corner."""
import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

F_REF = 125e6
BAND_COUNT = 32
FINE_BITS = 11
FINE_MID = 1024
PROP_CENTRE = 16
DTC_BITS = 11


@dataclass
class LoopParameters:
    corner: str

    # DCO: frequency at fine code FINE_MID and prop code PROP_CENTRE, one entry a band
    band_hz: list
    fine_lsb_hz: float
    prop_unit_hz: float
    # free-running phase noise at 1 MHz from 3.2 GHz, and its 1/f^3 corner
    dco_noise_dbc_1mhz: float
    dco_flicker_corner_hz: float

    # DTC: delay per LSB and the deviation of every code from the straight line through
    # its end points
    dtc_lsb_s: float
    dtc_inl_s: list
    # rms timing jitter an edge, white part, and its flicker corner
    dtc_jitter_s: float
    dtc_flicker_corner_hz: float
    refbuf_jitter_s: float

    # BBPD: input-referred rms noise, offset (FB late positive) and metastable window
    bbpd_sigma_s: float
    bbpd_offset_s: float
    bbpd_metastable_s: float

    # reference source floor, dBc/Hz at 125 MHz
    reference_floor_dbc: float = -150.0

    # divider: CKL cycles from a registered P to the FB edge that it moves
    divider_latency: int = 2

    # optional DCO gains measured band by band at mid code; empty means the single figures above,
    # scaled as f^3 from the frequency where they were measured
    fine_lsb_band_hz: list = field(default_factory=list)
    prop_unit_band_hz: list = field(default_factory=list)
    dco_gain_reference_hz: float = 3.2e9

    # measured BBPD slope over sqrt(2/pi)/sigma
    bbpd_gain_scale: float = 1.0
    refbuf_flicker_corner_hz: float = 0.0
    # FB high time over its period; CKL, and with it every code change, comes this far into a cycle
    fb_duty: float = 0.5

    # where each figure came from (bench and run), free text
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.band_hz) != BAND_COUNT:
            raise ValueError(f"band_hz needs {BAND_COUNT} entries, not {len(self.band_hz)}")
        if len(self.dtc_inl_s) != 2 ** DTC_BITS:
            raise ValueError(f"dtc_inl_s needs {2 ** DTC_BITS} entries, not {len(self.dtc_inl_s)}")
        for name in ("fine_lsb_band_hz", "prop_unit_band_hz"):
            if len(getattr(self, name)) not in (0, BAND_COUNT):
                raise ValueError(f"{name} needs {BAND_COUNT} entries or none")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "sources"):
                continue
            values = value if isinstance(value, list) else [value]
            for entry in values:
                if isinstance(entry, bool) or not isinstance(entry, (int, float)):
                    raise ValueError(f"{item.name} must be numeric, not {entry!r}")
                if entry != entry or entry in (float("inf"), float("-inf")):
                    raise ValueError(f"{item.name} is not a finite number")
        positive = ("fine_lsb_hz", "prop_unit_hz", "dtc_lsb_s", "dco_gain_reference_hz", "bbpd_gain_scale")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("dtc_jitter_s", "refbuf_jitter_s", "bbpd_sigma_s", "bbpd_metastable_s",
                     "dco_flicker_corner_hz", "dtc_flicker_corner_hz", "refbuf_flicker_corner_hz"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if not 0 < self.fb_duty < 1:
            raise ValueError("fb_duty must lie between 0 and 1")
        if self.divider_latency not in (1, 2, 3, 4):
            raise ValueError("divider_latency must be 1 to 4 CKL cycles")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))
