# ----------------------------------------------------------------------------
# channel.py  scoring a whole-channel run
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from comwilk.noise import ELECTRON

ELECTRONS_PER_LSB = {"high": 117.2, "low": 468.8}
THRESHOLD_LSB = 3
CODE_TOLERANCE = (0.25, 5.0)      # relative, absolute in LSB
HIT_CURRENT = 5e-9                # A; the smallest pulse peaks near 40 nA
BUSY_LEAD = 200e-9                # detection latency allowed before BUSY rises


@dataclass
class Hit:
    time: float
    electrons: float
    range: str
    busy: bool
    code: int | None = None
    valid_time: float | None = None

    @property
    def expected_code(self):
        return self.electrons / ELECTRONS_PER_LSB[self.range] - THRESHOLD_LSB

    def code_ok(self):
        if self.code is None:
            return False
        relative, absolute = CODE_TOLERANCE
        return abs(self.code - self.expected_code) <= relative * self.expected_code + absolute


@dataclass
class Score:
    hits: list
    false_valids: list = field(default_factory=list)
    order_faults: list = field(default_factory=list)

    @property
    def required(self):
        return [hit for hit in self.hits if not hit.busy]

    @property
    def failures(self):
        missed = [hit for hit in self.required if not hit.code_ok()]
        wrong = [hit for hit in self.hits if hit.busy and hit.code is not None and not hit.code_ok()]
        return missed + wrong

    @property
    def converted_pct(self):
        required = self.required
        if not required:
            raise ValueError("the run holds no hit that must convert")
        good = sum(1 for hit in required if hit.code_ok())
        wrong_busy = sum(1 for hit in self.hits
                         if hit.busy and hit.code is not None and not hit.code_ok())
        denominator = len(required) + len(self.false_valids) + wrong_busy + len(self.order_faults)
        return 100.0 * good / denominator


def _edges(time, level, rising=True):
    level = np.asarray(level, dtype=bool)
    if rising:
        index = np.flatnonzero(level[1:] & ~level[:-1]) + 1
    else:
        index = np.flatnonzero(~level[1:] & level[:-1]) + 1
    return time[index]


def find_hits(time, current):
    """Charge pulses in the sensor current (current leaving the CSP input, A)."""
    current = np.asarray(current, dtype=float)
    above = np.abs(current) > HIT_CURRENT
    starts = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    ends = np.flatnonzero(~above[1:] & above[:-1]) + 1
    if above[0]:
        starts = np.insert(starts, 0, 0)
    if above[-1]:
        ends = np.append(ends, len(current) - 1)
    pulses = []
    for start, end in zip(starts, ends):
        lo, hi = max(start - 1, 0), min(end + 1, len(current))
        charge = np.sum(0.5 * (current[lo + 1:hi] + current[lo:hi - 1]) * np.diff(time[lo:hi]))
        pulses.append((float(time[start]), abs(charge) / ELECTRON))
    return pulses


def score(table, vddd):
    """Score a channel run from its waveform table.

    The table holds time, i_sensor, range, valid, busy and code0 to code7.
    Every hit that finds BUSY low must give one VALID with a code near its
    nominal; a hit while BUSY is high may give a VALID only with its own
    code; a VALID with no hit behind it is false; and codes must rise with
    charge in each range.
    """
    needed = ["time", "i_sensor", "range", "valid", "busy"] + [f"code{bit}" for bit in range(8)]
    missing = [name for name in needed if name not in table]
    if missing:
        raise ValueError(f"channel table lacks {', '.join(missing)}")
    if not vddd > 0:
        raise ValueError("vddd must be positive")

    time = np.asarray(table["time"], dtype=float)
    half = 0.5 * vddd
    valid = np.asarray(table["valid"]) > half
    busy = np.asarray(table["busy"]) > half
    low_range = np.asarray(table["range"]) > half

    hits = []
    for start, electrons in find_hits(time, table["i_sensor"]):
        index = np.searchsorted(time, start)
        hits.append(Hit(time=start, electrons=electrons,
                        range="low" if low_range[index] else "high",
                        busy=bool(busy[max(index - 1, 0)])))

    busy_rises = _edges(time, busy, rising=True)
    result = Score(hits=hits)
    for rise, fall in zip(_edges(time, valid, True), _edges(time, valid, False)):
        middle = 0.5 * (rise + fall)
        index = np.searchsorted(time, middle)
        code = sum(int(table[f"code{bit}"][index] > half) << bit for bit in range(8))
        earlier = busy_rises[busy_rises <= rise]
        window_start = (earlier[-1] if earlier.size else time[0]) - BUSY_LEAD
        owners = [hit for hit in hits
                  if window_start <= hit.time <= rise and hit.code is None]
        if owners:
            owners[0].code = code
            owners[0].valid_time = float(rise)
        else:
            result.false_valids.append((float(rise), code))

    for name in ("high", "low"):
        converted = sorted((hit for hit in result.required
                            if hit.range == name and hit.code is not None),
                           key=lambda hit: hit.electrons)
        for lower, upper in zip(converted, converted[1:]):
            if upper.electrons > 1.05 * lower.electrons and upper.code <= lower.code:
                result.order_faults.append((lower, upper))
    return result


def report(result):
    lines = []
    for number, hit in enumerate(result.hits, start=1):
        code = "none" if hit.code is None else str(hit.code)
        state = "busy" if hit.busy else "idle"
        verdict = "ok" if hit.code_ok() else ("not required" if hit.busy and hit.code is None else "MISS")
        lines.append(f"hit {number}: t {hit.time * 1e6:.3f} us, {hit.electrons:.0f} e-, "
                     f"{hit.range} gain, {state}, code {code}, "
                     f"nominal {hit.expected_code:.1f}: {verdict}")
    for rise, code in result.false_valids:
        lines.append(f"false VALID at {rise * 1e6:.3f} us, code {code}")
    for lower, upper in result.order_faults:
        lines.append(f"codes out of order: {lower.electrons:.0f} e- gave {lower.code}, "
                     f"{upper.electrons:.0f} e- gave {upper.code}")
    return lines
