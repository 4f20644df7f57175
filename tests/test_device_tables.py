"""Device table checks"""

import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import device_tables  # noqa: E402


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    print("running the tt tables")
    work = out / "work"
    work.mkdir()
    for device in device_tables.DEVICES:
        device_tables.mos_table(device, "tt", work, out)
        device_tables.switch_table(device, "tt", work, out)
    device_tables.delay_table("tt", work, out)
    return out


def rows(path):
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def test_current_rises_with_gate_and_falls_with_length(tables):
    table = rows(tables / "mos_nfet_tt.csv")
    short = np.array([row["id_per_w"] for row in table if row["l_um"] == 0.15])
    long = np.array([row["id_per_w"] for row in table if row["l_um"] == 1.0])
    assert np.all(np.diff(short) > 0)
    assert short[-1] > 2 * long[-1]
    assert 200e-6 < short[-1] < 800e-6


def test_gm_over_id_stays_below_the_thermal_limit(tables):
    for name in ("mos_nfet_tt.csv", "mos_pfet_tt.csv"):
        table = rows(tables / name)
        peak = max(row["gm_id"] for row in table if row["vgs"] > 0.2)
        assert 15 < peak < 40


def test_switch_resistance_falls_with_overdrive(tables):
    table = rows(tables / "switch_nfet_tt.csv")
    low = [row["ron_w"] for row in table if row["vs"] == 0.7]
    assert low[-1] < low[len(low) // 2]
    at_full_gate = {row["vs"]: row["ron_w"] for row in table if abs(row["vg"] - 1.8) < 1e-6}
    assert at_full_gate[0.7] < at_full_gate[1.0]


def test_delay_rows_are_positive_and_load_slows_regeneration(tables):
    table = rows(tables / "delay_tt.csv")
    taus = [row["regen_tau_ps"] for row in table]
    assert all(row["fo4_ps"] > 10 for row in table)
    assert taus == sorted(taus)


def test_missing_data_fails(tmp_path):
    with pytest.raises(OSError):
        device_tables.read_wrdata(tmp_path / "absent.dat")
