"""Ramp bench post script"""

import os
import sys
from pathlib import Path

import numpy as np

from gazflash import measure, waveform

BITS = 15
LEVELS = 16
SETUP = 100e-12
SMALL_LSB = 0.03125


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


def range_lsb(environment):
    """LSB of the run's range from the RANGE parameter that signoff passes to the script."""
    text = environment.get("SIGNOFF_RANGE")
    if text is None:
        raise RampError("SIGNOFF_RANGE is not set, so the range and its LSB are unknown")
    try:
        value = float(text)
    except ValueError:
        raise RampError(f"SIGNOFF_RANGE is not a number: {text!r}") from None
    if value not in (0, 1):
        raise RampError(f"SIGNOFF_RANGE must be 0 or 1, got {text!r}")
    return SMALL_LSB * (1 + int(value))


def threshold_error(thresholds, lsb):
    """Largest distance of a threshold from its ideal tap difference, in LSB.

    Comparator k trips at (k - 8) LSB at nominal trim with ideal taps.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (BITS,) or not np.all(np.isfinite(thresholds)):
        raise RampError(f"need {BITS} finite thresholds, got {thresholds.tolist()}")
    nominal = (np.arange(1, BITS + 1) - 8) * lsb
    return float(np.max(np.abs(thresholds - nominal)) / lsb)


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


def report(inputs, bits, lsb):
    """Print the ramp figures as 'name = number' lines."""
    codes = measure.codes(bits)
    print(f"missing_codes = {len(measure.missing_codes(codes, LEVELS))}")
    print(f"reversals = {measure.reversals(codes)}")
    print(f"bubbles = {measure.bubble_count(bits)}")

    # thresholds of the comparators that switched
    unmeasured = 0
    thresholds = []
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
        thresholds.append(value)

    # worst threshold against the ideal taps, only when every comparator has one
    if unmeasured:
        print(f"ramp: threshold_error_lsb left out, {unmeasured} comparators have no threshold", file=sys.stderr)
    else:
        print(f"threshold_error_lsb = {threshold_error(thresholds, lsb):.6g}")
    return unmeasured


def main(directory=None):
    directory = directory or os.environ.get("SIGNOFF_DIR")
    try:
        if not directory or not Path(directory).is_dir():
            raise RampError(f"SIGNOFF_DIR is not set to a run folder (got {directory!r})")
        directory = Path(directory)
        lsb = range_lsb(os.environ)
        print(f"ramp: LSB {lsb * 1000:g} mV from SIGNOFF_RANGE, thresholds judged against the ideal taps", file=sys.stderr)
        print(f"ramp: reading {directory / 'ramp.par'} and {directory / 'ramp.dat'}", file=sys.stderr)
        period, first, count, vdd = read_parameters(directory / "ramp.par")
        waves = waveform.read_wrdata(directory / "ramp.dat")
        inputs, bits = decisions(waves, period, first, count, vdd)
        print(f"ramp: {count} samples from {inputs[0]:.4g} V to {inputs[-1]:.4g} V", file=sys.stderr)
        report(inputs, bits, lsb)
    except (ValueError, OSError) as error:
        print(f"ramp: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
