"""Bench time report"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (stop, stop))


def test_minutes_by_bench_and_corner(tmp_path):
    print("two ramp runs and one slice sample")
    make_run(tmp_path / "ramp" / "ss_range_0", 1000, 1000 + 3600)
    make_run(tmp_path / "ramp" / "tt_range_1", 1000, 1000 + 600)
    make_run(tmp_path / "slice" / "ss_sample_3", 2000, 2000 + 90)
    found = bench_times.times(tmp_path)
    assert found["ramp"]["ss"] == [3600]
    assert found["ramp"]["tt"] == [600]
    assert found["slice"]["ss"] == [90]


def test_run_without_log_is_counted_apart(tmp_path):
    folder = tmp_path / "decision" / "ss"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    assert bench_times.times(tmp_path)["decision"]["ss"] == [None]


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/bench_times.py"), str(tmp_path / "absent")], capture_output=True, text=True)
    assert done.returncode != 0 and "does not exist" in done.stderr
