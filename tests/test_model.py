"""Calibration term, model parameters and a short model run"""

import json
from pathlib import Path

import numpy as np
import pytest

from gazflash import calterm, linearity, model
from gazflash.calterm import CalibrationTermError
from gazflash.model import ModelError

CASES = Path(__file__).parent / "cases" / "model"
LSB = 31.25
TAP_1 = -218.75

def case(name):
    return json.loads((CASES / name).read_text())


def tt_terms():
    """The calterm bench's tt figures at comparators 1 and 15, reltol 1e-4."""
    return {"calterm": {"1": {"conv_mv": -2.5625, "cal_mv": 4.326},
                        "15": {"conv_mv": 2.6875, "cal_mv": 2.834}}}


# sign of the calibration term

def test_calibration_term_is_conversion_less_calibration_trip():
    print("tt, comparator 1: conversion -2.5625 mV less calibration trip point +4.326 mV from the taps")
    assert calterm.calibration_term_mv(1, tt_terms()) == pytest.approx(-6.8885, abs=1e-4)
    assert calterm.calibration_term_mv(15, tt_terms()) == pytest.approx(-0.1465, abs=1e-4)


def test_first_flip_keeps_code_0_with_the_right_sign():
    print("conversion thresholds tap - 8.0 mV at code -1 and tap - 0.2 mV at code 0, term -6.8885 mV")
    thresholds = {-1: TAP_1 - 8.0, 0: TAP_1 - 0.2, 1: TAP_1 + 7.6}
    term = calterm.calibration_term_mv(1, tt_terms())
    seen = {code: calterm.calibration_threshold_mv(value, term) - TAP_1 for code, value in thresholds.items()}
    assert seen[-1] == pytest.approx(-1.1115, abs=1e-4)
    assert seen[0] == pytest.approx(6.6885, abs=1e-4)
    code, end = calterm.first_flip_code(thresholds, TAP_1, term)
    assert (code, end) == (0, False)
    assert thresholds[code] - TAP_1 == pytest.approx(-0.2)
    assert calterm.first_flip_code(thresholds, TAP_1, -term) == (1, False)


def test_model_search_keeps_code_0_with_the_right_sign(tmp_path):
    print("model and calibration logic, comparator 1 at tap - 8.0 mV (code -1) and tap - 0.2 mV (code 0), no noise")
    params = case("params_tt.json")
    params["noise"]["decision_mv"] = 0.0
    params["code_step_lsb"]["1"] = 7.8 / LSB
    params["track"]["residual_poly_v"] = [0.0, 0.0, 0.0, 0.0]
    offsets = np.zeros((1, 15))
    offsets[0, 0] = -0.2
    found = model.simulate_offsets(params, tmp_path, offsets, 0.0, [1], [1])
    table = found["tables"][0]
    assert table[(1, -1)] == pytest.approx(-8.0, abs=1e-6)
    assert table[(1, 0)] == pytest.approx(-0.2, abs=1e-6)
    assert found["calibration"]["codes"][0, 0] == 0
    assert found["calibration"]["threshold_error_mv"][0, 0] == pytest.approx(-0.2, abs=1e-4)


# calibration term and first flip

def test_calibration_term_is_linear_between_1_and_15():
    print("term at comparators 8 and 12 between -6.8885 and -0.1465 mV")
    assert calterm.calibration_term_mv(8, tt_terms()) == pytest.approx((-6.8885 - 0.1465) / 2, abs=1e-4)
    assert calterm.calibration_term_mv(12, tt_terms()) == pytest.approx(-6.8885 + 6.742 * 11 / 14, abs=1e-4)


@pytest.mark.parametrize("thresholds, expected", [
    ({-5: 10.0, -4: 18.0}, (-5, True)),
    ({3: -20.0, 4: -12.0, 5: -4.0}, (5, True)),
    ({-2: -3.0, -1: 4.0, 0: 12.0}, (-1, False)),
    ({"-1": "-3.0", "0": "4.0"}, (0, False)),
])
def test_first_flip_codes(thresholds, expected):
    print(f"first flip of {thresholds} at target 0, no term")
    assert calterm.first_flip_code(thresholds, 0.0, 0.0) == expected


