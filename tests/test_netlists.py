"""Generated top and preset netlists"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import make_top  # noqa: E402
import trim_preset  # noqa: E402


def instances(text):
    """{instance name: its nodes and subcircuit, continuation lines joined}"""
    joined = re.sub(r"\n\+", " ", text)
    return {words[0]: words[1:] for words in (line.split() for line in joined.splitlines()) if words and words[0][0] in "Xx"}


def test_committed_top_is_generated(tmp_path):
    print("regenerating the top netlist")
    out = tmp_path / "top.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/make_top.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells/gazflash_analog.spice").read_text()


@pytest.mark.parametrize("name, arguments", [
    ("preset_nominal", ["--codes", "0"]),
    ("preset_calibration", ["--name", "gazflash_calpreset", "--calibration"]),
    ("preset_search", ["--name", "gazflash_searchpreset", "--calibration", "--free", "1,15"]),
])
def test_committed_preset_is_generated(tmp_path, name, arguments):
    print(f"regenerating {name}")
    out = tmp_path / "preset.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/trim_preset.py"), str(out), *arguments], check=True)
    assert out.read_text() == (ROOT / f"benches/{name}.spice").read_text()


def test_committed_rtl_select_lines_are_generated(tmp_path):
    print("regenerating comparator 15's select lines from the calibration RTL in Icarus")
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    program = tmp_path / "selorder.vvp"
    out = tmp_path / "select.spice"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program),
                    str(ROOT / "benches/selorder_tb.sv"), str(ROOT / "rtl/gazflash_cal.sv"),
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")], check=True)
    subprocess.run(["vvp", "-n", str(program), f"+out={out}"], check=True)
    assert out.read_text() == (ROOT / "benches/preset_rtl_select.spice").read_text()


def test_free_comparators_become_ports():
    print("bringing comparators 1 and 15 out of a preset")
    text = trim_preset.preset("probe", [0] * 15, calibration=True, free=(1, 15))
    header = re.sub(r"\n\+", " ", text).splitlines()[3].split()
    assert "SELP_1_0" in header and "SELNB_15_10" in header and "SELP_2_0" not in header
    nodes = dict(zip(make_top.ports(), instances(text)["XANA"]))
    assert nodes["SELP_15_3"] == "SELP_15_3" and nodes["SELP_14_5"] == trim_preset.HIGH


OUTSIDE_CORE = [k for k in range(1, 16) if k not in make_top.CORE_COMPARATORS]


def core_cell():
    """Instances of the core cell, and each core port's net in the top."""
    text = (ROOT / "cells/core.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    header = next(line.split() for line in joined.splitlines() if line.lower().startswith(".subckt core "))
    nets = dict(zip(header[2:], instances(make_top.netlist())["XCORE"]))
    return instances(text), header[2:], nets


@pytest.mark.parametrize("k", [1, 8, 13])
@pytest.mark.parametrize("code", [-5, 0, 5])
def test_select_bit_is_trim_code(k, code):
    print(f"comparator {k}, code {code}")
    parts = instances(make_top.netlist())
    bit = code + 5
    positive, negative = parts[f"XSP{k}"], parts[f"XSN{k}"]
    assert positive[bit] == make_top.tap(4 * (k - 8) + code)
    assert negative[bit] == make_top.tap(-4 * (k - 8) - code)
    assert positive[12 + bit] == f"SELP_{k}_{bit}"
    assert negative[12 + bit] == f"SELN_{k}_{bit}"


def test_threshold_taps_are_symmetric():
    print("checking REFP_k + REFN_k = 2 VCM at every code")
    parts = instances(make_top.netlist())

    def index(name):
        return 0 if name == "T0" else int(name[2:]) * (1 if name.startswith("TP") else -1)

    for k in OUTSIDE_CORE:
        for bit in range(11):
            assert index(parts[f"XSP{k}"][bit]) + index(parts[f"XSN{k}"][bit]) == 0
            assert index(parts[f"XSP{k}"][bit]) - index(parts[f"XSN{k}"][bit]) == 8 * (k - 8) + 2 * (bit - 5)


def test_core_ports_match_the_cell():
    print("comparing the core's port list with its instance in the top")
    _, ports, _ = core_cell()
    assert ports == make_top.core_ports()
    assert instances(make_top.netlist())["XCORE"][-1] == "core"


@pytest.mark.parametrize("k", make_top.CORE_COMPARATORS)
@pytest.mark.parametrize("code", [-5, 0, 5])
@pytest.mark.parametrize("side", ["P", "N"])
def test_core_select_bit_reaches_its_tap(k, code, side):
    print(f"core, comparator {k}, side {side}, code {code}")
    parts, _, nets = core_cell()
    bit = code + 5
    selector = parts[f"XS{side}{k}"]
    assert selector[-1] == "tap_selector"
    assert nets[selector[12 + bit]] == f"SEL{side}_{k}_{bit}"
    assert nets[selector[23 + bit]] == f"SEL{side}B_{k}_{bit}"
    choose = make_top.positive_tap if side == "P" else make_top.negative_tap
    assert nets[selector[bit]] == choose(k, code)


@pytest.mark.parametrize("k", make_top.CORE_COMPARATORS)
def test_core_reference_path(k):
    print(f"core, comparator {k}: selector, sampler and comparator inputs")
    parts, _, nets = core_cell()
    comparator = parts[f"XC{k}"]
    for side, position in (("P", 3), ("N", 4)):
        selected = parts[f"XS{side}{k}"][11]
        sampler = parts[f"XR{side}{k}"]
        assert sampler[:2] == [selected, comparator[position - 1]] and sampler[-1] == "ref_sampler"
        assert [nets[name] for name in sampler[2:6]] == ["PHI_S", "PHI_SB", "VDD", "VSS"]
    assert [nets[name] for name in comparator[:2] + comparator[4:9]] == ["HOLDP", "HOLDN", "PHI_C", f"D{k - 1}", f"DB{k - 1}", "VDD", "VSS"]


def test_core_holds_the_ladder_units_that_the_ladder_leaves_out():
    print("checking that every fine unit is in the ladder or in the core, once")
    ladder = instances((ROOT / "cells/ladder.spice").read_text())
    parts, _, nets = core_cell()

    def units(found, rename):
        return sorted(tuple(sorted(rename(node) for node in nodes[:2])) for name, nodes in found.items()
                      if "res_high_po" in nodes[3] and name.startswith(("XRF", "XU")))

    fine = units(ladder, lambda node: node) + units(parts, lambda node: nets[node])
    taps = [make_top.tap(index) for index in range(33, -34, -1)]
    assert sorted(fine) == sorted(tuple(sorted(pair)) for pair in zip(taps, taps[1:]))


def test_preset_drives_one_bit_per_selector():
    print("decoding a preset with codes -5..+5 and back")
    codes = [-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 0, -5, 5, 1]
    text = trim_preset.preset("probe", codes)
    nodes = dict(zip(make_top.ports(), instances(text)["XANA"]))
    for k, code in enumerate(codes, start=1):
        for side in ("SELP", "SELN"):
            high = [bit for bit in range(11) if nodes[f"{side}_{k}_{bit}"] == trim_preset.HIGH]
            low = [bit for bit in range(11) if nodes[f"{side}B_{k}_{bit}"] == trim_preset.LOW]
            assert high == low == [code + 5]
    assert all(nodes[f"CALSEL{k}"] == trim_preset.LOW and nodes[f"CALSELB{k}"] == trim_preset.HIGH for k in range(1, 16))
    assert nodes["CAL_EN"] == nodes["CAL_FIRE"] == nodes["CAL_TRACK"] == trim_preset.LOW


@pytest.mark.parametrize("text", ["6", "0,0", "x", "-6"])
def test_bad_codes_fail(text):
    with pytest.raises(ValueError):
        trim_preset.parse_codes(text)


def test_tap_outside_ladder_fails():
    with pytest.raises(ValueError):
        make_top.tap(34)


def test_no_line_repeats_the_supply_parameter():
    print("counting uses of vdd on one line")
    for path in [ROOT / "cells/gazflash_analog.spice", ROOT / "benches/preset_nominal.spice", ROOT / "benches/preset_calibration.spice"]:
        joined = re.sub(r"\n\+", " ", path.read_text())
        worst = max(len(re.findall(r"(?i)(?<![\w.])vdd(?![\w.])", line)) for line in joined.splitlines())
        assert worst < 50, f"{path.name} uses vdd {worst} times on one line"


def test_core_instance_names_are_unique():
    print("looking for repeated instance names in the core")
    text = re.sub(r"\n\+", " ", (ROOT / "cells/core.spice").read_text())
    names = [words[0] for words in (line.split() for line in text.splitlines()) if words and words[0][0] in "Xx"]
    assert len(names) == len(set(names))


def test_core_ladder_units_match_the_ladder():
    print("comparing the core's ladder units with the ladder cell's")
    ladder = instances((ROOT / "cells/ladder.spice").read_text())
    parts, _, _ = core_cell()
    sizes = {" ".join(nodes[3:]) for name, nodes in ladder.items() if name.startswith("XRF")}
    core_sizes = {" ".join(nodes[3:]) for name, nodes in parts.items() if name.startswith("XU")}
    assert len(sizes) == 1 and core_sizes == sizes
