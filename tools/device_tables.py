#!/usr/bin/env python3
"""Device tables for sizing"""

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

CORNERS = {"tt": (1.8, 27.0), "ss": (1.71, -40.0), "ff": (1.89, 85.0)}
LENGTHS = [0.15, 0.3, 0.5, 1.0]
SOURCES = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
STEP = 0.01
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# regeneration pair and FO4 inverter
INV_WN, INV_WP, INV_L = 1.0, 2.0, 0.15
REGEN_LOADS_FF = [0.0, 5.0, 10.0, 20.0]

MOS_COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gds_id", "cgg_per_w", "ft_hz", "vth"]
SWITCH_COLUMNS = ["vs", "vg", "vgs", "vth", "vov", "ron_w"]
DELAY_COLUMNS = ["wn_um", "wp_um", "l_um", "cload_ff", "fo4_ps", "regen_tau_ps"]


def header(corner):
    vdd, temp = CORNERS[corner]
    return "\n".join([
        f"* {corner} models",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {MODELS}/parameters_fet_{corner}.spice",
        f".include {MODELS}/parameters_res_nom.spice",
        f".include {MODELS}/parameters_cap_nom.spice",
        f".include {MODELS}/models_global.spice",
        f".include {MODELS}/models_fet.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def junctions(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def inner(instance, device):
    return f"@m.{instance}.m{DEVICES[device]}"


def mos_deck(device, corner, data):
    vdd, _ = CORNERS[corner]
    lines = [f"{device} gm/id sweep at {corner}", header(corner), "vgate g 0 0", "vsupply sup 0 {vdd}"]
    saves = []

    # one device for each length, drain at half the supply
    for index, length in enumerate(LENGTHS):
        if device == "nfet":
            lines.append(f"vd{index} d{index} 0 {vdd / 2}")
            lines.append(f"xm{index} d{index} g 0 0 {DEVICES[device]} w=1 l={length} {junctions(1.0)}")
        else:
            lines.append(f"vd{index} d{index} 0 {vdd / 2}")
            lines.append(f"egate{index} gp{index} 0 sup g 1")
            lines.append(f"xm{index} d{index} gp{index} sup sup {DEVICES[device]} w=1 l={length} {junctions(1.0)}")
        prefix = inner(f"xm{index}", device)
        saves += [f"i(vd{index})", f"{prefix}[gm]", f"{prefix}[gds]", f"{prefix}[cgg]", f"{prefix}[vth]"]

    return "\n".join(lines + gate_sweep(saves, vdd, data)) + "\n"


def gate_sweep(saves, vdd, data):
    """Control lines that sweep the gate and write the saved vectors."""
    return [
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"dc vgate 0 {vdd} {STEP}",
        f"wrdata {data} " + " ".join(saves),
        ".endc",
        ".end",
    ]


def switch_deck(device, corner, data):
    vdd, _ = CORNERS[corner]
    lines = [f"{device} switch sweep at {corner}", header(corner), "vgate g 0 0"]
    saves = []

    # zero drain-source voltage, so gds is the on-conductance
    for index, source in enumerate(SOURCES):
        lines.append(f"vs{index} s{index} 0 {source}")
        body = "0" if device == "nfet" else "sup"
        lines.append(f"xm{index} s{index} g s{index} {body} {DEVICES[device]} w=1 l=0.15 {junctions(1.0)}")
        prefix = inner(f"xm{index}", device)
        saves += [f"{prefix}[gds]", f"{prefix}[vth]"]
    lines.append("vsupply sup 0 {vdd}")

    return "\n".join(lines + gate_sweep(saves, vdd, data)) + "\n"


def delay_deck(corner, data):
    vdd, _ = CORNERS[corner]
    n = f"sky130_fd_pr__nfet_01v8 w={INV_WN} l={INV_L} {junctions(INV_WN)}"
    p = f"sky130_fd_pr__pfet_01v8 w={INV_WP} l={INV_L} {junctions(INV_WP)}"
    lines = [
        f"delay table at {corner}", header(corner),
        ".subckt inv a y vdd vss",
        f"xn y a vss vss {n}",
        f"xp y a vdd vdd {p}",
        ".ends inv",
        "vsupply vdd 0 {vdd}",
        "vin in 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)",
        "rin in a0 50",
    ]

    # FO4 chain, the middle stage is measured
    lines += ["x0 a0 a1 vdd 0 inv"]
    for stage in range(1, 4):
        lines.append(f"x{stage} a{stage} a{stage + 1} vdd 0 inv")
        for fan in range(3):
            lines.append(f"x{stage}f{fan} a{stage} dead{stage}_{fan} vdd 0 inv")
    lines.append("x4 a4 a5 vdd 0 inv")
    for fan in range(3):
        lines.append(f"x4f{fan} a4 dead4_{fan} vdd 0 inv")

    # cross-coupled pairs from a 1 mV imbalance
    ics = []
    for index, load in enumerate(REGEN_LOADS_FF):
        lines.append(f"xr{index}a p{index} q{index} vdd 0 inv")
        lines.append(f"xr{index}b q{index} p{index} vdd 0 inv")
        if load > 0:
            lines.append(f"cp{index} p{index} 0 {load}f")
            lines.append(f"cq{index} q{index} 0 {load}f")
        ics += [f"v(p{index})={vdd / 2 + 0.0005}", f"v(q{index})={vdd / 2 - 0.0005}"]
    lines.append(".ic " + " ".join(ics))

    lines += [
        ".control",
        "set num_threads=1",
        "tran 1p 2n",
        f"meas tran tphl trig v(a2) val={vdd / 2} rise=1 targ v(a3) val={vdd / 2} fall=1",
        f"meas tran tplh trig v(a2) val={vdd / 2} fall=1 targ v(a3) val={vdd / 2} rise=1",
        f"echo fo4 $&tphl $&tplh > {data}",
    ]
    for index in range(len(REGEN_LOADS_FF)):
        lines += [
            f"let diff{index} = abs(v(p{index}) - v(q{index}))",
            f"meas tran ta{index} when diff{index}=0.005 rise=1",
            f"meas tran tb{index} when diff{index}=0.05 rise=1",
            f"echo regen {index} $&ta{index} $&tb{index} >> {data}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, name):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    start = time.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {name}, see {workdir / name}.log")
    return time.time() - start


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    return {name: values[:, column] for column, name in enumerate(names)}


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def mos_table(device, corner, workdir, out):
    name = f"mos_{device}_{corner}"
    data = workdir / f"{name}.dat"
    seconds = run(mos_deck(device, corner, data.name), workdir, name)
    table = read_wrdata(data)
    vgs = table[next(iter(table))]
    rows = []
    for index, length in enumerate(LENGTHS):
        prefix = inner(f"xm{index}", device)
        current = np.abs(table[f"i(vd{index})"])
        gm = np.abs(table[f"{prefix}[gm]"])
        gds = np.abs(table[f"{prefix}[gds]"])
        cgg = np.abs(table[f"{prefix}[cgg]"])
        vth = np.abs(table[f"{prefix}[vth]"])
        current = np.maximum(current, 1e-15)
        for k in range(len(vgs)):
            rows.append([length, vgs[k], current[k], gm[k] / current[k], gds[k] / current[k],
                         cgg[k], gm[k] / (2 * math.pi * cgg[k]), vth[k]])
    write_csv(out / f"{name}.csv", MOS_COLUMNS, rows)
    return name, seconds


def switch_table(device, corner, workdir, out):
    vdd, _ = CORNERS[corner]
    name = f"switch_{device}_{corner}"
    data = workdir / f"{name}.dat"
    seconds = run(switch_deck(device, corner, data.name), workdir, name)
    table = read_wrdata(data)
    gate = table[next(iter(table))]
    rows = []
    for index, source in enumerate(SOURCES):
        prefix = inner(f"xm{index}", device)
        gds = np.maximum(np.abs(table[f"{prefix}[gds]"]), 1e-15)
        vth = np.abs(table[f"{prefix}[vth]"])
        vgs = gate - source if device == "nfet" else source - gate
        for k in range(len(gate)):
            rows.append([source, gate[k], vgs[k], vth[k], vgs[k] - vth[k], 1.0 / gds[k]])
    write_csv(out / f"{name}.csv", SWITCH_COLUMNS, rows)
    return name, seconds


def delay_table(corner, workdir, out):
    name = f"delay_{corner}"
    data = workdir / f"{name}.dat"
    seconds = run(delay_deck(corner, data.name), workdir, name)
    fo4 = None
    taus = {}
    for line in data.read_text().splitlines():
        fields = line.split()
        if fields[0] == "fo4":
            fo4 = (float(fields[1]) + float(fields[2])) / 2
        elif fields[0] == "regen":
            taus[int(fields[1])] = (float(fields[3]) - float(fields[2])) / math.log(10)
    if fo4 is None or len(taus) != len(REGEN_LOADS_FF) or fo4 <= 0 or min(taus.values()) <= 0:
        raise RuntimeError(f"delay measures missing in {data}")
    rows = [[INV_WN, INV_WP, INV_L, load, fo4 * 1e12, taus[index] * 1e12]
            for index, load in enumerate(REGEN_LOADS_FF)]
    write_csv(out / f"{name}.csv", DELAY_COLUMNS, rows)
    return name, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    workdir = out / "work"
    workdir.mkdir(exist_ok=True)

    # queue one ngspice run for each table
    jobs = []
    for corner in args.corners:
        for device in DEVICES:
            jobs.append((mos_table, (device, corner, workdir, out)))
            jobs.append((switch_table, (device, corner, workdir, out)))
        jobs.append((delay_table, (corner, workdir, out)))

    # run them two at a time
    start = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        for future in futures:
            name, seconds = future.result()
            print(f"{name:20s} done in {seconds:5.1f} s", flush=True)
    print(f"{len(jobs)} tables in {out} after {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