@pytest.mark.parametrize("thresholds, message", [
    ({}, "no thresholds"),
    ({0: 5.0}, "was not measured"),
    ({-3: -9.0, -2: -1.0}, "not measured"),
    ({7: 1.0}, "outside -5 to \\+5"),
    ({0: "high"}, "not a code and a number"),
])
def test_first_flip_refuses_missing_codes(thresholds, message):
    print(f"first flip of {thresholds}")
    with pytest.raises(CalibrationTermError, match=message):
        calterm.first_flip_code(thresholds, 0.0, 0.0)


def test_calibration_term_refuses_missing_figures():
    print("calibration term without comparator 15's calterm figures, without a trip point, and outside 1 to 15")
    params = tt_terms()
    del params["calterm"]["15"]
    with pytest.raises(CalibrationTermError, match="comparator 15"):
        calterm.calibration_term_mv(3, params)
    params = tt_terms()
    del params["calterm"]["1"]["cal_mv"]
    with pytest.raises(CalibrationTermError, match="calterm 1: no cal_mv"):
        calterm.calibration_term_mv(3, params)
    with pytest.raises(CalibrationTermError, match="calterm is missing"):
        calterm.calibration_term_mv(3, {})
    with pytest.raises(CalibrationTermError, match="outside 1 to 15"):
        calterm.calibration_term_mv(16, tt_terms())


# parameters

@pytest.mark.parametrize("key", ["taps_small_v", "offset_sigma_mv", "code_step_lsb", "calterm", "noise", "decision",
                                 "track", "slice", "seed"])
def test_params_missing_a_key_fail(tmp_path, key):
    print(f"params.json without {key}")
    params = case("params_quiet.json")
    del params[key]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ModelError, match=key):
        model.read_params(path)


@pytest.mark.parametrize("change, message", [
    (lambda p: p["taps_small_v"].pop(), "67"),
    (lambda p: p["taps_large_v"].reverse(), "must rise"),
    (lambda p: p["code_step_lsb"].pop("8"), "comparator 8"),
    (lambda p: p["noise"].pop("decision_mv"), "decision_mv"),
    (lambda p: p["decision"]["time_ns"].pop(), "decision.time_ns"),
    (lambda p: p["decision"]["overdrive_mv"].reverse(), "rising"),
    (lambda p: p["slice"]["15"]["thresholds_mv"].pop("0"), "code 0"),
    (lambda p: p["calterm"]["1"].update(cal_mv="x"), "not a number"),
    (lambda p: p["track"].update(residual_poly_v=[0.0, 1.0]), "residual_poly_v"),
])
def test_params_with_bad_figures_fail(change, message):
    print(f"params with a bad figure: {message}")
    params = case("params_quiet.json")
    change(params)
    with pytest.raises(ModelError, match=message):
        model.check_params(params)


def test_params_that_are_not_json_fail(tmp_path):
    print("params.json cut short, and absent")
    path = tmp_path / "params.json"
    path.write_text((CASES / "params_quiet.json").read_text()[:200])
    with pytest.raises(ModelError, match="not JSON"):
        model.read_params(path)
    with pytest.raises(ModelError, match="no such parameter file"):
        model.read_params(tmp_path / "absent.json")


def test_code_gain_against_the_tap_step():
    print("code steps 0.25, 0.275 and 0.25 LSB on ideal taps give gains 1, 1.1 and 1")
    params = case("params_tt.json")
    params["code_step_lsb"] = {"1": 0.25, "8": 0.275, "15": 0.25}
    gains = model.code_gains(params)
    assert gains[0] == pytest.approx(1.0)
    assert gains[7] == pytest.approx(1.1)
    assert gains[3] == pytest.approx(1.0 + 0.1 * 3 / 7)
    assert gains[14] == pytest.approx(1.0)


def test_parameter_file_carries_the_calibration_term():
    print("the model's parameter file holds the calibration term from calterm")
    params = case("params_tt.json")
    lines = {line.split()[0]: line.split()[2:] for line in model.parameter_text(params).splitlines()}
    assert float(lines["calibration_term_mv"][0]) == pytest.approx(-6.8885, abs=0.001)
    assert float(lines["calibration_term_mv"][14]) == pytest.approx(-0.1465, abs=0.001)
    assert len(lines["taps_small_v"]) == 67


