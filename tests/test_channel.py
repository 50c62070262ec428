# ----------------------------------------------------------------------------
# test_channel.py  scoring of a whole-channel run
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comwilk import channel
from comwilk.noise import ELECTRON

VDDD = 1.2
STEP = 1e-9
CONTROLS = ("discharge", "ramp_rst", "ramp_en", "hold_off_b", "track")


class Run:
    """Synthetic channel waveforms on a 1 ns grid, idle controls by default."""

    def __init__(self, length):
        self.time = np.arange(0, length, STEP)
        self.table = {"time": self.time}
        for name in ("i_sensor", "range", "valid", "busy", "discharge", "ramp_rst", "ramp_en"):
            self.table[name] = np.zeros_like(self.time)
        for name in ("hold_off_b", "track"):
            self.table[name] = np.full_like(self.time, VDDD)
        for bit in range(8):
            self.table[f"code{bit}"] = np.zeros_like(self.time)
        self.cases = []

    def span(self, start, stop):
        return (self.time >= start) & (self.time < stop)

    def hit(self, start, electrons, intent="convert", width=2e-9):
        self.table["i_sensor"][self.span(start, start + width)] += electrons * ELECTRON / width
        self.cases.append(channel.Case(start, electrons, intent))

    def busy(self, start, stop):
        self.table["busy"][self.span(start, stop)] = VDDD

    def level(self, name, start, stop, value):
        self.table[name][self.span(start, stop)] = VDDD * value

    def valid(self, start, code):
        window = self.span(start, start + 10e-9)
        self.table["valid"][window] = VDDD
        for bit in range(8):
            self.table[f"code{bit}"][self.time >= start] = VDDD * ((code >> bit) & 1)

    def score(self):
        return channel.score(self.table, VDDD, self.cases)


def nominal(electrons, name="high"):
    return round(electrons / channel.ELECTRONS_PER_LSB[name] - channel.THRESHOLD_LSB
                 + channel.SINK_OFF_LSB)


def two_hits():
    run = Run(4e-6)
    run.hit(0.5e-6, 5000)
    run.busy(0.52e-6, 1.2e-6)
    run.valid(1.0e-6, nominal(5000))
    run.hit(2.0e-6, 20000)
    run.busy(2.02e-6, 3.5e-6)
    run.valid(3.0e-6, nominal(20000))
    return run


def test_finds_charge_of_each_pulse():
    run = two_hits()
    pulses = channel.find_hits(run.time, run.table["i_sensor"])
    assert [round(q) for _, q in pulses] == [5000, 20000]
    assert pulses[0][0] == pytest.approx(0.5e-6, abs=2e-9)


def test_clean_run_converts_all():
    result = two_hits().score()
    assert result.converted_pct == pytest.approx(100.0)
    assert [hit.code for hit in result.hits] == [nominal(5000), nominal(20000)]
    assert all(hit.placed for hit in result.hits)


def test_missing_valid_is_a_miss():
    run = two_hits()
    run.table["valid"][run.span(2.9e-6, 3.2e-6)] = 0
    assert run.score().converted_pct == pytest.approx(50.0)


def test_false_valid_counts_against():
    run = two_hits()
    run.valid(3.8e-6, 40)
    result = run.score()
    assert len(result.false_valids) == 1
    assert result.converted_pct == pytest.approx(100 * 2 / 3)


def test_hit_meant_to_convert_that_finds_busy_is_a_miss():
    # the second hit converts with its own code, but BUSY was already high
    run = two_hits()
    run.busy(1.95e-6, 2.02e-6)
    result = run.score()
    assert result.hits[1].code_ok()
    assert not result.hits[1].passed()
    assert result.converted_pct == pytest.approx(50.0)


def test_overwritten_code_fails():
    # a second, larger hit during the conversion must not set the code
    run = two_hits()
    run.level("hold_off_b", 2.2e-6, 3.0e-6, 0)
    run.hit(2.5e-6, 28000, intent="conversion")
    run.valid(3.0e-6, nominal(28000))
    result = run.score()
    assert result.hits[1].code == nominal(28000)
    assert not result.hits[1].passed()
    second = result.hits[2]
    assert second.busy and second.code is None and second.passed()
    assert second.phase == "conversion" and second.placed
    assert result.converted_pct == pytest.approx(50.0)


@pytest.mark.parametrize("own_code, converted", [(True, 100.0), (False, 100 * 2 / 3)])
def test_hit_in_a_join_may_be_dropped_or_coded_with_its_own_code(own_code, converted):
    run = two_hits()
    run.busy(3.6e-6, 3.9e-6)
    run.level("ramp_rst", 3.6e-6, 3.66e-6, 1)
    run.hit(3.62e-6, 8000, intent="join")
    run.valid(3.85e-6, nominal(8000) if own_code else nominal(8000) - 40)
    result = run.score()
    assert result.hits[2].phase == "join" and result.hits[2].placed
    assert result.converted_pct == pytest.approx(converted)


def test_dropped_hit_in_discharge_passes_and_reports_its_phase():
    run = two_hits()
    run.level("discharge", 1.2e-6, 1.5e-6, 1)
    run.busy(1.2e-6, 1.6e-6)
    run.hit(1.45e-6, 15000, intent="discharge")
    result = run.score()
    assert result.hits[1].phase == "discharge"
    assert result.converted_pct == pytest.approx(100.0)


def test_hit_that_lands_outside_its_phase_is_reported_and_must_convert():
    run = two_hits()
    run.hit(1.6e-6, 8000, intent="join")
    result = run.score()
    hit = result.hits[1]
    assert not hit.busy and hit.required and not hit.placed
    assert "listed for join" in "\n".join(channel.report(result))
    assert result.converted_pct == pytest.approx(100 * 2 / 3)


