#!/usr/bin/env python3
"""Bench run times from a signoff run"""

import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


def seconds(point):
    """Wall time of one run, from its deck being written to its last log line, or None without a log.

    ngspice prints no elapsed time for a deck that runs from a .control section, so the file times
    stand in. Each run has one ngspice thread, so this is close to its CPU time.
    """
    files = [path for path in point.iterdir() if path.is_file()]
    if not any(path.suffix == ".log" for path in files):
        return None
    stamps = [path.stat().st_mtime for path in files]
    return max(stamps) - min(stamps)


def times(folder):
    """{bench: {corner: [seconds or None for each run]}} under a spec folder."""
    found = defaultdict(lambda: defaultdict(list))
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name][point.name.split("_")[0]].append(seconds(point))
    return found


def minutes(runs):
    known = [value for value in runs if value is not None]
    return f"{sum(known) / 60:.1f}" if known else "-"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gazflash/spec")
    if not folder.is_dir():
        sys.exit(f"bench_times: {folder} does not exist, so no bench ran")
    found = times(folder)
    if not found:
        sys.exit(f"bench_times: no bench runs under {folder}")

    # print minutes by bench and corner
    print(f"{'bench':<10} {'runs':>5}" + "".join(f" {corner + ' min':>8}" for corner in CORNERS) + f" {'longest ss run min':>19}")
    total, missing = 0.0, 0
    for bench, corners in found.items():
        runs = [value for group in corners.values() for value in group]
        missing += sum(value is None for value in runs)
        total += sum(value for value in runs if value is not None)
        slow = [value for value in corners.get("ss", []) if value is not None]
        longest = f"{max(slow) / 60:.1f}" if slow else "-"
        print(f"{bench:<10} {len(runs):>5}" + "".join(f" {minutes(corners.get(corner, [])):>8}" for corner in CORNERS) + f" {longest:>19}")
    print(f"total {total / 60:.1f} min of one-thread runs over {sum(len(group) for corners in found.values() for group in corners.values())} runs")
    if missing:
        print(f"bench_times: {missing} runs left no log")


if __name__ == "__main__":
    main()
