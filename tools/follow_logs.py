#!/usr/bin/env python3
"""Bench progress lines"""

import argparse
import os
import time
from pathlib import Path


def new_lines(folder, prefix, seen):
    """Lines starting with prefix that appeared in any run.log under folder since the last call."""
    found = []
    for log in sorted(folder.glob("*/run.log")):
        lines = log.read_text(errors="replace").splitlines()
        start = seen.get(log, 0)
        found += [f"{log.parent.name}: {line}" for line in lines[start:] if line.startswith(prefix)]
        seen[log] = len(lines)
    return found


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder of runs")
    parser.add_argument("pid", type=int, help="the process that runs the bench")
    parser.add_argument("--prefix", default="progress:")
    parser.add_argument("--every", type=float, default=15, help="seconds between looks")
    args = parser.parse_args()

    # print new progress lines until the run ends
    seen, started = {}, time.monotonic()
    while alive(args.pid):
        time.sleep(args.every)
        if args.folder.is_dir():
            for line in new_lines(args.folder, args.prefix, seen):
                print(f"[{(time.monotonic() - started) / 60:5.1f} min] {line}", flush=True)


if __name__ == "__main__":
    main()
