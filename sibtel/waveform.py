# Waveform tables and edges

import re
from pathlib import Path

import numpy as np

SCALES = ("time", "frequency")

# a figure printed as name = number
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NAMED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")


class MeasurementError(ValueError):
    pass


def read_figures(path, names):
    """Figures printed as name = number in a log, each exactly once or always alike."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        named = NAMED.match(line)
        if not named or named[1] not in names:
            continue
        figure = FIGURE.match(line)
        if not figure:
            raise MeasurementError(f"{path}:{number}: {named[1]} has no number: {line.strip()}")
        value = float(figure[2])
        if found.setdefault(figure[1], value) != value:
            raise MeasurementError(f"{path}:{number}: {figure[1]} is printed twice with different values")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_table(path, columns, min_rows=2, nan_allowed=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")

    # split into fields, skipping blank lines
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # find each column, also under the v(name) that ngspice gives an expression
    header = lines[0][1]
    if any(_is_number(name) for name in header):
        raise MeasurementError(f"{path}: first line is not a header of column names")
    found = {name: name if name in header else f"v({name})" for name in columns}
    missing = [name for name, label in found.items() if label not in header]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)} (header has {' '.join(header)})")

    # refuse a name written twice, because ngspice heads the real and imaginary parts of a complex vector alike
    repeated = [name for name, label in found.items() if header.count(label) > 1]
    if repeated:
        raise MeasurementError(f"{path}: column {', '.join(repeated)} appears more than once")

    # parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    allowed = [header.index(found[name]) for name in nan_allowed if name in found]
    bad = ~np.isfinite(data)
    bad[:, allowed] &= ~np.isnan(data[:, allowed])
    if bad.any():
        row = np.flatnonzero(bad.any(axis=1))[0]
        raise MeasurementError(f"{path}:{lines[row + 1][0]}: NaN or infinite value")

    # check the scale
    for name in SCALES:
        if name in header and len(rows) > 1:
            scale = data[:, header.index(name)]
            if not np.all(np.diff(scale) > 0):
                raise MeasurementError(f"{path}: column {name} is not strictly increasing")

    return {name: data[:, header.index(label)] for name, label in found.items()}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_record(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if any(signal.shape != time.shape for signal in signals):
        raise MeasurementError("signals and time differ in length")
    if not all(np.all(np.isfinite(array)) for array in [time, *signals]):
        raise MeasurementError("NaN or infinite sample")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time is not strictly increasing")
    return time, signals


def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate each crossing between its two samples
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
