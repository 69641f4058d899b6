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

    # where each figure came from (bench and run), free text
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.band_hz) != BAND_COUNT:
            raise ValueError(f"band_hz needs {BAND_COUNT} entries, not {len(self.band_hz)}")
        if len(self.dtc_inl_s) != 2 ** DTC_BITS:
            raise ValueError(f"dtc_inl_s needs {2 ** DTC_BITS} entries, not {len(self.dtc_inl_s)}")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and value != value:
                raise ValueError(f"{item.name} is not a number")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))
