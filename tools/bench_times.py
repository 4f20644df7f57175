#!/usr/bin/env python3
"""Bench run times from a signoff run"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = +([0-9.eE+-]+)")


def times(folder):
    """{bench: [(point, seconds)]} from every ngspice log under a spec folder."""
    found = defaultdict(list)
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = [float(value) for log in point.glob("*.log") for value in ELAPSED.findall(log.read_text(errors="replace"))]
            found[bench.name].append((point.name, sum(seconds) if seconds else None))
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gazflash/spec")
    if not folder.is_dir():
        sys.exit(f"bench_times: {folder} does not exist, so no bench ran")
    found = times(folder)
    if not found:
        sys.exit(f"bench_times: no bench runs under {folder}")
    total, missing = 0.0, 0
    print(f"{'bench':<12} {'runs':>5} {'CPU min':>9} {'longest run min':>16}")
    for bench, runs in found.items():
        known = [seconds for _, seconds in runs if seconds is not None]
        missing += len(runs) - len(known)
        total += sum(known)
        longest = max(known, default=0.0)
        print(f"{bench:<12} {len(runs):>5} {sum(known) / 60:>9.1f} {longest / 60:>16.1f}")
    print(f"{'total':<12} {sum(len(runs) for runs in found.values()):>5} {total / 60:>9.1f}")
    if missing:
        print(f"bench_times: {missing} runs printed no elapsed time (a run that failed, or a command bench without ngspice)")


if __name__ == "__main__":
    main()
