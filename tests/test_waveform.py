"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from gazflash import waveform
from gazflash.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(a)            b               vid            \n"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_ngspice_file():
    waves = waveform.read_wrdata(CASES / "wrdata_pwl.dat")
    assert set(waves) == {"time", "v(a)", "b", "vid"}
    assert len(waves["time"]) == 24
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert waves["v(a)"][-1] == pytest.approx(-0.5)


def test_names_with_or_without_v():
    waves = waveform.read_wrdata(CASES / "wrdata_pwl.dat")
    assert waveform.signal(waves, "a") is waves["v(a)"]
    assert waveform.signal(waves, "b") is waves["b"]
    with pytest.raises(WaveformError, match="'c'"):
        waveform.signal(waves, "c")


def test_interpolates_known_values():
    # the source is PWL 0 -> 1 V over 0..1 ns, flat to 2 ns, then down to -0.5 V at 3 ns
    waves = waveform.read_wrdata(CASES / "wrdata_pwl.dat")
    times = [0.25e-9, 0.8e-9, 1.5e-9, 2.5e-9, 3e-9]
    assert waveform.sample(waves, "a", times) == pytest.approx([0.25, 0.8, 1.0, 0.25, -0.5], abs=1e-9)
    assert waveform.sample(waves, "vid", times) == pytest.approx([0.125, 0.4, 0.5, 0.125, -0.25], abs=1e-9)


@pytest.mark.parametrize("time", [-1e-12, 3.001e-9])
def test_times_outside_record_fail(time):
    waves = waveform.read_wrdata(CASES / "wrdata_pwl.dat")
    with pytest.raises(WaveformError, match="outside the record"):
        waveform.sample(waves, "a", [1e-9, time])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        waveform.read_wrdata(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        waveform.read_wrdata(write(tmp_path / "empty.dat", "\n \n"))


def test_header_only_fails(tmp_path):
    with pytest.raises(WaveformError, match="no data"):
        waveform.read_wrdata(write(tmp_path / "header.dat", HEADER))


def test_file_without_names_fails(tmp_path):
    # written without wr_vecnames
    text = " 0.0e+00  1.0e+00\n 1.0e-09  2.0e+00\n"
    with pytest.raises(WaveformError, match="header"):
        waveform.read_wrdata(write(tmp_path / "bare.dat", text))


def test_repeated_scale_fails(tmp_path):
    # written without wr_singlescale
    text = " time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 1e-9 2\n"
    with pytest.raises(WaveformError, match="repeated"):
        waveform.read_wrdata(write(tmp_path / "double.dat", text))


def test_short_row_fails(tmp_path):
    text = HEADER + " 0 0 0 0\n 1e-9 1 0.5\n"
    with pytest.raises(WaveformError, match=":3: 3 columns"):
        waveform.read_wrdata(write(tmp_path / "short.dat", text))


def test_non_numeric_field_fails(tmp_path):
    text = HEADER + " 0 0 0 0\n 1e-9 1 nope 0.5\n"
    with pytest.raises(WaveformError, match="non-numeric"):
        waveform.read_wrdata(write(tmp_path / "text.dat", text))


def test_nan_fails(tmp_path):
    text = HEADER + " 0 0 0 0\n 1e-9 1 nan 0.5\n"
    with pytest.raises(WaveformError, match="non-finite"):
        waveform.read_wrdata(write(tmp_path / "nan.dat", text))


def test_time_going_back_fails(tmp_path):
    text = HEADER + " 0 0 0 0\n 2e-9 1 1 1\n 1e-9 1 1 1\n"
    with pytest.raises(WaveformError, match="increasing"):
        waveform.read_wrdata(write(tmp_path / "back.dat", text))


def test_missing_vector_is_not_zero():
    waves = waveform.read_wrdata(CASES / "wrdata_pwl.dat")
    with pytest.raises(WaveformError):
        waveform.sample(waves, "d0", np.array([1e-9]))
