"""Thermometer and threshold measures"""

import numpy as np


class MeasureError(ValueError):
    """A measure that cannot be taken from the data given."""


def logic_levels(voltages, vdd):
    """Turn node voltages into bits, 1 above vdd/2."""
    voltages = np.asarray(voltages, dtype=float)
    if vdd <= 0:
        raise MeasureError(f"supply must be positive, got {vdd}")
    if not np.all(np.isfinite(voltages)):
        raise MeasureError("non-finite voltage in logic levels")
    return voltages > vdd / 2


def _words(bits):
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[1] == 0:
        raise MeasureError(f"expected words as rows of bits, got shape {bits.shape}")
    return bits


def codes(bits):
    """Decode thermometer words (rows, bit 0 lowest) to codes, the count of ones."""
    return _words(bits).sum(axis=1)


def clean_words(bits):
    """Mark the words that are a clean thermometer, ones from bit 0 up and zeros above."""
    bits = _words(bits)
    return np.all(bits[:, :-1] >= bits[:, 1:], axis=1)


def bubble_count(bits):
    return int(np.count_nonzero(~clean_words(bits)))


def missing_codes(codes_seen, levels=16):
    """List the codes in 0..levels-1 that never occur."""
    seen = set(np.asarray(codes_seen, dtype=int).tolist())
    return [code for code in range(levels) if code not in seen]


def reversals(codes_seen):
    """Count the downward code steps along a rising ramp."""
    codes_seen = np.asarray(codes_seen, dtype=int)
    return int(np.count_nonzero(np.diff(codes_seen) < 0))


def bit_threshold(inputs, bit):
    """Find one comparator's threshold on a rising ramp.

    The threshold is midway between the input at the last sample where the bit
    is 0 and the input at the first sample where it is 1. The second value
    returned is the number of times the bit changes; more than 1 means it
    chattered and the threshold is the centre of the chattering band. A bit
    that never changes from 0 to 1 raises MeasureError.
    """
    inputs = np.asarray(inputs, dtype=float)
    bit = np.asarray(bit, dtype=bool)
    if inputs.shape != bit.shape or inputs.ndim != 1:
        raise MeasureError(f"inputs {inputs.shape} and bit {bit.shape} must be equal 1-D arrays")
    if inputs.size < 2 or inputs[-1] <= inputs[0]:
        raise MeasureError("threshold needs a rising ramp of at least two samples")
    zeros = np.flatnonzero(~bit)
    ones = np.flatnonzero(bit)
    if zeros.size == 0 or ones.size == 0 or ones[-1] < zeros[0]:
        raise MeasureError("bit never switches from 0 to 1 along the ramp")
    changes = int(np.count_nonzero(np.diff(bit.astype(int))))
    return 0.5 * (inputs[zeros[-1]] + inputs[ones[0]]), changes


def thresholds(inputs, bits):
    """Thresholds and change counts of every bit (columns of bits)."""
    bits = _words(bits)
    results = [bit_threshold(inputs, bits[:, index]) for index in range(bits.shape[1])]
    return np.array([value for value, _ in results]), np.array([changes for _, changes in results])


def _endpoint_step(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise MeasureError("DNL and INL need at least three thresholds")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("non-finite threshold")
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step <= 0:
        raise MeasureError("last threshold must lie above the first")
    return levels, step


def dnl(levels):
    """DNL of the inner codes from thresholds, in end-point LSB."""
    levels, step = _endpoint_step(levels)
    return np.diff(levels) / step - 1.0


def inl(levels):
    """INL of every threshold against the end-point line, in end-point LSB."""
    levels, step = _endpoint_step(levels)
    return (levels - levels[0]) / step - np.arange(levels.size)


def largest(values):
    """Largest magnitude, the worst of a set of errors."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.max(np.abs(values)))
