"""Thresholds, DNL, INL and SNDR"""

import math

import numpy as np

from gazflash import measure

BITS = 15


class LinearityError(ValueError):
    """Codes or thresholds that cannot give a linearity figure."""


def word_bits(words, bits=BITS):
    """Split thermometer words (integers, bit 0 from comparator 1) into rows of bits."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise LinearityError(f"expected a 1-D list of words, got shape {words.shape}")
    if not np.issubdtype(words.dtype, np.integer):
        raise LinearityError(f"words must be integers, got {words.dtype}")
    if np.any(words < 0) or np.any(words >= 1 << bits):
        raise LinearityError(f"a word lies outside 0 to {(1 << bits) - 1}")
    return (words[:, None] >> np.arange(bits)) & 1 == 1


def ramp_thresholds(inputs, words, bits=BITS):
    """Threshold of every comparator from a rising ramp and its thermometer words.

    Returns the thresholds in the unit of inputs and the number of changes of each bit, which
    is more than 1 where noise made a bit chatter (the threshold is then the band's centre).
    """
    inputs = np.asarray(inputs, dtype=float)
    bits_seen = word_bits(words, bits)
    if inputs.shape != (bits_seen.shape[0],):
        raise LinearityError(f"{inputs.size} inputs against {bits_seen.shape[0]} words")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise LinearityError("ramp inputs must be finite and rising")
    try:
        return measure.thresholds(inputs, bits_seen)
    except measure.MeasureError as error:
        raise LinearityError(f"ramp: {error}") from None


def _levels(thresholds, bits=BITS):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (bits,):
        raise LinearityError(f"need {bits} thresholds, got shape {thresholds.shape}")
    if not np.all(np.isfinite(thresholds)):
        raise LinearityError("a threshold is not finite")
    return thresholds


def endpoint_step(thresholds):
    """Mean step between the first and the last threshold."""
    thresholds = _levels(thresholds)
    step = (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)
    if step <= 0:
        raise LinearityError("the last threshold must lie above the first")
    return step


def dnl(thresholds):
    """DNL of the 14 inner codes against the end-point step, in that step."""
    try:
        return measure.dnl(_levels(thresholds))
    except measure.MeasureError as error:
        raise LinearityError(str(error)) from None


def inl(thresholds):
    """INL of every threshold against the end-point line, in the end-point step."""
    try:
        return measure.inl(_levels(thresholds))
    except measure.MeasureError as error:
        raise LinearityError(str(error)) from None


def worst_dnl(thresholds):
    """Largest |DNL| of a transfer."""
    return measure.largest(dnl(thresholds))


def worst_inl(thresholds):
    """Largest |INL| of a transfer."""
    return measure.largest(inl(thresholds))


def offset_and_gain(thresholds, lsb):
    """Offset in LSB and gain error in % of a transfer whose thresholds should sit at (k - 8) LSB."""
    thresholds = _levels(thresholds)
    if not lsb > 0:
        raise LinearityError(f"LSB must be positive, got {lsb}")
    offset = (thresholds[0] + thresholds[-1]) / 2 / lsb
    gain = (thresholds[-1] - thresholds[0]) / ((thresholds.size - 1) * lsb) - 1
    return offset, 100 * gain


def _coherent(codes, cycles):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 16:
        raise LinearityError(f"need a 1-D record of at least 16 codes, got shape {codes.shape}")
    if not np.issubdtype(codes.dtype, np.number) or not np.all(np.isfinite(codes)):
        raise LinearityError("codes must be finite numbers")
    if int(cycles) != cycles or not 0 < cycles < codes.size / 2:
        raise LinearityError(f"tone cycles {cycles} must be a whole number between 0 and {codes.size // 2}")
    if math.gcd(int(cycles), codes.size) != 1:
        raise LinearityError(f"{cycles} cycles in {codes.size} samples repeat the same phases; a coherent "
                             "record needs them to share no factor")
    return codes.astype(float), int(cycles)


def power_spectrum(codes, cycles):
    """One-sided power of every bin from 0 to N/2, in code units squared, no window."""
    codes, cycles = _coherent(codes, cycles)
    size = codes.size
    power = np.abs(np.fft.rfft(codes)) ** 2 / size ** 2
    power[1:(size + 1) // 2] *= 2
    return power


def sndr_db(codes, cycles):
    """SNDR of a coherent tone at bin cycles, with every other bin but DC as noise and distortion."""
    power = power_spectrum(codes, cycles)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal < rest:
        raise LinearityError(f"bin {cycles} holds less power than the rest of the spectrum, so the record "
                             "is not a coherent tone at that bin")
    if rest <= 0:
        raise LinearityError("no noise or distortion in the record, so SNDR is unbounded")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes, cycles, full_scale):
    """Power of every bin in dB against a full-scale sine of amplitude full_scale codes."""
    power = power_spectrum(codes, cycles)
    reference = full_scale ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / reference)