@pytest.mark.parametrize("first, second", [(5000, 5600), (5600, 5000)])
def test_codes_out_of_order_fail_in_both_orders(first, second):
    # both codes lie inside the tolerance, but the larger charge has the lower code
    codes = {5000: 44, 5600: 40}
    run = Run(4e-6)
    run.hit(0.5e-6, first)
    run.busy(0.52e-6, 1.2e-6)
    run.valid(1.0e-6, codes[first])
    run.hit(2.0e-6, second)
    run.busy(2.02e-6, 3.5e-6)
    run.valid(3.0e-6, codes[second])
    result = run.score()
    assert all(hit.code_ok() for hit in result.hits)
    assert len(result.order_faults) == 1
    assert result.converted_pct == pytest.approx(100 * 2 / 3)


@pytest.mark.parametrize("phase, lines", [
    ("discharge", {"discharge": 1, "ramp_rst": 1}),
    ("join", {"ramp_rst": 1}),
    ("steps", {"ramp_en": 1}),
    ("watch", {}),
    ("wait", {"track": 0}),
    ("conversion", {"hold_off_b": 0, "ramp_en": 1, "track": 0}),
])
def test_phase_from_control_lines(phase, lines):
    run = Run(1e-7)
    run.busy(0, 1e-7)
    for name, value in lines.items():
        run.level(name, 0, 1e-7, value)
    assert channel.phase_at(run.table, 50, 0.5 * VDDD) == phase


def test_pulse_that_is_not_listed_fails():
    run = two_hits()
    run.cases.pop()
    with pytest.raises(ValueError):
        run.score()


def test_listed_case_without_pulse_fails():
    run = two_hits()
    run.cases.append(channel.Case(3.5e-6, 1000, "convert"))
    with pytest.raises(ValueError):
        run.score()


def test_missing_column_fails():
    run = two_hits()
    del run.table["ramp_rst"]
    with pytest.raises(ValueError):
        run.score()


def test_run_with_no_required_hit_fails():
    run = Run(1e-6)
    with pytest.raises(ValueError):
        _ = run.score().converted_pct


def test_reads_listed_cases(tmp_path):
    deck = tmp_path / "hits.inc"
    deck.write_text("* generated\n* hit 1.000 30000 convert full scale\n"
                    "* hit 4.120 8000 join hit in a join\nIsensor a b 0\n")
    cases = channel.read_cases(deck)
    assert [(case.time, case.electrons, case.intent) for case in cases] == [
        (pytest.approx(1e-6), 30000, "convert"), (pytest.approx(4.12e-6), 8000, "join")]
    assert cases[1].label == "hit in a join"


@pytest.mark.parametrize("text", ["* hit 1.0 abc convert\n", "* hit 1.0 500 sideways\n",
                                  "* hit 1.0\n", "Isensor a b 0\n"])
def test_garbled_case_list_fails(tmp_path, text):
    deck = tmp_path / "hits.inc"
    deck.write_text(text)
    with pytest.raises(ValueError):
        channel.read_cases(deck)


def test_missing_case_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_cases(tmp_path / "none.inc")


def full_scale_then_small(full_code, small_code, small=500):
    run = Run(12e-6)
    run.hit(0.5e-6, 30000)
    run.busy(0.52e-6, 4.0e-6)
    run.valid(3.0e-6, full_code)
    run.hit(8.55e-6, small)
    run.busy(8.57e-6, 9.5e-6)
    run.valid(9.0e-6, small_code)
    return run


@pytest.mark.parametrize("code, error", [(8, 8 - 500 / 117.2 + 3 - 3.8), (2, 2 - 500 / 117.2 + 3 - 3.8)])
def test_smallest_code_error_in_both_directions(code, error):
    result = full_scale_then_small(nominal(30000), code).score()
    assert channel.smallest_code_error_lsb(result) == pytest.approx(abs(error))


def test_smallest_code_error_takes_the_smallest_hit_of_each_range():
    # the 500 e- hit is off by 3 codes; the full-scale hit by 1 code
    run = full_scale_then_small(nominal(30000) - 1, nominal(500) + 3)
    expected = abs(nominal(500) + 3 - run.score().hits[1].expected_code)
    assert channel.smallest_code_error_lsb(run.score()) == pytest.approx(expected)


def test_smallest_code_error_without_a_code_fails():
    run = full_scale_then_small(nominal(30000), nominal(500))
    run.table["valid"][run.span(8.9e-6, 9.2e-6)] = 0
    with pytest.raises(ValueError):
        channel.smallest_code_error_lsb(run.score())


@pytest.mark.parametrize("offset_lsb", [3.0, -3.0])
def test_baseline_error_8_us_after_full_scale_in_both_signs(offset_lsb):
    run = full_scale_then_small(nominal(30000), nominal(500))
    csp_out = np.full_like(run.time, 0.44)
    csp_out[run.span(8.4e-6, 8.6e-6)] += offset_lsb * channel.LSB_VOLTS
    error = channel.baseline_error_lsb(run.time, csp_out, run.score())
    assert error == pytest.approx(3.0, abs=1e-6)


def test_baseline_error_needs_a_full_scale_hit():
    run = two_hits()
    with pytest.raises(ValueError):
        channel.baseline_error_lsb(run.time, np.full_like(run.time, 0.44), run.score())


def test_baseline_error_needs_the_waveform_8_us_later():
    run = full_scale_then_small(nominal(30000), nominal(500))
    short = run.time < 8.0e-6
    with pytest.raises(ValueError):
        channel.baseline_error_lsb(run.time[short], np.full(short.sum(), 0.44), run.score())
