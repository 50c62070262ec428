# ----------------------------------------------------------------------------
# channel.py  scoring a whole-channel run
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from comwilk.noise import ELECTRON
from comwilk.recovery import LSB_VOLTS, RECOVERY_DELAY, value_at

ELECTRONS_PER_LSB = {"high": 117.2, "low": 468.8}
THRESHOLD_LSB = 3
SINK_OFF_LSB = 3.8                # raw offset, see below
CODE_TOLERANCE = (0.25, 5.0)      # relative, absolute in LSB
HIT_CURRENT = 5e-9                # A; the smallest pulse peaks near 20 nA
BUSY_LEAD = 200e-9                # detection latency allowed before BUSY rises
MATCH_TIME = 5e-9                 # a found pulse and its listed case
MATCH_CHARGE = 0.03
FULL_SCALE = {"high": 30000, "low": 120000}
SETTLED_LEAD = 20e-9              # baseline taken this long before a full-scale hit

# Phases of a busy channel, read from the control lines of the logic. A hit
# listed under one of them may be dropped while BUSY is high, or converted
# with its own code; "convert" means it must find BUSY low and convert.
PHASES = ("convert", "discharge", "join", "steps", "watch", "wait", "conversion")


@dataclass
class Case:
    time: float
    electrons: float
    intent: str
    label: str = ""


@dataclass
class Hit:
    time: float
    electrons: float
    range: str
    busy: bool
    intent: str = "convert"
    phase: str = "idle"
    label: str = ""
    code: int | None = None
    valid_time: float | None = None

    # Code 0 lies three steps above the baseline plus the step that HOLD
    # takes when the track sink turns off at the detection, 5.3 mV at the
    # typical corner in the pdh testbench. The channel has no trim, so this
    # offset is quoted raw rather than removed.
    @property
    def expected_code(self):
        return (self.electrons / ELECTRONS_PER_LSB[self.range]
                - THRESHOLD_LSB + SINK_OFF_LSB)

    @property
    def required(self):
        """A hit must convert when it is meant to, or when it finds BUSY low."""
        return self.intent == "convert" or not self.busy

    def code_ok(self):
        if self.code is None:
            return False
        relative, absolute = CODE_TOLERANCE
        return abs(self.code - self.expected_code) <= relative * self.expected_code + absolute

    def passed(self):
        if self.required:
            return not self.busy and self.code_ok()
        return self.code is None or self.code_ok()

    @property
    def placed(self):
        """Whether the hit landed in the phase that its case names."""
        return self.phase == ("idle" if self.intent == "convert" else self.intent)


@dataclass
class Score:
    hits: list
    false_valids: list = field(default_factory=list)
    order_faults: list = field(default_factory=list)

    @property
    def required(self):
        return [hit for hit in self.hits if hit.required]

    @property
    def failures(self):
        return [hit for hit in self.hits if not hit.passed()]

    @property
    def converted_pct(self):
        """Hits that must convert and did, against every way the run can go wrong.

        A hit that must convert and finds BUSY high is a miss. A hit that
        may be dropped counts against the run only if it gives a wrong code.
        False VALIDs and codes out of order add to the denominator.
        """
        required = self.required
        if not required:
            raise ValueError("the run holds no hit that must convert")
        good = sum(1 for hit in required if hit.passed())
        wrong_optional = sum(1 for hit in self.hits if not hit.required and not hit.passed())
        denominator = (len(required) + wrong_optional + len(self.false_valids)
                       + len(self.order_faults))
        return 100.0 * good / denominator


