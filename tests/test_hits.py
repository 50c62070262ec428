# ----------------------------------------------------------------------------
# test_hits.py  generated sensor pulses of the channel testbenches
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from comwilk import channel

BENCHES = Path(__file__).parent.parent / "benches"


def load_generator():
    spec = importlib.util.spec_from_file_location("hits", BENCHES / "hits.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_includes_match_their_tables(tmp_path):
    hits = load_generator()
    hits.main(tmp_path)
    for name in hits.DECKS:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


def test_listed_cases_read_back_as_written():
    hits = load_generator()
    for name, table in hits.DECKS.items():
        cases = channel.read_cases(BENCHES / name)
        assert [(round(case.time * 1e6, 4), case.electrons, case.intent) for case in cases] == \
            [(start, electrons, intent) for start, electrons, intent, _ in table]


@pytest.mark.parametrize("electrons", [500, 120000])
def test_pulse_charge_is_exact_on_the_linearized_grid(electrons):
    # the testbench writes its waveforms on a 0.5 ns grid from time zero
    hits = load_generator()
    text = hits.include_text([(1.0, electrons, "convert", "")])
    points = [line[2:].split() for line in text.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    time = np.array([float(t) for t, _ in points])
    current = np.array([float(i) for _, i in points])
    grid = np.arange(0.99e-6, 1.01e-6, 0.5e-9)
    sampled = np.interp(grid, time, current)
    found = channel.find_hits(grid, sampled)
    assert len(found) == 1
    assert found[0][1] == pytest.approx(electrons, rel=1e-4)
