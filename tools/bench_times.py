#!/usr/bin/env python3
"""Bench run times from a signoff run"""

import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# ceilings a run and for the whole run, in one-thread minutes
CEILING_MIN = {"ramp": 20, "slice": 1.2, "memory": 2, "calpath": 2, "cm": 2, "track": 2,
               "startup": 2, "decision": 2, "stress": 2, "model": 12, "model_offset": 2, "model_noise": 2,
               "selorder": 2, "logic": 2, "flow": 15}
TOTAL_CEILING_MIN = 300


def birth_time(path):
    """Creation time of a file from GNU stat, or None where the file system does not keep it."""
    try:
        done = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True)
        value = float(done.stdout.strip())
    except (OSError, subprocess.CalledProcessError, ValueError):
        return None
    return value if value > 0 else None


def stamps(point):
    """(first, last) file times of one run, or None without a log.

    ngspice prints no elapsed time for a deck that runs from a .control section, so the file times
    stand in. Each run has one ngspice thread, so this is close to its CPU time.
    """
    files = [path for path in point.iterdir() if path.is_file()]
    logs = [path for path in files if path.suffix == ".log"]
    if not logs:
        return None
    times = [path.stat().st_mtime for path in files]
    first, last = min(times), max(times)

    # Start at the log's creation where the file system keeps it. signoff may write the decks of
    # several benches before the first one runs, so a queued run's deck predates its start.
    # stat gives whole seconds, so a log born with the run's first file may read up to 1 s early.
    born = [birth_time(path) for path in logs]
    born = [value for value in born if value is not None and first - 1 <= value <= last]
    if born:
        first = max(first, min(born))
    return first, last


def seconds(point):
    """Wall time of one run, or None without a log."""
    span = stamps(point)
    return None if span is None else span[1] - span[0]


def times(folder):
    """{bench: {corner: [seconds or None for each run]}} under a spec folder."""
    found = defaultdict(lambda: defaultdict(list))
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name][point.name.split("_")[0]].append(seconds(point))
    return found


def wall_seconds(folders):
    """Seconds from the first run's start to the last run's end over all folders, or None."""
    spans = [stamps(point) for folder in folders for bench in folder.iterdir() if bench.is_dir()
             for point in bench.iterdir() if point.is_dir()]
    spans = [span for span in spans if span is not None]
    if not spans:
        return None
    return max(span[1] for span in spans) - min(span[0] for span in spans)


def minutes(runs):
    known = [value for value in runs if value is not None]
    return f"{sum(known) / 60:.1f}" if known else "-"


def report(folders):
    """Lines of the table, and the count of runs that left no log."""
    lines = [f"{'bench':<13} {'runs':>5}" + "".join(f" {corner + ' min':>8}" for corner in CORNERS)
             + f" {'longest min':>12} {'ceiling':>8}"]
    total, count, missing = 0.0, 0, 0
    for folder in folders:
        for bench, corners in times(folder).items():
            runs = [value for group in corners.values() for value in group]
            known = [value for value in runs if value is not None]
            missing += len(runs) - len(known)
            total += sum(known)
            count += len(runs)
            longest = max(known) / 60 if known else None
            ceiling = CEILING_MIN.get(bench)
            over = "  over its ceiling" if ceiling is not None and longest is not None and longest > ceiling else ""
            lines.append(f"{bench:<13} {len(runs):>5}" + "".join(f" {minutes(corners.get(corner, [])):>8}" for corner in CORNERS)
                         + f" {'-' if longest is None else f'{longest:.1f}':>12} {'none' if ceiling is None else ceiling:>8}{over}")
    over = "  over the ceiling" if total / 60 > TOTAL_CEILING_MIN else ""
    lines.append(f"total {total / 60:.1f} CPU-minutes of one-thread runs in {count} runs, against {TOTAL_CEILING_MIN}{over}")
    wall = wall_seconds(folders)
    lines.append(f"wall time of the bench runs {'-' if wall is None else f'{wall / 60:.1f}'} min")
    return lines, missing


def main():
    folders = [Path(name) for name in sys.argv[1:]] or [Path("build/signoff/gazflash/spec")]
    for folder in folders:
        if not folder.is_dir():
            sys.exit(f"bench_times: {folder} does not exist, so no bench ran there")
    if not any(times(folder) for folder in folders):
        sys.exit(f"bench_times: no bench runs under {', '.join(map(str, folders))}")

    # print minutes by bench and corner
    lines, missing = report(folders)
    print("\n".join(lines))
    if missing:
        print(f"bench_times: {missing} runs left no log")


if __name__ == "__main__":
    main()
