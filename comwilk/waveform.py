# ----------------------------------------------------------------------------
# waveform.py  reading ngspice wrdata tables
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to numpy array; the first column is
    the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if not rows:
        raise WaveformError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def logged_figure(log_path, name):
    """Return the value printed as 'name = number' in an ngspice log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FileNotFoundError(f"{log_path}: no such log")
    value = None
    for line in log_path.read_text().splitlines():
        left, sep, right = line.partition("=")
        if sep and left.strip() == name:
            try:
                value = float(right.split()[0])
            except (ValueError, IndexError):
                raise WaveformError(f"{log_path}: unreadable value for {name}") from None
    if value is None:
        raise WaveformError(f"{log_path}: {name} not printed")
    return value
