#!/usr/bin/env python3
"""Preset trim codes for the benches"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_top import COMPARATORS, CODES, ports  # noqa: E402

# Supply nets are not called VDD here. ngspice turns a node named like a .param into that
# parameter after about a hundred uses on one line, which left most select lines floating.
HIGH, LOW = "VPWR", "VGND"
SIGNALS = ["VINP", "VINN", "REFP", "REFN", "CLK", "RANGE_SYNC"] + [f"D{bit}" for bit in range(COMPARATORS)]
OUTER = [HIGH, LOW, *SIGNALS]
CALIBRATION = ["CAL_EN", "CAL_TRACK", "CAL_FIRE"] + [f"CALSEL{k}" for k in range(1, COMPARATORS + 1)] + [f"CALSELB{k}" for k in range(1, COMPARATORS + 1)]


def parse_codes(text):
    codes = [int(word) for word in text.split(",")]
    if len(codes) == 1:
        codes *= COMPARATORS
    if len(codes) != COMPARATORS or any(code not in CODES for code in codes):
        raise ValueError(f"need 1 or {COMPARATORS} trim codes from -5 to 5, got {text!r}")
    return codes


def select_ports_of(free):
    """Select ports of the comparators whose lines the bench drives itself."""
    return [port for port in ports() if port.startswith("SEL") and int(port.split("_")[1]) in free]


def level(port, codes, calibration=False, free_ports=frozenset()):
    """The rail that a select, calibration or complement port is tied to."""
    if port in SIGNALS or calibration and port in CALIBRATION or port in free_ports:
        return port
    if port in ("VDD", "CALSELB") or port.startswith("CALSELB"):
        return HIGH
    if port == "VSS" or port.startswith(("CAL_", "CALSEL")):
        return LOW
    side, k, bit = port.split("_")
    chosen = int(bit) - 5 == codes[int(k) - 1]
    return HIGH if chosen != side.endswith("B") else LOW


def preset(name, codes, calibration=False, free=()):
    free_ports = select_ports_of(free)
    words = [".subckt", name, *OUTER, *CALIBRATION * calibration, *free_ports]
    body = ["XANA", *(level(port, codes, calibration, set(free_ports)) for port in ports()), "gazflash_analog"]
    tied = "select inputs tied to the rails" if calibration else "select and calibration inputs tied to the rails"
    if free:
        tied = f"select inputs of comparators {','.join(map(str, free))} brought out, the others tied to the rails"
    lines = [f"* {name}", f"* Written by tools/trim_preset.py; {tied}.",
             f"* trim codes {','.join(map(str, codes))}"]
    for group in (words, body):
        line = ""
        for word in group:
            if line and len(line) + len(word) > 100:
                lines.append(line)
                line = "+"
            line = f"{line} {word}" if line else word
        lines.append(line)
    return "\n".join(lines + [f".ends {name}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--name", default="gazflash_preset")
    parser.add_argument("--codes", default="0", help="one code for all comparators, or fifteen separated by commas")
    parser.add_argument("--calibration", action="store_true", help="bring the calibration inputs out as ports")
    parser.add_argument("--free", default="", help="comparators whose select inputs become ports, separated by commas")
    args = parser.parse_args()
    free = tuple(int(word) for word in args.free.split(",") if word)
    if any(k not in range(1, COMPARATORS + 1) for k in free):
        parser.error(f"--free takes comparators 1 to {COMPARATORS}, got {args.free!r}")
    args.output.write_text(preset(args.name, parse_codes(args.codes), args.calibration, free))
    print(f"trim_preset: wrote {args.output} with codes {args.codes}")


if __name__ == "__main__":
    main()
