"""Ramp bench post script"""

import os
import sys
from pathlib import Path

import numpy as np

from gazflash import measure, waveform

BITS = 15
LEVELS = 16
SETUP = 100e-12


class RampError(ValueError):
    """Ramp bench output that cannot be judged."""


def read_parameters(path):
    """Read the one-line 'period first count vdd' file."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: no such parameter file")
    fields = path.read_text().split()
    if len(fields) != 4:
        raise RampError(f"{path}: expected 'period first count vdd', got {len(fields)} fields")
    try:
        period, first, count, vdd = (float(field) for field in fields)
    except ValueError:
        raise RampError(f"{path}: non-numeric field in {' '.join(fields)!r}") from None
    if not (period > 0 and first > 0 and vdd > 0):
        raise RampError(f"{path}: period, first edge and supply must be positive")
    if count != int(count) or count < 2:
        raise RampError(f"{path}: sample count must be a whole number of at least 2, got {count}")
    return period, first, int(count), vdd


def decisions(waves, period, first, count, vdd):
    """Sample D before each counted CLK rise and the input at the edge before it.

    D read just before an edge holds the decision on the input sampled one
    period earlier, so the input is taken at that earlier edge.
    """
    edges = first + period * np.arange(count)
    names = [f"d{index}" for index in range(BITS)]
    voltages = np.column_stack([waveform.sample(waves, name, edges - SETUP) for name in names])
    bits = measure.logic_levels(voltages, vdd)
    inputs = waveform.sample(waves, "vid", edges - period)
    return inputs, bits


def report(inputs, bits):
    """Print the ramp figures as 'name = number' lines."""
    codes = measure.codes(bits)
    print(f"missing_codes = {len(measure.missing_codes(codes, LEVELS))}")
    print(f"reversals = {measure.reversals(codes)}")
    print(f"bubbles = {measure.bubble_count(bits)}")

    # thresholds of the comparators that switched
    unmeasured = 0
    for index in range(BITS):
        try:
            value, changes = measure.bit_threshold(inputs, bits[:, index])
        except measure.MeasureError as error:
            print(f"ramp: comparator {index + 1} has no threshold: {error}", file=sys.stderr)
            unmeasured += 1
            continue
        if changes > 1:
            print(f"ramp: comparator {index + 1} changed {changes} times, threshold is the centre of that band", file=sys.stderr)
        print(f"threshold_{index + 1} = {value:.6g}")
    return unmeasured


def main(directory=None):
    directory = directory or os.environ.get("SIGNOFF_DIR")
    try:
        if not directory or not Path(directory).is_dir():
            raise RampError(f"SIGNOFF_DIR is not set to a run folder (got {directory!r})")
        directory = Path(directory)
        print(f"ramp: reading {directory / 'ramp.par'} and {directory / 'ramp.dat'}", file=sys.stderr)
        period, first, count, vdd = read_parameters(directory / "ramp.par")
        waves = waveform.read_wrdata(directory / "ramp.dat")
        inputs, bits = decisions(waves, period, first, count, vdd)
        print(f"ramp: {count} samples from {inputs[0]:.4g} V to {inputs[-1]:.4g} V", file=sys.stderr)
        report(inputs, bits)
    except (ValueError, OSError) as error:
        print(f"ramp: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
