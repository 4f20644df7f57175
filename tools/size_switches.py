#!/usr/bin/env python3
"""Switch and clock driver sizes"""

import argparse
import csv
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import device_tables as tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MIM_DENSITY = {"tt": 2.0e-15, "ss": 2.23e-15, "ff": 1.78e-15}
VDD = {corner: value[0] for corner, value in tables.CORNERS.items()}

# budgets
RON_LIMIT = 100.0
RON_MARGIN = 0.85
INPUT_HIGH = 1.275
RATIO_LIMIT = 0.84
PHI_C_LOAD = 550e-15
PHI_C_FANOUT = 6.0

# devices on the boosted gate node besides the main switch (name, width in um)
GATE_DEVICES = [("XMI", 6.0), ("XMC", 1.5), ("XMPG", 0.84)]
GATE_JUNCTIONS = [("XMT", 2.0), ("XMK", 6.0)]
TOP_JUNCTIONS = [("XMT", 2.0), ("XMC", 1.5)]
WIRE = 7e-15


def read_table(name):
    path = ROOT / "build" / "tables" / name
    if not path.exists():
        sys.exit(f"missing {path}, run python3 tools/device_tables.py first")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def gate_capacitance(corner):
    # cgg per um at full gate drive and minimum length
    rows = [row for row in read_table(f"mos_nfet_{corner}.csv") if row["l_um"] == 0.15]
    return max(rows, key=lambda row: row["vgs"])["cgg_per_w"]


def junction_capacitance(width):
    # about 1 fF per um of drain for a single finger, a deliberate round figure
    return width * 1e-15


def boosted_ron(corner, source, workdir):
    # The switch tables stop at a gate voltage of VDD, so sweep the gate of a 1 um nfet
    # up to source + VDD here with the same models.
    vdd = VDD[corner]
    prefix = tables.inner("xm0", "nfet")
    deck = "\n".join([
        f"boosted switch at {corner}", tables.header(corner),
        "vgate g 0 0", f"vs s 0 {source}",
        f"xm0 s g s 0 {tables.DEVICES['nfet']} w=1 l=0.15 {tables.junctions(1.0)}",
        f".save {prefix}[gds]",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vgate {source} {source + vdd} 0.01",
        f"wrdata boosted_{corner}.txt {prefix}[gds]",
        ".endc", ".end",
    ]) + "\n"
    tables.run(deck, workdir, f"boosted_{corner}")
    data = tables.read_wrdata(workdir / f"boosted_{corner}.txt")
    gate = list(data.values())[0]
    gds = list(data.values())[1]
    return [(g - source, 1.0 / max(value, 1e-15)) for g, value in zip(gate, gds)]


def boost_ratio(corner, side, main_width):
    cgg = gate_capacitance(corner)
    parasitic = main_width * cgg + sum(width * cgg for _, width in GATE_DEVICES)
    parasitic += sum(junction_capacitance(width) for _, width in GATE_JUNCTIONS + TOP_JUNCTIONS)
    parasitic += WIRE
    boost = side * side * MIM_DENSITY[corner]
    return boost / (boost + parasitic), boost, parasitic


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--main-width", type=float, default=12.0)
    parser.add_argument("--side", type=float, default=10.0)
    args = parser.parse_args()

    # boost capacitor against the ratio limit at ff
    print("boost capacitor")
    for corner in ("ff", "tt", "ss"):
        ratio, boost, parasitic = boost_ratio(corner, args.side, args.main_width)
        print(f"  {corner}: {args.side:g} x {args.side:g} um MIM = {boost * 1e15:.0f} fF, "
              f"gate parasitics {parasitic * 1e15:.0f} fF, ratio {ratio:.3f}")
    largest = max(side for side in range(4, 30)
                  if boost_ratio("ff", side, args.main_width)[0] <= RATIO_LIMIT)
    print(f"  largest square side with ratio <= {RATIO_LIMIT} at ff: {largest} um")
    print("  The gate is precharged to about VDD - Vth, which moves the measured ratio by a few")
    print("  hundredths, so the stress bench has the last word on this side.")

    # main switch width against Ron at ss
    print("main switch")
    with tempfile.TemporaryDirectory() as folder:
        workdir = Path(folder)
        ratio = boost_ratio("ss", args.side, args.main_width)[0]
        drive = ratio * VDD["ss"]
        sweep = boosted_ron("ss", INPUT_HIGH, workdir)
        ron_width = min(sweep, key=lambda point: abs(point[0] - drive))[1]
    width = ron_width / (RON_LIMIT * RON_MARGIN)
    print(f"  ss, input {INPUT_HIGH} V, gate drive {drive:.3f} V: Ron*W = {ron_width:.0f} ohm um")
    print(f"  width for {RON_LIMIT * RON_MARGIN:.0f} ohm: {width:.1f} um, cell uses {args.main_width:g} um")

    # comparator clock driver
    print("PHI_C driver")
    delay = read_table("delay_tt.csv")[0]
    cgg_n = gate_capacitance("tt")
    cgg_p = max((row for row in read_table("mos_pfet_tt.csv") if row["l_um"] == 0.15),
                key=lambda row: row["vgs"])["cgg_per_w"]
    input_cap = PHI_C_LOAD / PHI_C_FANOUT
    wn = input_cap / (cgg_n + 2 * cgg_p)
    print(f"  load {PHI_C_LOAD * 1e15:.0f} fF, fanout {PHI_C_FANOUT:g}: "
          f"nfet {wn:.0f} um, pfet {2 * wn:.0f} um (cell 30/60)")
    print(f"  FO4 at tt {delay['fo4_ps']:.0f} ps, expected edge about "
          f"{delay['fo4_ps'] * PHI_C_FANOUT / 4:.0f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
