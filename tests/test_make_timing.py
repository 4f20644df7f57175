"""Calibration timing generator"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timing"
sys.path.insert(0, str(ROOT / "tools"))

import make_timing  # noqa: E402


def read(name):
    return make_timing.read_timing((CASES / name).read_text(), name)


def test_project_timing():
    print("n_settle and tracking_cycles of the project's deck")
    timing = make_timing.read_timing(make_timing.SOURCE.read_text())
    assert timing == {"n_settle": 10, "tracking_cycles": 6}


def test_numbers_in_either_order_among_other_parameters():
    assert read("other.spice") == {"n_settle": 12, "tracking_cycles": 7}


def test_header_names_each_number_once():
    text = make_timing.header({"n_settle": 12, "tracking_cycles": 7}, "other.spice")
    lines = text.splitlines()
    assert lines[0] == "// Written by tools/make_timing.py from other.spice"
    assert lines[1:] == ["localparam int N_SETTLE = 12;", "localparam int TRACKING_CYCLES = 7;"]


def test_committed_header_is_current():
    print("rtl/calibration_timing.svh against a fresh run of the generator")
    timing = make_timing.read_timing(make_timing.SOURCE.read_text())
    expected = make_timing.header(timing, "benches/calibration_timing.spice")
    assert make_timing.HEADER.read_text() == expected


def test_missing_line_fails():
    with pytest.raises(make_timing.TimingError, match="tracking_cycles"):
        read("missing.spice")


def test_garbled_count_fails():
    with pytest.raises(make_timing.TimingError, match="n_settle=1O"):
        read("garbled.spice")


def test_tracking_through_the_firing_fails():
    with pytest.raises(make_timing.TimingError, match="between 1 and"):
        read("overlong.spice")


def test_repeated_number_fails():
    with pytest.raises(make_timing.TimingError, match="twice"):
        make_timing.read_timing(".param n_settle=10 tracking_cycles=6\n.param n_settle=12\n")


def test_missing_deck_fails_with_message(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "make_timing.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.svh")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.svh").exists()
