"""cocotb driver that runs the plant against logic_harness, one event time after another."""
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from plant import REFERENCE_PERIOD

# Fields of logic_harness.observed, least significant first
FIELDS = [
    ("cal_failed", 1),
    ("locked", 1),
    ("band", 5),
    ("prop", 5),
    ("fine", 11),
    ("dtc", 11),
    ("restart", 1),
    ("g", 2),
    ("p", 4),
    ("reg_rdata", 16),
]
OBSERVED_WIDTH = sum(width for _, width in FIELDS)
INPUTS = ["ckref", "fb", "early", "rst_n", "reg_write", "reg_address", "reg_wdata"]


class UnknownOutput(AssertionError):
    pass


def unpack(value):
    """Split the packed output vector (an int) into named fields."""
    fields = {}
    for name, width in FIELDS:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def unknown_fields(text):
    """Names of the fields that hold X or Z, from the vector's binary string (MSB first)."""
    if len(text) != OBSERVED_WIDTH:
        raise ValueError(f"expected {OBSERVED_WIDTH} bits, got {len(text)}")
    bits = text[::-1]
    names, position = [], 0
    for name, width in FIELDS:
        if any(bit not in "01" for bit in bits[position:position + width]):
            names.append(name)
        position += width
    return names


class Harness:
    """Moves the simulator and the plant together and keeps the time base of one test."""

    def __init__(self, dut, plant, log=None):
        self.dut = dut
        self.plant = plant
        self.log = log
        self.origin_ps = get_sim_time("ps")
        self.now_ps = self.origin_ps
        self.handles = {name: getattr(dut, name) for name in INPUTS}
        self.observed = dut.observed
        self.watchers = []

    async def start(self, reset_ns=20.5):
        for name in INPUTS:
            self.handles[name].value = 0
        self.plant.schedule(reset_ns * 1e-9, "rst_n", 1)
        await Timer(1, "ps")
        self.now_ps += 1
        await ReadOnly()
        self._observe()

    def _observe(self):
        # The vector is read as its bit string: a LogicArray costs a Python call a bit, which
        # was half of the bench's CPU time (cocotb 2.1)
        text = self.observed._handle.get_signal_val_binstr()
        if text.strip("01"):
            names = unknown_fields(text)
            raise UnknownOutput(f"unknown outputs at {self.plant.time * 1e9:.3f} ns: {', '.join(names)}")
        outputs = unpack(int(text, 2))
        self.plant.observe(outputs)
        for watcher in self.watchers:
            watcher(self.plant, outputs)

    async def step(self):
        when = self.plant.next_time()
        target_ps = self.origin_ps + round(when * 1e12)
        if target_ps <= self.now_ps:
            target_ps = self.now_ps + 1
        await Timer(target_ps - self.now_ps, "ps")
        self.now_ps = target_ps
        writes = self.plant.advance()
        # With nothing written, the outputs can't have moved
        if writes:
            for name, value in writes.items():
                self.handles[name].value = value
            await ReadOnly()
            self._observe()

    async def run(self, cycles, until=None):
        """Run for a number of reference cycles, or until the condition holds.

        Returns the reference cycles run."""
        first = self.plant.ref_index
        last = first + cycles
        while self.plant.ref_index < last:
            await self.step()
            if until is not None and until(self.plant):
                break
        return self.plant.ref_index - first

    @staticmethod
    def cycles_in(microseconds):
        return round(microseconds * 1e-6 / REFERENCE_PERIOD)
