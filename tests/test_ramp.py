"""Ramp post script tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gazflash import ramp

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 5e-9
VDD = 1.8
LSB = 0.03125


def write_ramp(folder, thresholds, count=40, start=-0.26, stop=0.26, first=2, names=None, vdd=VDD):
    """Write ramp.dat and ramp.par for comparators with the given thresholds.

    The input is sampled at every CLK rise, and its decision appears 1 ns later
    and holds for one period.
    """
    folder.mkdir(parents=True, exist_ok=True)
    edges = PERIOD * np.arange(count + first + 1)
    inputs = np.linspace(start, stop, edges.size)
    names = names or [f"v(d{index})" for index in range(15)]
    rows = []
    previous = np.zeros(15)
    for edge, value in zip(edges, inputs):
        decision = (value > np.asarray(thresholds)) * vdd
        for time, levels in ((edge, previous), (edge + 1e-9, previous), (edge + 1.03e-9, decision)):
            rows.append([time, *levels, value])
        previous = decision
    # hold the input flat between edges so vid is exact at each edge
    text = " ".join(["time", *names, "vid"]) + "\n"
    text += "".join(" ".join(f"{field:.9e}" for field in row) + "\n" for row in rows)
    (folder / "ramp.dat").write_text(text)
    (folder / "ramp.par").write_text(f"{PERIOD:.6e} {first * PERIOD:.6e} {count} {vdd}\n")
    return inputs


def run(folder, range_text="0"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if folder is None:
        del environment["SIGNOFF_DIR"]
    environment.pop("SIGNOFF_RANGE", None)
    if range_text is not None:
        environment["SIGNOFF_RANGE"] = range_text
    result = subprocess.run([sys.executable, "-m", "gazflash.ramp"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def ideal_thresholds():
    return (np.arange(1, 16) - 8) * LSB


def test_clean_ramp(tmp_path):
    inputs = write_ramp(tmp_path, ideal_thresholds())
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["missing_codes"] == 0
    assert figures["reversals"] == 0
    assert figures["bubbles"] == 0
    # each threshold is midway between the two input samples around it
    step = inputs[1] - inputs[0]
    for k, threshold in enumerate(ideal_thresholds(), start=1):
        above = inputs[inputs > threshold][0]
        assert figures[f"threshold_{k}"] == pytest.approx(above - step / 2, abs=1e-6)


def test_decision_paired_with_input_one_period_earlier(tmp_path):
    # a coarse ramp, so that pairing with the wrong edge moves the threshold by one step
    inputs = write_ramp(tmp_path, ideal_thresholds(), count=20)
    step = inputs[1] - inputs[0]
    _, figures = run(tmp_path)
    above = inputs[inputs > LSB][0]
    assert figures["threshold_9"] == pytest.approx(above - step / 2, abs=step / 10)


def test_offset_comparator_moves_only_its_threshold(tmp_path):
    thresholds = ideal_thresholds()
    thresholds[14] += 0.02
    thresholds[0] -= 0.02
    _, figures = run_written(tmp_path, thresholds, count=120, start=-0.3, stop=0.3)
    assert figures["threshold_15"] == pytest.approx(7 * LSB + 0.02, abs=0.003)
    assert figures["threshold_1"] == pytest.approx(-7 * LSB - 0.02, abs=0.003)
    assert figures["threshold_8"] == pytest.approx(0.0, abs=0.003)


def run_written(folder, thresholds, **options):
    write_ramp(folder, thresholds, **options)
    result, figures = run(folder)
    assert result.returncode == 0, result.stderr
    return result, figures


def test_swapped_comparators_give_bubbles_and_reversals(tmp_path):
    thresholds = ideal_thresholds()
    thresholds[[4, 5]] = thresholds[[5, 4]]
    _, figures = run_written(tmp_path, thresholds, count=120)
    assert figures["bubbles"] > 0
    assert figures["missing_codes"] == 0
    assert figures["threshold_5"] > figures["threshold_6"]


def test_late_comparator_misses_a_code(tmp_path):
    thresholds = ideal_thresholds()
    thresholds[6] = thresholds[7] + 0.002
    _, figures = run_written(tmp_path, thresholds, count=120)
    assert figures["missing_codes"] == 1
    assert figures["reversals"] == 0


def test_stuck_comparator_is_reported_without_a_threshold(tmp_path):
    thresholds = ideal_thresholds()
    thresholds[14] = 1.0
    result, figures = run_written(tmp_path, thresholds)
    assert figures["missing_codes"] == 1
    assert "threshold_15" not in figures
    assert "comparator 15" in result.stderr


def test_falling_code_counts_a_reversal():
    bits = np.array([[1] * code + [0] * (15 - code) for code in (0, 1, 2, 3, 2, 3, 4)], dtype=bool)
    assert ramp.measure.reversals(ramp.measure.codes(bits)) == 1


def test_plain_vector_names_are_accepted(tmp_path):
    names = [f"d{index}" for index in range(15)]
    _, figures = run_written(tmp_path, ideal_thresholds(), names=names)
    assert figures["missing_codes"] == 0


def test_committed_case():
    result, figures = run(CASES / "ramp")
    assert result.returncode == 0, result.stderr
    assert figures["missing_codes"] == 0
    assert figures["reversals"] == 0
    assert figures["threshold_15"] == pytest.approx(7 * LSB, abs=0.01)


def test_logic_levels_follow_the_supply(tmp_path):
    # bits written at 1.8 V read as zeros when the file says the supply is 3.9 V
    write_ramp(tmp_path, ideal_thresholds())
    (tmp_path / "ramp.par").write_text(f"{PERIOD} {2 * PERIOD} 40 3.9\n")
    result, figures = run(tmp_path)
    assert figures["missing_codes"] == 15


def garble(folder, name, old, new):
    path = folder / name
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "ramp.dat").unlink(),
    lambda folder: (folder / "ramp.par").unlink(),
    lambda folder: (folder / "ramp.par").write_text("5e-9 1e-8 40\n"),
    lambda folder: (folder / "ramp.par").write_text("5e-9 1e-8 forty 1.8\n"),
    lambda folder: (folder / "ramp.par").write_text("5e-9 1e-8 40.5 1.8\n"),
    lambda folder: (folder / "ramp.par").write_text("5e-9 1e-8 400 1.8\n"),
    lambda folder: (folder / "ramp.par").write_text("5e-9 0.2e-8 40 1.8\n"),
    lambda folder: (folder / "ramp.dat").write_text(""),
    lambda folder: garble(folder, "ramp.dat", "v(d7)", "v(q7)"),
    lambda folder: garble(folder, "ramp.dat", "vid", "vin"),
    lambda folder: garble(folder, "ramp.dat", "e-09 ", "e-09 x"),
    lambda folder: garble(folder, "ramp.dat", "\n", "\n 1.0\n"),
], ids=["no dat", "no par", "short par", "text par", "fractional count", "beyond record",
        "first edge too early", "empty dat", "missing bit", "missing input", "text field", "short row"])
def test_bad_input_fails(tmp_path, damage):
    write_ramp(tmp_path, ideal_thresholds())
    damage(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "ramp: error:" in result.stderr
    assert "missing_codes" not in figures


def test_missing_run_folder_fails(tmp_path):
    result, _ = run(tmp_path / "absent")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_unset_run_folder_fails():
    result, _ = run(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_threshold_error_known_answer(tmp_path):
    # comparator 15 sits 10 mV (0.32 LSB) above its tap difference, the rest on their taps
    thresholds = ideal_thresholds()
    thresholds[14] += 0.010
    inputs = write_ramp(tmp_path, thresholds, count=400, start=-0.26, stop=0.26)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    step = inputs[1] - inputs[0]
    assert figures["threshold_error_lsb"] == pytest.approx(0.010 / LSB, abs=step / LSB)


def test_threshold_error_below_the_tap(tmp_path):
    # a threshold below its tap counts by its magnitude
    thresholds = ideal_thresholds()
    thresholds[0] -= 0.010
    inputs = write_ramp(tmp_path, thresholds, count=400)
    _, figures = run(tmp_path)
    step = inputs[1] - inputs[0]
    assert figures["threshold_error_lsb"] == pytest.approx(0.010 / LSB, abs=step / LSB)


@pytest.mark.parametrize("first, last", [(-0.004, 0.012), (-0.012, 0.004)], ids=["worst last", "worst first"])
def test_threshold_error_picks_the_worst(tmp_path, first, last):
    thresholds = ideal_thresholds()
    thresholds[0] += first
    thresholds[14] += last
    inputs = write_ramp(tmp_path, thresholds, count=400)
    _, figures = run(tmp_path)
    step = inputs[1] - inputs[0]
    assert figures["threshold_error_lsb"] == pytest.approx(0.012 / LSB, abs=step / LSB)


def test_threshold_error_in_the_large_range(tmp_path):
    # the same 20 mV error is 0.32 LSB of the large range
    thresholds = 2 * ideal_thresholds()
    thresholds[14] += 0.020
    inputs = write_ramp(tmp_path, thresholds, count=400, start=-0.52, stop=0.52)
    result, figures = run(tmp_path, range_text="1")
    assert result.returncode == 0, result.stderr
    step = inputs[1] - inputs[0]
    assert figures["threshold_error_lsb"] == pytest.approx(0.020 / (2 * LSB), abs=step / (2 * LSB))


def test_threshold_error_needs_every_threshold(tmp_path):
    thresholds = ideal_thresholds()
    thresholds[14] = 1.0
    result, figures = run_written(tmp_path, thresholds)
    assert "threshold_error_lsb" not in figures
    assert "threshold_error_lsb left out" in result.stderr


@pytest.mark.parametrize("range_text", [None, "", "two", "0.5", "2"], ids=["unset", "empty", "text", "fraction", "beyond"])
def test_bad_range_fails(tmp_path, range_text):
    write_ramp(tmp_path, ideal_thresholds())
    result, figures = run(tmp_path, range_text=range_text)
    assert result.returncode != 0
    assert "ramp: error:" in result.stderr
    assert "threshold_error_lsb" not in figures
    assert "missing_codes" not in figures
