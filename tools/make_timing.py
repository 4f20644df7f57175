#!/usr/bin/env python3
"""Calibration timing header for the RTL"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "calibration_timing.spice"
HEADER = ROOT / "rtl" / "calibration_timing.svh"
NAMES = {"n_settle": "N_SETTLE", "tracking_cycles": "TRACKING_CYCLES"}


class TimingError(ValueError):
    """A calibration timing deck that cannot give both numbers."""


def read_timing(text, source="calibration timing"):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", word)
            if not match:
                raise TimingError(f"{source}:{number}: cannot read {word!r} as name=value")
            name, value = match.group(1).lower(), match.group(2)
            if name not in NAMES:
                continue
            if name in found:
                raise TimingError(f"{source}:{number}: {name} is given twice")
            if not re.fullmatch(r"[0-9]+", value):
                raise TimingError(f"{source}:{number}: {name}={value} is not a whole number of cycles")
            found[name] = int(value)

    missing = [name for name in NAMES if name not in found]
    if missing:
        raise TimingError(f"{source}: no .param for {', '.join(missing)}")

    # The slot needs at least one cycle after tracking, because the comparators fire in its last cycle.
    if not 1 <= found["tracking_cycles"] < found["n_settle"]:
        raise TimingError(f"{source}: tracking_cycles={found['tracking_cycles']} must lie between 1 and "
                          f"n_settle-1={found['n_settle'] - 1}")
    return found


def header(timing, source):
    lines = [f"// Written by tools/make_timing.py from {source}",
             *(f"localparam int {NAMES[name]} = {timing[name]};" for name in NAMES)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, nargs="?", default=SOURCE)
    parser.add_argument("output", type=Path, nargs="?", default=HEADER)
    args = parser.parse_args()

    try:
        source = args.source.resolve()
        label = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        timing = read_timing(args.source.read_text(), str(label))
    except (OSError, TimingError) as error:
        sys.exit(f"make_timing: {error}")

    args.output.write_text(header(timing, label))
    print(f"make_timing: {args.output} with n_settle={timing['n_settle']} "
          f"tracking_cycles={timing['tracking_cycles']}")


if __name__ == "__main__":
    main()
