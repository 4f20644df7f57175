"""Linearity and SNDR measure tests"""

import numpy as np
import pytest

from gazflash import linearity
from gazflash.linearity import LinearityError

LSB = 31.25
IDEAL = (np.arange(1, 16) - 8) * LSB


def quantise(inputs, thresholds=IDEAL):
    return (np.asarray(inputs)[:, None] > np.asarray(thresholds)).sum(axis=1)


def tone(samples=4096, cycles=1987, amplitude=0.99 * 8 * LSB, phase=0.1):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def words_of(inputs, thresholds):
    bits = np.asarray(inputs)[:, None] > np.asarray(thresholds)
    return (bits * (1 << np.arange(15))).sum(axis=1)


# SNDR

def test_ideal_quantiser_sndr():
    print("ideal 4-bit quantiser, full-scale tone, 1987 cycles in 4096 samples")
    value = linearity.sndr_db(quantise(tone()), 1987)
    assert value == pytest.approx(25.8, abs=0.1)


def test_half_scale_tone_loses_six_db():
    print("the same quantiser at half amplitude")
    full = linearity.sndr_db(quantise(tone()), 1987)
    half = linearity.sndr_db(quantise(tone(amplitude=0.5 * 0.99 * 8 * LSB)), 1987)
    assert full - half == pytest.approx(6.0, abs=0.6)


def test_spectrum_puts_full_scale_at_zero_dbfs():
    print("bin power of a full-scale tone in dBFS")
    spectrum = linearity.spectrum_dbfs(quantise(tone(samples=1024, cycles=497)), 497, 8)
    assert spectrum[497] == pytest.approx(20 * np.log10(0.99), abs=0.15)
    assert np.argmax(spectrum[1:]) + 1 == 497


@pytest.mark.parametrize("codes, cycles, message", [
    (np.array([], dtype=int), 3, "at least 16"),
    (np.arange(8), 3, "at least 16"),
    (np.zeros((4, 16)), 3, "1-D"),
    (quantise(tone(samples=4096, cycles=1987)), 1024, "share no factor"),
    (quantise(tone(samples=4096, cycles=1987)), 1987.5, "whole number"),
    (quantise(tone(samples=4096, cycles=1987)), 2049, "between 0"),
    (quantise(tone(samples=4096, cycles=1987)), 1979, "not a coherent tone"),
    (np.array(["a"] * 32), 3, "finite numbers"),
    (np.r_[np.nan, np.ones(31)], 3, "finite numbers"),
])
def test_sndr_refuses_bad_records(codes, cycles, message):
    print(f"SNDR of a bad record: {message}")
    with pytest.raises(LinearityError, match=message):
        linearity.sndr_db(codes, cycles)


def test_sndr_refuses_a_tone_off_its_bin():
    print("a tone half a bin away from the bin given")
    codes = quantise(0.99 * 8 * LSB * np.sin(2 * np.pi * 1987.5 * np.arange(4096) / 4096))
    with pytest.raises(LinearityError, match="not a coherent tone"):
        linearity.sndr_db(codes, 1987)


# DNL and INL

def test_one_threshold_moved_up():
    print("threshold 5 moved up by 0.2 LSB")
    levels = IDEAL.copy()
    levels[4] += 0.2 * LSB
    dnl = linearity.dnl(levels)
    inl = linearity.inl(levels)
    assert dnl[3] == pytest.approx(0.2, abs=1e-12)
    assert dnl[4] == pytest.approx(-0.2, abs=1e-12)
    assert np.delete(dnl, [3, 4]) == pytest.approx(np.zeros(12), abs=1e-12)
    assert inl[4] == pytest.approx(0.2, abs=1e-12)
    assert np.delete(inl, 4) == pytest.approx(np.zeros(14), abs=1e-12)


