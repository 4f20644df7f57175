"""Characterisation parsing and fitting tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gazflash import characterise

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
BENCHES = ROOT / "benches"
LSB = 0.03125


def test_figures_reads_numbers_and_skips_garbled_lines():
    print("characterise: figures of a garbled log")
    found = characterise.figures((CASES / "garbled_run.txt").read_text())
    assert found["slice_mv_14_0"] == pytest.approx(192.268)
    assert "slice_nominal_mv_14" not in found
    assert "tap_small_t0" not in found
    with pytest.raises(characterise.CharacteriseError, match="slice_nominal_mv_14"):
        characterise.need(found, "slice_nominal_mv_14", "garbled")
    with pytest.raises(characterise.CharacteriseError, match="not finite"):
        characterise.need(found, "e_cal_mv", "garbled")


def test_errors_void_a_run_but_not_a_checked_measure():
    print("characterise: error lines of an ngspice log")
    text = "Error: measure  q_edge  when(WHEN) : out of interval\nError on line 12\nTimestep too small\nfigure = 1\n"
    found = characterise.errors(text)
    assert found == ["Error on line 12", "Timestep too small"]


def test_taps_from_a_log():
    print("characterise: taps of both ranges")
    found = characterise.figures((CASES / "converter_run.txt").read_text())
    small, large = characterise.read_taps(found)
    assert len(small) == 67 and len(large) == 67
    assert small[0] == pytest.approx(1.0 - 33 * 0.00390625 * 0.99, abs=1e-6)
    assert characterise.tap(small, 28) - characterise.tap(small, -28) == pytest.approx(56 * 0.00390625 * 0.99, abs=2e-6)
    assert characterise.tap(large, 1) > characterise.tap(large, 0)


def test_taps_fail_when_missing_or_out_of_order():
    print("characterise: taps missing or out of order")
    found = characterise.figures((CASES / "converter_run.txt").read_text())
    broken = dict(found)
    del broken["tap_large_tp5"]
    with pytest.raises(characterise.CharacteriseError, match="tap_large_tp5"):
        characterise.read_taps(broken)
    swapped = dict(found)
    swapped["tap_small_tp5"], swapped["tap_small_tp6"] = found["tap_small_tp6"], found["tap_small_tp5"]
    with pytest.raises(characterise.CharacteriseError, match="do not rise"):
        characterise.read_taps(swapped)


def test_slice_thresholds_and_negative_codes():
    print("characterise: slice thresholds by code")
    found = characterise.figures((CASES / "converter_run.txt").read_text())
    thresholds, nominal = characterise.slice_thresholds(found, 14)
    assert thresholds == {"0": pytest.approx(192.268), "-1": pytest.approx(184.406)}
    assert nominal == pytest.approx(186.956)
    del found["slice_mv_15_0"]
    with pytest.raises(characterise.CharacteriseError, match="code 0"):
        characterise.slice_thresholds(found, 15)


def test_missing_code_follows_the_first_flip_rule():
    print("characterise: codes that the first flip still needs")
    # flips at 0 (192 - 4 > 187) and not at -1 (184 - 4 < 187): decided
    assert characterise.missing_code({"0": 192.0, "-1": 184.0}, 187.0, 4.0) is None
    # -1 flips as well, so -2 is needed
    assert characterise.missing_code({"0": 200.0, "-1": 192.0}, 187.0, 4.0) == -2
    # nothing flips, so the code above the highest is needed
    assert characterise.missing_code({"0": 180.0, "1": 188.0}, 187.0, 4.0) == 2
    # a flip at -5 is an end code
    assert characterise.missing_code({"-5": 200.0, "-4": 208.0}, 187.0, 4.0) is None
    # the sign of the term matters: with -4 mV the search sees the trip point higher
    assert characterise.missing_code({"0": 186.0, "-1": 178.0}, 187.0, -4.0) is None
    assert characterise.missing_code({"0": 186.0, "-1": 178.0}, 187.0, 4.0) == 1


def synthetic_instances(shift, step, offsets, times, undecided=()):
    """Printed figures of the instance deck for known sensitivities, offsets and decision times."""
    found = {}
    lsb_mv = 1000 * LSB
    spread = iter(offsets)
    timing = iter(times)
    for index, (k, role) in enumerate(characterise.INSTANCES):
        nominal0 = 31.25 * (k - 8)
        nominal1 = nominal0 + 7.8125
        found[f"instance_nominal0_mv_{index}"] = nominal0
        found[f"instance_nominal1_mv_{index}"] = nominal1
        base = nominal0 + 3.0
        swing_mv = 1000 * characterise.SWING_V
        if role == "X":
            found[f"instance_first_mv_{index}"] = base - shift[k][0] * swing_mv
            found[f"instance_second_mv_{index}"] = base + shift[k][0] * swing_mv
        elif role == "Y":
            found[f"instance_first_mv_{index}"] = base + 8 - shift[k][1] * swing_mv
            found[f"instance_second_mv_{index}"] = base + 8 + shift[k][1] * swing_mv
        elif role in "ZW":
            found[f"instance_first_mv_{index}"] = base
            found[f"instance_second_mv_{index}"] = base + step[k] * lsb_mv
        else:
            found[f"instance_first_mv_{index}"] = nominal0 + next(spread)
            level, (first, second, third) = next(timing)
            found[f"decision_overdrive_mv_{index}"] = level
            found[f"decision_ns_{index}_13"] = first
            found[f"decision_ns_{index}_14"] = second
            found[f"decision_ns_{index}_15"] = third
    return found


SHIFT = {1: (0.9, 0.7), 8: (-0.02, 0.05), 15: (-0.6, -0.8)}
STEP = {1: 0.244, 8: 0.269, 15: 0.254}
OFFSETS = [1.0, -2.0, 0.5, 3.0, -1.5, 0.0, 2.5, -3.0, 1.5, -0.5]
LEVELS = [0.1, 0.2, 0.4, 0.7, 1.2, 2.0, 3.5, 7.8125, 15, 30]
TIMES = [(level, (1.5 - 0.05 * math.log(level), 1.4 - 0.05 * math.log(level), 1.45)) for level in LEVELS]


def test_calterm_figures_and_failed_checks():
    print("a calterm log with its figures, one whose checks failed, and one without its trip point")
    found = characterise.figures("calterm_mv = -6.80\ncalterm_conv_mv = -2.562\ncalterm_cal_mv = 4.24\n"
                                 "calterm_cal_width_mv = 0.31\ncalterm_line_residual_mv = 0.0013\n"
                                 "calterm_replica_mv = -0.18\ncalterm_gain = 0.0069\ncalterm_failures = 0\n")
    figures = characterise.read_calterm(found, "calterm1")
    assert figures["conv_mv"] == pytest.approx(-2.562)
    assert figures["cal_mv"] == pytest.approx(4.24)
    with pytest.raises(characterise.CharacteriseError, match="1 of the calterm bench's checks failed"):
        characterise.read_calterm(dict(found, calterm_failures=1.0), "calterm1")
    del found["calterm_cal_mv"]
    with pytest.raises(characterise.CharacteriseError, match="calterm_cal_mv"):
        characterise.read_calterm(found, "calterm1")
    with pytest.raises(characterise.CharacteriseError, match="calterm_failures"):
        characterise.read_calterm({}, "calterm1")


def test_instances_give_shift_step_and_decision():
    print("characterise: instance figures with known answers")
    found = synthetic_instances(SHIFT, STEP, OFFSETS, TIMES)
    offsets, line, shift, step, decision, undecided = characterise.read_instances(found)
    # the larger magnitude of the two codes, in both orders, with its sign
    assert shift["1"] == pytest.approx(0.9)
    assert shift["8"] == pytest.approx(0.05)
    assert shift["15"] == pytest.approx(-0.8)
    assert step == {"1": pytest.approx(0.244), "8": pytest.approx(0.269), "15": pytest.approx(0.254)}
    assert offsets == pytest.approx(OFFSETS, abs=0.4)
    assert not undecided
    assert decision["overdrive_mv"] == sorted(LEVELS)
    slowest = [max(first, second, third) for _, (first, second, third) in TIMES]
    assert decision["time_ns"] == pytest.approx(slowest)
    assert characterise.decision_time_at(decision, 7.8125) == pytest.approx(max(1.5 - 0.05 * math.log(7.8125), 1.45))


def test_instances_leave_out_undecided_overdrives_and_fail_when_missing():
    print("characterise: undecided overdrives and missing instance figures")
    times = list(TIMES)
    times[0] = (0.1, (-1, 1.6, 1.7))
    found = synthetic_instances(SHIFT, STEP, OFFSETS, times)
    *_, decision, undecided = characterise.read_instances(found)
    assert undecided == [0.1]
    assert 0.1 not in decision["overdrive_mv"]
    del found["instance_second_mv_2"]
    with pytest.raises(characterise.CharacteriseError, match="instance_second_mv_2"):
        characterise.read_instances(found)


def test_spread_offsets_take_out_the_shared_gain_line():
    print("characterise: gain line out of the offsets")
    nominal = np.array([-218.75, -187.5, -125.0, -62.5, -31.25, 31.25, 62.5, 125.0, 187.5, 218.75])
    random = np.array(OFFSETS)
    thresholds = nominal + 0.025 * nominal + 0.7 + random
    kept, (slope, intercept) = characterise.spread_offsets(thresholds, nominal)
    assert slope == pytest.approx(0.025, abs=0.002)
    assert np.std(kept, ddof=2) == pytest.approx(np.std(random + 0.7, ddof=2), rel=0.1)
    assert np.mean(kept) == pytest.approx(0.7 + random.mean(), abs=1e-9)
    with pytest.raises(characterise.CharacteriseError, match="one tap difference"):
        characterise.spread_offsets([1, 2, 3, 4], [5, 5, 5, 5])
    with pytest.raises(characterise.CharacteriseError, match="at least 4"):
        characterise.spread_offsets([1, 2], [1, 2])


def test_majority_spread():
    print("characterise: spread of a majority of 10")
    # one vote is one decision, so its spread is exactly the sigma of a decision
    assert characterise.majority_spread(votes=1, flips=1) == pytest.approx(1.0, rel=1e-4)
    spread = characterise.majority_spread()
    assert spread == pytest.approx(0.3887, abs=2e-4)
    # a tie is no flip, so a flip needs a trip point further above the input, not a wider spread
    assert characterise.majority_spread(votes=10, flips=5) == pytest.approx(spread, rel=0.1)


def test_noise_deck_carries_the_majority_spread():
    print("characterise: the noise deck's majority constant")
    text = (BENCHES / "model_noise.sp").read_text()
    value = float(re.search(r"(?m)^\.csparam majority=(\S+)", text)[1])
    assert value == pytest.approx(characterise.majority_spread(), abs=1e-4)
    assert re.search(r"(?im)^\.option.*\bsparse\b", text)


def test_instance_deck_matches_the_plan():
    print("characterise: instance deck against the plan of instances")
    text = (BENCHES / "model_instances.sp").read_text()

    def composed(name):
        line = re.search(rf"(?m)^compose {name} values (.*)$", text)[1]
        return [float(word.strip("()")) for word in line.split()]

    assert composed("kindex") == [k for k, _ in characterise.INSTANCES]
    cm1, cm2 = composed("cm1"), composed("cm2")
    code1, code2 = composed("code1"), composed("code2")
    for index, (_, role) in enumerate(characterise.INSTANCES):
        expected = {"X": (0, 0, -1, 1), "Y": (1, 1, -1, 1), "Z": (0, 1, -1, -1), "W": (0, 1, 1, 1), "O": (0, 0, 0, 0)}[role]
        assert (code1[index], code2[index], cm1[index], cm2[index]) == expected
    assert f"swing={characterise.SWING_V}" in text.replace(" ", "")


def tone(delay=40e-12, samples=14):
    frequency = 96.875e6
    times = 2.525e-9 + (np.arange(samples) + 4) * 5e-9
    source = 0.25 * np.sin(2 * np.pi * frequency * (times - delay) + np.radians(20))
    return frequency, times, source


def test_track_fit_recovers_an_even_residual():
    print("characterise: tone fit and an even residual")
    # The second harmonic aliases far from the tone, so the fit leaves it in the residual, less
    # its mean, which goes into the offset.
    frequency, times, source = tone()
    u = source / 0.25
    for curve in (0.0006, -0.0003):
        held = 0.002 + 0.98 * source + curve * u ** 2
        residual, inputs, cubic = characterise.track_fit(held, times, frequency)
        assert cubic[2] == pytest.approx(curve, rel=0.05)
        assert abs(cubic[1]) < 0.15 * abs(curve) and abs(cubic[3]) < 0.15 * abs(curve)
        assert residual == pytest.approx(curve * (u ** 2 - np.mean(u ** 2)), abs=0.1 * abs(curve))
        assert inputs == pytest.approx(source, abs=1e-4)


def test_track_fit_takes_out_gain_offset_and_delay():
    print("characterise: tone fit of a clean held signal")
    frequency, times, source = tone(delay=120e-12)
    held = -0.004 + 0.95 * source
    residual, _, cubic = characterise.track_fit(held, times, frequency)
    assert np.max(np.abs(residual)) < 1e-9
    assert np.max(np.abs(cubic)) < 1e-9


def test_track_fit_fails_on_short_or_flat_records():
    print("characterise: tone fit of unusable records")
    frequency, times, source = tone()
    with pytest.raises(characterise.CharacteriseError, match="at least 8"):
        characterise.track_fit(source[:5], times[:5], frequency)
    with pytest.raises(characterise.CharacteriseError, match="gain"):
        characterise.track_fit(0.1 * source, times, frequency)
    broken = source.copy()
    broken[3] = np.nan
    with pytest.raises(characterise.CharacteriseError, match="non-finite"):
        characterise.track_fit(broken, times, frequency)


def test_build_deck_drops_listed_cells_and_sets_parameters(tmp_path):
    print("characterise: deck from a body")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt comparator INP INN REFP REFN CLK Q QB VDD VSS\n.ends\n")
    listed = characterise.listed_cells(netlist.read_text())
    deck = characterise.build_deck(CASES / "body.sp", header, netlist, listed, {"window": 0.016, "under_test": 1})
    lines = deck.split("\n")
    assert lines[0] == "deck body for the characterisation tests"
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert not any(line.endswith("cells/comparator.spice") for line in lines)
    assert f".include {ROOT / 'cells' / 'tap_selector.spice'}" in lines
    assert ".csparam window=0.016" in lines and ".param under_test=1" in lines
    assert any(line.endswith("sky130_fd_sc_hd.spice") for line in lines)
    assert deck.rstrip().endswith(".end") and deck.count("\n.end\n") == 1
    with pytest.raises(characterise.CharacteriseError, match="no .csparam steps"):
        characterise.build_deck(CASES / "body.sp", header, netlist, listed, {"steps": 3})
    with pytest.raises(characterise.CharacteriseError, match="no such bench body"):
        characterise.build_deck(CASES / "absent.sp", header, netlist, listed)


def test_settings_need_every_signoff_variable(tmp_path):
    print("characterise: run settings from the environment")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "ss",
               "SIGNOFF_SEED": "2", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40"}
    run = characterise.settings_from(environ)
    assert (run["corner"], run["seed"], run["vdd"], run["temp"]) == ("ss", 2, 1.71, -40.0)
    with pytest.raises(characterise.CharacteriseError, match="SIGNOFF_SEED"):
        characterise.settings_from({key: value for key, value in environ.items() if key != "SIGNOFF_SEED"})
    assert characterise.settings_from(dict(environ, SIGNOFF_SEED=""))["seed"] == 0
    with pytest.raises(characterise.CharacteriseError, match="unreadable"):
        characterise.settings_from(dict(environ, SIGNOFF_VDD="1.7x"))
    with pytest.raises(characterise.CharacteriseError, match="no such file"):
        characterise.settings_from(dict(environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")))