# short model run

@pytest.mark.parametrize("large_range", [False, True])
def test_model_run_puts_thresholds_where_the_equations_do(tmp_path, large_range):
    print(f"three noiseless draws on made-up figures, {'large' if large_range else 'small'} range: "
          "kept codes and ramp thresholds against the equations")
    params = model.check_params(case("params_quiet.json"))
    offsets = np.array([[3.0, -9.0, 0.0, 12.0, -4.0, 6.5, -1.0, 2.0, -7.5, 0.5, 9.0, -2.5, 4.0, -11.0, 7.0],
                        [-3.0, 9.0, 1.0, -12.0, 4.0, -6.5, 1.0, -2.0, 7.5, -0.5, -9.0, 2.5, -4.0, 11.0, -7.0],
                        [0.0] * 15])
    found = model.simulate_offsets(params, tmp_path, offsets, 0.0, [1, 2, 3], [1, 0, 0], large_range)
    taps = params["taps_large_v" if large_range else "taps_small_v"]
    gains = model.code_gains(params)
    inputs = model.ramp_inputs_mv(large_range)
    for draw, row in enumerate(offsets):

        # threshold of every code by the model's equations, and the first flip from it
        codes = found["calibration"]["codes"][draw]
        expected = np.empty(15)
        for k in range(1, 16):
            base = model.tap_difference_mv(taps, k, 0)
            thresholds = {code: base + row[k - 1] + gains[k - 1] * (model.tap_difference_mv(taps, k, code) - base)
                          for code in range(-5, 6)}
            term = calterm.calibration_term_mv(k, params)
            assert codes[k - 1] == calterm.first_flip_code(thresholds, base, term)[0], f"draw {draw}, comparator {k}"
            expected[k - 1] = thresholds[codes[k - 1]]
            if draw == 0:
                assert found["tables"][0][(k, 0)] == pytest.approx(row[k - 1], abs=1e-5)

        # ramp thresholds within half a ramp step
        # A sample less than about 0.008 mV above a threshold takes longer than the 2.5 ns high
        # time with this decision table, so the latch keeps its 0 and the edge moves a step.
        measured, _ = linearity.ramp_thresholds(inputs, found["ramp"][draw])
        assert np.max(np.abs(measured - expected)) <= (inputs[1] - inputs[0]) / 2 + 0.01
    assert np.all(found["calibration"]["cycles"] <= model.BUSY_LIMIT)


def test_model_refuses_a_broken_parameter_file(tmp_path):
    print("vvp on a parameter file that names an unknown figure")
    program = model.compile_bench(tmp_path)
    (tmp_path / "model_params.txt").write_text("taps_small_v 2 1.0 1.1\nbogus 1 0\n")
    (tmp_path / "draws.txt").write_text(model.draws_text(np.zeros((1, 15)), 0.0, [1], [0]))
    with pytest.raises(ModelError, match="did not finish"):
        model.simulate(tmp_path, program, 1)


def test_transfer_in_both_ranges_uses_each_range_lsb(tmp_path, capsys):
    print("offset and gain of the calibrated transfer, two draws in each range")
    params = case("params_tt.json")
    small = model.transfer(params, tmp_path, False, draws=2)
    large = model.transfer(params, tmp_path, True, draws=2)
    printed = capsys.readouterr().out
    assert "small_offset_lsb = " in printed and "large_gain_error_pct = " in printed

    # the same ramp thresholds read against a 62.5 mV LSB
    for name, result, scale in (("model_small", small, 1), ("model_large", large, 2)):
        words = model.read_words(tmp_path / name / "ramp.txt", 2, model.RAMP_SAMPLES)
        figures = [linearity.offset_and_gain(linearity.ramp_thresholds(model.ramp_inputs_mv(scale == 2), row)[0],
                                             scale * model.LSB_SMALL_MV) for row in words]
        assert np.allclose(result, np.mean(figures, axis=0))
        assert abs(result[0]) < 0.5 and abs(result[1]) < 10
