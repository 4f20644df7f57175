"""Bench time report"""

import os
import subprocess
import sys
import time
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


def test_ceiling_and_total(tmp_path):
    print("a ramp run over its ceiling and a slice run within it")
    make_run(tmp_path / "ramp" / "ss_range_0", 1000, 1000 + 21 * 60)
    make_run(tmp_path / "slice" / "ss_sample_1", 1000, 1000 + 60)
    lines, missing = bench_times.report([tmp_path])
    ramp = next(line for line in lines if line.startswith("ramp"))
    slice_ = next(line for line in lines if line.startswith("slice"))
    assert "over its ceiling" in ramp and "21.0" in ramp
    assert "over" not in slice_ and "1.0" in slice_
    assert any(line.startswith("total 22.0 CPU-minutes") and "over" not in line for line in lines)
    assert missing == 0


def test_wall_time_spans_folders_in_either_order(tmp_path):
    print("two configurations whose runs overlap")
    make_run(tmp_path / "a" / "ramp" / "tt_range_0", 1000, 1600)
    make_run(tmp_path / "b" / "decision" / "ss", 1300, 2200)
    for folders in ([tmp_path / "a", tmp_path / "b"], [tmp_path / "b", tmp_path / "a"]):
        assert bench_times.wall_seconds(folders) == 1200


def test_total_over_its_ceiling(tmp_path):
    print("sixteen ramp runs of twenty minutes")
    for index in range(16):
        make_run(tmp_path / "ramp" / f"ss_range_{index}", 0, 20 * 60)
    lines, _ = bench_times.report([tmp_path])
    assert any(line.startswith("total 320.0") and "over the ceiling" in line for line in lines)


def test_queued_run_starts_at_its_log(tmp_path):
    print("a run whose deck was written five minutes before its log")
    folder = tmp_path / "memory" / "ss"
    now = time.time()
    make_run(folder, now - 300, now + 60)
    born = bench_times.birth_time(folder / "run.log")
    seconds = bench_times.times(tmp_path)["memory"]["ss"][0]
    if born is None:
        print("no creation times on this file system, so the deck's time stands in")
        assert abs(seconds - 360) < 1
    else:
        assert abs(seconds - (now + 60 - born)) < 1 and seconds < 70


def test_log_born_in_the_same_second_keeps_the_run_start(tmp_path, monkeypatch):
    print("a run whose log's whole-second creation time is a fraction before its deck's time")
    folder = tmp_path / "ramp" / "ss"
    make_run(folder, 1000.6, 3760.6)
    (folder / "post.log").write_text("post\n")
    os.utime(folder / "post.log", (3760.6, 3760.6))
    born = {"run.log": 1000.0, "post.log": 3760.0}
    monkeypatch.setattr(bench_times, "birth_time", lambda path: born.get(Path(path).name))
    assert abs(bench_times.times(tmp_path)["ramp"]["ss"][0] - 2760) < 1e-6
