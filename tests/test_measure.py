"""Thermometer, threshold and linearity tests"""

import numpy as np
import pytest

from gazflash import measure
from gazflash.measure import MeasureError


def thermometer(code, bits=15):
    return [1] * code + [0] * (bits - code)


def test_logic_levels_split_at_half_supply():
    levels = measure.logic_levels([[0.0, 0.89, 0.91, 1.8]], vdd=1.8)
    assert levels.tolist() == [[False, False, True, True]]
    levels = measure.logic_levels([[0.0, 0.89, 0.91, 1.8]], vdd=3.6)
    assert levels.tolist() == [[False, False, False, False]]


def test_logic_levels_reject_nan():
    with pytest.raises(MeasureError):
        measure.logic_levels([[0.0, np.nan]], vdd=1.8)


def test_codes_count_ones():
    words = [thermometer(code) for code in (0, 1, 7, 15)]
    assert measure.codes(words).tolist() == [0, 1, 7, 15]


def test_bubbles():
    clean = thermometer(5)
    low_hole = [1, 0, 1] + [0] * 12
    top_only = [0] * 14 + [1]
    assert measure.clean_words([clean, low_hole, top_only]).tolist() == [True, False, False]
    assert measure.bubble_count([clean, low_hole, top_only, clean]) == 2
    assert measure.bubble_count([thermometer(0), thermometer(15)]) == 0


def test_missing_codes():
    assert measure.missing_codes(range(16)) == []
    assert measure.missing_codes([0, 1, 2, 4, 5, 15, 15]) == [3] + list(range(6, 15))
    assert measure.missing_codes([3, 3], levels=4) == [0, 1, 2]


def test_reversals_count_downward_steps():
    assert measure.reversals([0, 1, 1, 2, 3]) == 0
    assert measure.reversals([0, 2, 1, 2, 3, 2]) == 2
    assert measure.reversals([3, 2, 1, 0]) == 3


def test_threshold_midway_between_last_zero_and_first_one():
    inputs = np.linspace(-0.1, 0.1, 21)
    bit = inputs > 0.033
    value, changes = measure.bit_threshold(inputs, bit)
    assert value == pytest.approx(0.035)
    assert changes == 1


def test_threshold_sign_follows_input():
    inputs = np.linspace(-0.1, 0.1, 21)
    value, _ = measure.bit_threshold(inputs, inputs > -0.047)
    assert value == pytest.approx(-0.045)


def test_chattering_bit_gives_band_centre_and_count():
    inputs = np.arange(10) * 0.01
    bit = np.array([0, 0, 0, 1, 0, 1, 0, 1, 1, 1], dtype=bool)
    value, changes = measure.bit_threshold(inputs, bit)
    assert value == pytest.approx(0.045)
    assert changes == 5


@pytest.mark.parametrize("bit", [[0] * 6, [1] * 6, [1, 1, 1, 0, 0, 0]])
def test_bit_that_never_rises_fails(bit):
    with pytest.raises(MeasureError, match="never switches"):
        measure.bit_threshold(np.arange(6.0), np.array(bit, dtype=bool))


def test_falling_input_fails():
    with pytest.raises(MeasureError, match="rising"):
        measure.bit_threshold(np.arange(6.0)[::-1], np.array([0, 0, 0, 1, 1, 1], dtype=bool))


def test_thresholds_of_every_bit_in_order():
    inputs = np.linspace(-8.5, 8.5, 171)
    ideal = np.arange(-7, 8) + 0.03
    bits = inputs[:, None] > ideal[None, :]
    values, changes = measure.thresholds(inputs, bits)
    assert values == pytest.approx(ideal + 0.02, abs=1e-9)
    assert changes.tolist() == [1] * 15


def test_dnl_inl_of_ideal_thresholds_are_zero():
    levels = np.arange(15) * 1.0 - 7
    assert measure.dnl(levels) == pytest.approx(np.zeros(14))
    assert measure.inl(levels) == pytest.approx(np.zeros(15))


def test_dnl_inl_known_answer():
    # threshold 5 moved up by 0.3 LSB, end points fixed
    levels = np.arange(15, dtype=float)
    levels[5] += 0.3
    expected_dnl = np.zeros(14)
    expected_dnl[4] = 0.3
    expected_dnl[5] = -0.3
    expected_inl = np.zeros(15)
    expected_inl[5] = 0.3
    assert measure.dnl(levels) == pytest.approx(expected_dnl)
    assert measure.inl(levels) == pytest.approx(expected_inl)
    assert measure.largest(measure.dnl(levels)) == pytest.approx(0.3)


def test_endpoint_line_removes_gain_and_offset():
    levels = 2.0 * (np.arange(15) - 7) + 0.4
    levels[9] -= 0.5
    assert measure.inl(levels)[9] == pytest.approx(-0.25)
    assert measure.dnl(levels)[8] == pytest.approx(-0.25)
    assert measure.dnl(levels)[9] == pytest.approx(0.25)


def test_endpoint_step_measured_on_the_line():
    # gain 2 with the step taken from the end points, not a fixed 1
    levels = 2.0 * np.arange(15)
    assert measure.dnl(levels) == pytest.approx(np.zeros(14))


def test_dnl_needs_rising_end_points():
    with pytest.raises(MeasureError):
        measure.dnl(np.arange(15.0)[::-1])
    with pytest.raises(MeasureError):
        measure.inl([0.0, 1.0])


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.2], [0.4, -0.1, -0.2], [-0.2, 0.1, 0.35]])
def test_largest_takes_magnitude_in_any_order(values):
    assert measure.largest(values) == pytest.approx(max(abs(value) for value in values))
    assert measure.largest(values[::-1]) == pytest.approx(max(abs(value) for value in values))
