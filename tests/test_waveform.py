# ----------------------------------------------------------------------------
# test_waveform.py  reading bench output files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from comwilk import post
from comwilk.waveform import WaveformError, logged_figure, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    table = read_table(CASES / "spectrum_good.txt")
    assert list(table) == ["frequency", "onoise_spectrum"]
    assert table["onoise_spectrum"][1] == pytest.approx(1e-7)


@pytest.mark.parametrize("name", ["spectrum_short_row.txt", "spectrum_garbled.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        read_table(CASES / "no_such_file.txt")


def test_logged_figure():
    assert logged_figure(CASES / "noise_run.log", "gain_uv_per_e") == pytest.approx(11.8)
    with pytest.raises(WaveformError):
        logged_figure(CASES / "noise_run_garbled.log", "gain_uv_per_e")
    with pytest.raises(WaveformError):
        logged_figure(CASES / "noise_run.log", "enc_e")


def test_post_fails_cleanly_on_empty_folder(tmp_path, capsys):
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_post_noise_prints_enc(tmp_path, capsys):
    (tmp_path / "noise_spectrum.txt").write_text(
        "frequency onoise_spectrum\n0 1e-7\n1e6 1e-7\n")
    (tmp_path / "run.log").write_text("gain_uv_per_e = 10\n")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 0
    # 100 uV rms over 10 uV per electron
    assert "enc_e = 10.00" in capsys.readouterr().out