def test_end_point_line_removes_offset_and_gain():
    print("thresholds with 2% gain and 0.1 LSB offset")
    levels = IDEAL * 1.02 + 0.1 * LSB
    assert linearity.dnl(levels) == pytest.approx(np.zeros(14), abs=1e-12)
    assert linearity.inl(levels) == pytest.approx(np.zeros(15), abs=1e-12)
    offset, gain = linearity.offset_and_gain(levels, LSB)
    assert offset == pytest.approx(0.1, abs=1e-12)
    assert gain == pytest.approx(2.0, abs=1e-9)
    assert linearity.endpoint_step(levels) == pytest.approx(1.02 * LSB)


def test_end_threshold_moved_sets_the_step():
    print("threshold 15 moved up by 1.4 LSB widens the end-point step by 0.1 LSB")
    levels = IDEAL.copy()
    levels[14] += 1.4 * LSB
    assert linearity.endpoint_step(levels) == pytest.approx(1.1 * LSB)
    assert linearity.dnl(levels)[-1] == pytest.approx(2.4 / 1.1 - 1)


@pytest.mark.parametrize("up, down", [(4, 10), (10, 4)])
def test_worst_picks_the_largest_magnitude(up, down):
    print(f"threshold {up + 1} up 0.2 LSB and threshold {down + 1} down 0.3 LSB")
    levels = IDEAL.copy()
    levels[up] += 0.2 * LSB
    levels[down] -= 0.3 * LSB
    assert linearity.worst_dnl(levels) == pytest.approx(0.3)
    assert linearity.worst_inl(levels) == pytest.approx(0.3)


@pytest.mark.parametrize("levels, message", [
    (IDEAL[:14], "need 15"),
    (np.r_[IDEAL[:14], np.nan], "not finite"),
    (IDEAL[::-1], "above the first"),
    ([], "need 15"),
])
def test_dnl_refuses_bad_thresholds(levels, message):
    print(f"DNL of bad thresholds: {message}")
    with pytest.raises(LinearityError, match=message):
        linearity.dnl(levels)
    with pytest.raises(LinearityError, match=message):
        linearity.inl(levels)


# thresholds from a ramp

def test_ramp_thresholds_found_within_half_a_step():
    print("ramp of 1024 samples over thresholds with known errors")
    levels = IDEAL + np.linspace(-3, 3, 15)
    inputs = np.linspace(-8.25 * LSB, 8.25 * LSB, 1024)
    found, changes = linearity.ramp_thresholds(inputs, words_of(inputs, levels))
    step = inputs[1] - inputs[0]
    assert np.max(np.abs(found - levels)) <= step / 2 + 1e-9
    assert np.all(changes == 1)


def test_ramp_threshold_of_a_chattering_bit_is_its_band_centre():
    print("comparator 8 chatters between -1 and +1 mV")
    inputs = np.linspace(-260, 260, 1041)
    words = words_of(inputs, IDEAL)
    band = np.flatnonzero(np.abs(inputs) <= 1.0)
    words[band[::2]] ^= 1 << 7
    found, changes = linearity.ramp_thresholds(inputs, words)
    assert changes[7] > 1
    assert found[7] == pytest.approx(0.0, abs=0.6)


@pytest.mark.parametrize("inputs, words, message", [
    (np.linspace(260, -260, 64), None, "rising"),
    (np.linspace(-260, 260, 64), "short", "inputs against"),
    (np.linspace(-100, 100, 64), None, "never switches"),
    (np.linspace(-260, 260, 64), "negative", "outside"),
    (np.linspace(-260, 260, 64), "float", "integers"),
])
def test_ramp_thresholds_refuse_bad_ramps(inputs, words, message):
    print(f"ramp thresholds from a bad ramp: {message}")
    codes = words_of(np.sort(inputs), IDEAL)
    if words == "short":
        codes = codes[:-1]
    elif words == "negative":
        codes[3] = -1
    elif words == "float":
        codes = codes.astype(float)
    with pytest.raises(LinearityError, match=message):
        linearity.ramp_thresholds(inputs, codes)