def read_cases(path):
    """Hit cases listed in a testbench include as '* hit TIME_US ELECTRONS INTENT LABEL'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such case list")
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if fields[:2] != ["*", "hit"]:
            continue
        try:
            time_us, electrons, intent = float(fields[2]), float(fields[3]), fields[4]
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: unreadable hit case") from None
        if intent not in PHASES:
            raise ValueError(f"{path}:{number}: unknown intent {intent}")
        cases.append(Case(time_us * 1e-6, electrons, intent, " ".join(fields[5:])))
    if not cases:
        raise ValueError(f"{path}: no hit cases")
    return cases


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


def phase_at(table, index, half):
    """Phase of the logic at a sample, from its control lines."""
    if table["busy"][index] <= half:
        return "idle"
    if table["discharge"][index] > half:
        return "discharge"
    if table["ramp_rst"][index] > half:
        return "join"
    if table["hold_off_b"][index] <= half:
        return "conversion"
    if table["ramp_en"][index] > half:
        return "steps"
    if table["track"][index] > half:
        return "watch"
    return "wait"


def _match(pulses, cases):
    matched = []
    unused = list(cases)
    for start, electrons in pulses:
        near = [case for case in unused
                if abs(case.time - start) <= MATCH_TIME
                and abs(case.electrons - electrons) <= MATCH_CHARGE * case.electrons]
        if not near:
            raise ValueError(f"pulse of {electrons:.0f} e- at {start * 1e6:.4f} us is not a listed case")
        unused.remove(near[0])
        matched.append(near[0])
    if unused:
        raise ValueError(f"listed case at {unused[0].time * 1e6:.4f} us has no pulse in the run")
    return matched


def score(table, vddd, cases):
    """Score a channel run from its waveform table and its listed cases.

    The table holds time, i_sensor, range, valid, busy, code0 to code7 and
    the control lines discharge, ramp_rst, ramp_en, hold_off_b and track.
    Every pulse must be a listed case. A hit that must convert gives one
    VALID with a code near its nominal; any other hit may give a VALID only
    with its own code; a VALID with no hit behind it is false; and codes
    must rise with charge in each range.
    """
    needed = (["time", "i_sensor", "range", "valid", "busy", "discharge", "ramp_rst",
               "ramp_en", "hold_off_b", "track"] + [f"code{bit}" for bit in range(8)])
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

    pulses = find_hits(time, table["i_sensor"])
    hits = []
    for (start, electrons), case in zip(pulses, _match(pulses, cases)):
        index = max(int(np.searchsorted(time, start)) - 1, 0)
        hits.append(Hit(time=start, electrons=electrons,
                        range="low" if low_range[index] else "high",
                        busy=bool(busy[index]), intent=case.intent,
                        phase=phase_at(table, index, half), label=case.label))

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


def smallest_code_error_lsb(result):
    """Largest distance of the smallest hit of each range from its nominal code.

    The smallest hit clears the threshold by little more than 1 LSB, so a
    baseline that moved between the threshold sample and the hit shows in
    its code first.
    """
    smallest = {}
    for hit in result.required:
        if hit.range not in smallest or hit.electrons < smallest[hit.range].electrons:
            smallest[hit.range] = hit
    if not smallest:
        raise ValueError("the run holds no hit that must convert")
    missing = [hit for hit in smallest.values() if hit.code is None]
    if missing:
        raise ValueError(f"hit at {missing[0].time * 1e6:.3f} us has no code")
    return max(abs(hit.code - hit.expected_code) for hit in smallest.values())


def baseline_error_lsb(time, csp_out, result, lsb=LSB_VOLTS):
    """CSP output 8 us after each full-scale hit against its level before the hit."""
    full = [hit for hit in result.required
            if abs(hit.electrons - FULL_SCALE[hit.range]) <= MATCH_CHARGE * FULL_SCALE[hit.range]]
    if not full:
        raise ValueError("the run holds no full-scale hit that must convert")
    errors = []
    for hit in full:
        before = value_at(time, csp_out, hit.time - SETTLED_LEAD)
        after = value_at(time, csp_out, hit.time + RECOVERY_DELAY)
        errors.append(abs(after - before) / lsb)
    return max(errors)


def report(result):
    lines = []
    for number, hit in enumerate(result.hits, start=1):
        code = "none" if hit.code is None else str(hit.code)
        verdict = "ok" if hit.passed() else "MISS"
        placed = "" if hit.placed else f" (listed for {hit.intent})"
        lines.append(f"hit {number}: t {hit.time * 1e6:.3f} us, {hit.electrons:.0f} e-, "
                     f"{hit.range} gain, {hit.phase}{placed}, code {code}, "
                     f"nominal {hit.expected_code:.1f}: {verdict}"
                     + (f"  [{hit.label}]" if hit.label else ""))
    for rise, code in result.false_valids:
        lines.append(f"false VALID at {rise * 1e6:.3f} us, code {code}")
    for lower, upper in result.order_faults:
        lines.append(f"codes out of order: {lower.electrons:.0f} e- gave {lower.code}, "
                     f"{upper.electrons:.0f} e- gave {upper.code}")
    misplaced = sum(1 for hit in result.hits if not hit.placed)
    lines.append(f"cases landed where listed: {len(result.hits) - misplaced} of {len(result.hits)}")
    return lines
