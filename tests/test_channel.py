# ----------------------------------------------------------------------------
# test_channel.py  scoring of a whole-channel run
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from comwilk import channel
from comwilk.noise import ELECTRON

VDDD = 1.2
STEP = 1e-9


class Run:
    """Synthetic channel waveforms on a 1 ns grid."""

    def __init__(self, length):
        self.time = np.arange(0, length, STEP)
        self.table = {"time": self.time,
                      "i_sensor": np.zeros_like(self.time),
                      "range": np.zeros_like(self.time),
                      "valid": np.zeros_like(self.time),
                      "busy": np.zeros_like(self.time)}
        for bit in range(8):
            self.table[f"code{bit}"] = np.zeros_like(self.time)

    def span(self, start, stop):
        return (self.time >= start) & (self.time < stop)

    def hit(self, start, electrons, width=2e-9):
        self.table["i_sensor"][self.span(start, start + width)] += electrons * ELECTRON / width

    def busy(self, start, stop):
        self.table["busy"][self.span(start, stop)] = VDDD

    def valid(self, start, code):
        window = self.span(start, start + 10e-9)
        self.table["valid"][window] = VDDD
        for bit in range(8):
            self.table[f"code{bit}"][self.time >= start] = VDDD * ((code >> bit) & 1)


def nominal(electrons, name="high"):
    return round(electrons / channel.ELECTRONS_PER_LSB[name] - channel.THRESHOLD_LSB)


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
    result = channel.score(two_hits().table, VDDD)
    assert result.converted_pct == pytest.approx(100.0)
    assert [hit.code for hit in result.hits] == [nominal(5000), nominal(20000)]


def test_missing_valid_is_a_miss():
    run = two_hits()
    run.table["valid"][run.span(2.9e-6, 3.2e-6)] = 0
    assert channel.score(run.table, VDDD).converted_pct == pytest.approx(50.0)


def test_false_valid_counts_against():
    run = two_hits()
    run.valid(3.8e-6, 40)
    result = channel.score(run.table, VDDD)
    assert len(result.false_valids) == 1
    assert result.converted_pct == pytest.approx(100 * 2 / 3)


def test_overwritten_code_fails():
    # a second, larger hit during the conversion must not set the code
    run = two_hits()
    run.hit(2.5e-6, 30000)
    run.valid(3.0e-6, nominal(30000))
    result = channel.score(run.table, VDDD)
    assert result.hits[1].code == nominal(30000)
    assert not result.hits[1].code_ok()
    assert result.hits[2].busy and result.hits[2].code is None
    assert result.converted_pct == pytest.approx(50.0)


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
    result = channel.score(run.table, VDDD)
    assert all(hit.code_ok() for hit in result.hits)
    assert len(result.order_faults) == 1
    assert result.converted_pct == pytest.approx(100 * 2 / 3)


def test_missing_column_fails():
    table = two_hits().table
    del table["busy"]
    with pytest.raises(ValueError):
        channel.score(table, VDDD)


def test_run_with_no_required_hit_fails():
    run = Run(1e-6)
    with pytest.raises(ValueError):
        _ = channel.score(run.table, VDDD).converted_pct
