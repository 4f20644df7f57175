"""ngspice wrdata waveforms"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or a request on it that cannot be used."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # check the header
    names = lines[0].split()
    if names[0] != "time":
        raise WaveformError(f"{path}: header must start with 'time' (wr_vecnames and wr_singlescale set?), got {names[0]!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names in header {names}")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header but no data rows")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value in data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time column is not in increasing order")
    return {name: data[:, index] for index, name in enumerate(names)}


def signal(waves, name):
    """Return a vector by name, accepting NAME or v(NAME)."""
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise WaveformError(f"vector {name!r} not in waveform (has {sorted(waves)})")


def sample(waves, name, times):
    """Interpolate a named vector linearly at the given times."""
    values = signal(waves, name)
    time = waves.get("time")
    if time is None:
        raise WaveformError("waveform has no time vector")
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise WaveformError(
            f"sample times {times.min():.6g} to {times.max():.6g} s fall outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(times, time, values)
