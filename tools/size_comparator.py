#!/usr/bin/env python3
"""Comparator sizing"""

import csv
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

OFFSET_TARGET_MV = 5.0
INPUT_SHARE = 0.9
LATCH_GAIN = 3.0
OUTPUT_CAP_F = 12e-15
INTEGRATION_LIMIT_S = 0.1e-9
CANDIDATE_LENGTHS = [0.5, 0.75, 1.0]


def matching_constant(device):
    text = (MODELS / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_{device}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise RuntimeError(f"no matching constant for {device}")
    return float(match.group(1))


def geometry_factor(device):
    # read the delvto scaling that multiplies the mismatch term
    text = (MODELS / "models_fet.spice").read_text()
    start = text.index(f".subckt  {device} ")
    block = text[start:start + 3000]
    expression = block.split("delvto", 1)[1].split("\n", 1)[0]
    terms = re.findall(r"\(([0-9.]+)\*([0-9.]+)/(l|w|\(w\*l\))\+([0-9.]+)\)", expression)
    if len(terms) < 3:
        raise RuntimeError(f"no geometry factor for {device}")

    # the pfet adds its mismatch term after the scaling
    if "swx_vth*" not in expression:
        return lambda w, l: 1.0

    def factor(w, l):
        value = 1.0
        for scale, size, over, base in terms[:3]:
            divisor = {"l": l, "w": w, "(w*l)": w * l}[over]
            value *= float(scale) * float(size) / divisor + float(base)
        return value

    return factor


def sigma_vth_mv(device, w, l):
    return 1e3 * matching_constant(device) * geometry_factor(device)(w, l) / math.sqrt(w * l)


def read_table(name):
    path = TABLES / name
    if not path.exists():
        raise RuntimeError(f"{path} is missing, run tools/device_tables.py first")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def current_per_w(rows, length, vgs):
    # interpolate log current between the tabulated lengths
    lengths = sorted({row["l_um"] for row in rows})
    below = max(l for l in lengths if l <= length)
    above = min(l for l in lengths if l >= length)

    def at(l):
        return next(row["id_per_w"] for row in rows if row["l_um"] == l and abs(row["vgs"] - vgs) < 1e-6)

    if below == above:
        return at(below)
    weight = (math.log(length) - math.log(below)) / (math.log(above) - math.log(below))
    return math.exp((1 - weight) * math.log(at(below)) + weight * math.log(at(above)))


def smallest_width(device, length, limit_mv):
    width = 0.5
    while sigma_vth_mv(device, width, length) > limit_mv:
        width += 0.5
    return width


def main():
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    slow = read_table("mos_nfet_ss.csv")
    delays = {corner: read_table(f"delay_{corner}.csv") for corner in ("tt", "ss", "ff")}
    vdd = 1.71

    # input quad
    print("Input quad (INP, REFN on one side, INN, REFP on the other)")
    device_limit = OFFSET_TARGET_MV * math.sqrt(INPUT_SHARE) / 2
    print(f"  offset target {OFFSET_TARGET_MV} mV, {INPUT_SHARE:.0%} of the variance to the quad, "
          f"so {device_limit:.2f} mV for each device (four devices add)")
    choice = None
    for length in CANDIDATE_LENGTHS:
        width = math.ceil(smallest_width(nfet, length, device_limit))
        current = width * current_per_w(slow, length, 0.9)
        integration = OUTPUT_CAP_F * 0.5 / (2 * current)
        print(f"  L={length:4.2f}  W={width:4.1f}  area {width * length:4.2f} um2  "
              f"sigma {sigma_vth_mv(nfet, width, length):.2f} mV  "
              f"ss current at vgs 0.9 V {current * 1e6:5.1f} uA  integration {integration * 1e12:4.0f} ps")
        if integration < INTEGRATION_LIMIT_S and (choice is None or width < choice[1]):
            choice = (length, width)
    if choice is None:
        raise RuntimeError("no input length integrates in time")
    length, width = choice
    quad = 2 * sigma_vth_mv(nfet, width, length)
    print(f"  chosen W={width} L={length} nf=2, widths rounded up to whole microns: the narrowest drain "
          f"(least energy and kickback) "
          f"that still integrates within {INTEGRATION_LIMIT_S * 1e12:.0f} ps at ss, quad sigma {quad:.2f} mV")
    peak = 4 * width * current_per_w(slow, length, 1.0)

    # tail
    tail_capacity = current_per_w(slow, 0.15, vdd)
    tail_width = 2 * math.ceil(2 * peak / tail_capacity)
    print("Tail")
    print(f"  peak quad current {peak * 1e6:.0f} uA at ss, {tail_capacity * 1e6:.0f} uA/um saturated at vgs=vdd")
    print(f"  W={tail_width} L=0.15 nf=2: four times the peak, even for two fingers, keeps it in deep triode, so the quad keeps its overdrive")

    # regenerative pair
    print("Regenerative pair")
    latch_n = sigma_vth_mv(nfet, 2, 0.3)
    latch_p = sigma_vth_mv(pfet, 1, 0.15)
    print(f"  nfet W=2 L=0.3: sigma {latch_n:.1f} mV, {latch_n * math.sqrt(2) / LATCH_GAIN:.1f} mV at the input "
          f"after an integration gain of about {LATCH_GAIN:.0f}")
    print(f"  pfet W=1 L=0.15: sigma {latch_p:.1f} mV, enters after the outputs fall by a threshold, "
          f"so it is divided by far more than the nfet pair")
    total = math.sqrt(quad ** 2 + 2 * (latch_n / LATCH_GAIN) ** 2)
    print(f"  estimated offset sigma {total:.2f} mV (target {OFFSET_TARGET_MV} mV)")
    for corner, rows in delays.items():
        tau = next(row["regen_tau_ps"] for row in rows if row["cload_ff"] == 10.0)
        print(f"  inverter pair regeneration with 10 fF at {corner}: {tau:.0f} ps")

    # reset and latch
    print("Reset and SR latch")
    fo4 = {corner: rows[0]["fo4_ps"] for corner, rows in delays.items()}
    print(f"  output reset pfet W=0.6, drain-node reset W=0.5: reset has 2.5 ns, FO4 at ss {fo4['ss']:.0f} ps")
    print("  buffer inverters Wn=2 Wp=2: equal loads on both outputs, each drives 6 um of latch gates, and a low "
          "switching point keeps them off while the outputs hover undecided")
    print("  NOR latch, pull-down W=2, series pull-up W=4 in two fingers: the series pull-up charges the D load "
          f"(inv_2 and 20 fF) in a few FO4 at ss, and sets the rising decision")
    return 0


if __name__ == "__main__":
    sys.exit(main())
