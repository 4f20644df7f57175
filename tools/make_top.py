#!/usr/bin/env python3
"""Top netlist writer"""

import argparse
from pathlib import Path

COMPARATORS = 15
CODES = range(-5, 6)

# hold and wire loads
HOLD_CAP_UM = 24.5
WIRE_FF = {"HOLDP": 30, "HOLDN": 30, "PHI_C": 100, "PHI_S": 100, "PHI_SB": 100,
           "PHI_M": 30, "PHI_MB": 30, "PHI_K": 30, "PHI_KB": 30}
TAP_WIRE_FF = 3
SELECTED_WIRE_FF = 5
# CR is drawn 25 fF smaller than CH/15 for the wiring of its reference net that holds still while
# the comparator fires, as the drawn core's extraction gives it (about 9 fF to ground, 12 fF to the
# shield spines of the hold nets, 2 fF to VDD and 2 fF to its tap)
REFERENCE_WIRE_FF = 25


def tap(index):
    """Ladder tap T(index), index -33..33."""
    if not -33 <= index <= 33:
        raise ValueError(f"tap T({index}) is outside the ladder")
    return "T0" if index == 0 else f"TP{index}" if index > 0 else f"TN{-index}"


def positive_tap(k, code):
    return tap(4 * (k - 8) + code)


def negative_tap(k, code):
    return tap(-4 * (k - 8) - code)


def select_ports():
    names = []
    for side in ("SELP", "SELPB", "SELN", "SELNB"):
        names += [f"{side}_{k}_{code + 5}" for k in range(1, COMPARATORS + 1) for code in CODES]
    return names


def ports():
    return (["VDD", "VSS", "VINP", "VINN", "REFP", "REFN", "CLK", "RANGE_SYNC"]
            + [f"D{bit}" for bit in range(COMPARATORS)]
            + ["CAL_EN", "CAL_TRACK", "CAL_FIRE"]
            + [f"CALSEL{k}" for k in range(1, COMPARATORS + 1)]
            + [f"CALSELB{k}" for k in range(1, COMPARATORS + 1)]
            + select_ports())


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return lines + [line]


# comparators drawn in the core with their selectors, samplers and the ladder between T(+-19) and T(+-33)
CORE_COMPARATORS = (14, 15)
CORE_TAPS = range(19, 34)


def core_ports():
    """Port order of the core subcircuit, each named as its net in the top."""
    names = ["VDD", "VSS", "HOLDP", "HOLDN", "PHI_C", "PHI_S", "PHI_SB"]
    for k in CORE_COMPARATORS:
        names += [f"D{k - 1}", f"DB{k - 1}"]
    names += [f"TP{index}" for index in CORE_TAPS] + [f"TN{index}" for index in CORE_TAPS]
    for k in CORE_COMPARATORS:
        for side in ("SELP", "SELPB", "SELN", "SELNB"):
            names += [f"{side}_{k}_{code + 5}" for code in CODES]
    return names


def netlist():
    taps = [tap(index) for index in range(33, -34, -1)]
    out = ["* gazflash_analog", "* Written by tools/make_top.py; edit the generator, not this file.", ""]
    out += wrap([".subckt", "gazflash_analog", *ports()])

    # clocks
    out += ["", "* clock phases",
            "XCLK CLK CAL_EN CAL_TRACK CAL_FIRE PHI_S PHI_SB PHI_M PHI_MB PHI_K PHI_KB PHI_C VDD VSS clock_gen"]

    # sampling
    out += ["", "* main sampling switches and hold capacitors",
            "XSWP VINP HOLDP PHI_M PHI_MB VDD VSS bootstrap_switch",
            "XSWN VINN HOLDN PHI_M PHI_MB VDD VSS bootstrap_switch",
            f"XCHP HOLDP VSS sky130_fd_pr__cap_mim_m3_1 w={HOLD_CAP_UM} l={HOLD_CAP_UM}",
            f"XCHN HOLDN VSS sky130_fd_pr__cap_mim_m3_1 w={HOLD_CAP_UM} l={HOLD_CAP_UM}"]

    # ladder
    out += ["", "* reference ladder"]
    out += wrap(["XLAD", "REFP", "REFN", "RANGE_SYNC", "VDD", "VSS", *taps, "ladder"])

    # calibration path
    calsel = [f"CALSEL{k}" for k in range(1, COMPARATORS + 1)]
    calselb = [f"CALSELB{k}" for k in range(1, COMPARATORS + 1)]
    out += ["", "* calibration multiplexers and replica switches"]
    out += wrap(["XCMP", *(positive_tap(k, 0) for k in range(1, COMPARATORS + 1)), "CALP", *calsel, *calselb, "VDD", "VSS", "cal_mux"])
    out += wrap(["XCMN", *(negative_tap(k, 0) for k in range(1, COMPARATORS + 1)), "CALN", *calsel, *calselb, "VDD", "VSS", "cal_mux"])
    out += ["XRSP CALP HOLDP PHI_K PHI_KB VDD VSS replica_switch",
            "XRSN CALN HOLDN PHI_K PHI_KB VDD VSS replica_switch"]

    # comparator slices
    for k in range(1, COMPARATORS + 1):
        if k in CORE_COMPARATORS:
            continue
        out += ["", f"* comparator {k}"]
        for side, choose in (("P", positive_tap), ("N", negative_tap)):
            selects = [f"SEL{side}_{k}_{code + 5}" for code in CODES]
            complements = [f"SEL{side}B_{k}_{code + 5}" for code in CODES]
            out += wrap([f"XS{side}{k}", *(choose(k, code) for code in CODES), f"S{side}{k}", *selects, *complements, "VDD", "VSS", "tap_selector"])
            out.append(f"XR{side}{k} S{side}{k} R{side}{k} PHI_S PHI_SB VDD VSS ref_sampler")
        out.append(f"XC{k} HOLDP HOLDN RP{k} RN{k} PHI_C D{k - 1} DB{k - 1} VDD VSS comparator")

    # drawn core
    out += ["", "* comparators 14 and 15 with their selectors, samplers and ladder units"]
    out += wrap(["XCORE", *core_ports(), "core"])

    # wire loads
    # The selected-tap nets inside the core have none, because its extraction carries its own wiring.
    # Its schematic carries none either, so a run on the core's schematic lacks those 5 fF.
    out += ["", "* estimated wire loads"]
    out += [f"CW_{net} {net} VSS {farads}f" for net, farads in WIRE_FF.items()]
    out += [f"CW_{name} {name} VSS {TAP_WIRE_FF}f" for name in taps]
    out += [f"CW_S{side}{k} S{side}{k} VSS {SELECTED_WIRE_FF}f" for k in range(1, COMPARATORS + 1) for side in "PN"
            if k not in CORE_COMPARATORS]
    out += [f"CW_R{side}{k} R{side}{k} VSS {REFERENCE_WIRE_FF}f" for k in range(1, COMPARATORS + 1) for side in "PN"
            if k not in CORE_COMPARATORS]
    out += [".ends gazflash_analog", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    args.output.write_text(netlist())
    print(f"make_top: wrote {args.output}")


if __name__ == "__main__":
    main()
