#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gazflash import measure, ramp, waveform  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 90
MODEL_FILES = ("dnl_lsb.txt", "inl_lsb.txt", "spectrum_dbfs.txt", "offsets_before_mv.txt", "offsets_after_mv.txt",
               "trim_histogram.txt", "figures.txt")


class PlotError(RuntimeError):
    """A run folder or file that the plots need and cannot read."""


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def title_line(path):
    """The first line of a model output file, which names the run it came from."""
    first = need_file(path).read_text().splitlines()[0]
    return first.lstrip("# ").strip()


def load(path, columns=None):
    try:
        data = np.loadtxt(need_file(path), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if data.size == 0 or (columns is not None and data.shape[1] != columns):
        raise PlotError(f"{path}: expected {columns} columns, got shape {data.shape}")
    return data


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"datasheet_plots: wrote {path} ({path.stat().st_size // 1024} kB)")


# ramp transfer on transistors

def ramp_codes(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such ramp run folder")
    try:
        period, first, count, vdd = ramp.read_parameters(folder / "ramp.par")
        waves = waveform.read_wrdata(need_file(folder / "ramp.dat"))
        inputs, bits = ramp.decisions(waves, period, first, count, vdd)
    except (ramp.RampError, waveform.WaveformError, measure.MeasureError) as error:
        raise PlotError(f"{folder}: {error}") from None
    return inputs * 1000, measure.codes(bits)


def plot_transfer(small, large, source, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, folder, name in ((axes[0], small, "small range (0.5 Vpp)"), (axes[1], large, "large range (1.0 Vpp)")):
        inputs, codes = ramp_codes(folder)
        axis.step(inputs, codes, where="post", linewidth=1.0)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("VINP - VINN (mV)", fontsize=8)
        axis.set_ylabel("code", fontsize=8)
        axis.set_yticks(range(0, 16, 3))
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Ramp transfer at tt, nominal trim ({source})", fontsize=9)
    save(figure, out / "ramp_transfer.png")


# model results

def model_folder(folder):
    folder = Path(folder)
    if (folder / "model").is_dir():
        folder = folder / "model"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such model run folder")
    for name in MODEL_FILES:
        need_file(folder / name)
    return folder


def plot_linearity(folder, out):
    dnl = load(folder / "dnl_lsb.txt", 14)
    inl = load(folder / "inl_lsb.txt", 15)
    source = title_line(folder / "dnl_lsb.txt").split(", DNL")[0]
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, values, first, name in ((axes[0], dnl, 1, "DNL"), (axes[1], inl, 1, "INL")):
        index = np.arange(first, first + values.shape[1])
        low, high = np.percentile(values, [2.5, 97.5], axis=0)
        axis.fill_between(index, low, high, alpha=0.3, linewidth=0, label="95% of draws")
        axis.plot(index, np.median(values, axis=0), linewidth=1.0, label="median")
        axis.plot(index, values.max(axis=0), "k:", linewidth=0.8, label="extremes")
        axis.plot(index, values.min(axis=0), "k:", linewidth=0.8)
        axis.set_xlabel("code" if name == "DNL" else "threshold", fontsize=8)
        axis.set_ylabel(f"{name} (LSB)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6, loc="lower right")
    figure.suptitle(f"DNL and INL after calibration, end-point line ({source})", fontsize=8)
    save(figure, out / "model_dnl_inl.png")


def plot_spectrum(folder, out):
    data = load(folder / "spectrum_dbfs.txt", 2)
    source = title_line(folder / "spectrum_dbfs.txt")
    figures = dict(line.split(" = ") for line in need_file(folder / "figures.txt").read_text().splitlines()[1:])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[1:, 0], data[1:, 1], linewidth=0.7)
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("power (dBFS)", fontsize=8)
    axis.set_ylim(-90, 5)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Spectrum of the draw with the lowest SNDR, {float(figures['sndr_db']):.2f} dB\n"
                   f"({source.split(', frequency')[0]})", fontsize=8)
    save(figure, out / "model_spectrum.png")


def plot_offsets(folder, out):
    before = load(folder / "offsets_before_mv.txt", 15).ravel()
    after = load(folder / "offsets_after_mv.txt", 15).ravel()
    source = title_line(folder / "offsets_before_mv.txt").split(", offset")[0]
    histogram = load(folder / "trim_histogram.txt", 2)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    edges = np.arange(-20, 20.5, 1.0)
    axes[0].hist(np.clip(before, -20, 20), bins=edges, alpha=0.6, label=f"before, sigma {before.std():.2f} mV")
    axes[0].hist(np.clip(after, -20, 20), bins=edges, alpha=0.6, label=f"after, sigma {after.std():.2f} mV")
    axes[0].set_xlabel("threshold less nominal tap difference (mV)", fontsize=8)
    axes[0].set_ylabel("comparators", fontsize=8)
    axes[0].legend(fontsize=6)
    axes[1].bar(histogram[:, 0], histogram[:, 1], width=0.8)
    axes[1].set_xlabel("trim code kept", fontsize=8)
    axes[1].set_ylabel("comparators", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Offset before and after calibration, and trim codes ({source})", fontsize=8)
    save(figure, out / "model_offsets.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a ramp run and a model run.")
    parser.add_argument("--ramp-small", help="ramp run folder of the small range (tt_range_0)")
    parser.add_argument("--ramp-large", help="ramp run folder of the large range (tt_range_1)")
    parser.add_argument("--ramp-source", default="schematic with extracted core",
                        help="what the ramp simulated, named in the plot's title")
    parser.add_argument("--model", help="model run folder (the bench's run folder or its model subfolder)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if not (options.ramp_small or options.ramp_large or options.model):
        parser.error("give the ramp folders, a model folder, or both")
    if bool(options.ramp_small) != bool(options.ramp_large):
        parser.error("the transfer plot needs both ramp folders")
    out = Path(options.out)
    try:
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")

        # draw the ramp transfer
        if options.ramp_small:
            print(f"datasheet_plots: ramp transfer from {options.ramp_small} and {options.ramp_large}")
            plot_transfer(options.ramp_small, options.ramp_large, options.ramp_source, out)

        # draw the model's plots
        if options.model:
            folder = model_folder(options.model)
            print(f"datasheet_plots: model plots from {folder}")
            plot_linearity(folder, out)
            plot_spectrum(folder, out)
            plot_offsets(folder, out)
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
