"""Real-number model runs"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from gazflash import calterm, linearity, measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

DRAWS = 200
TAPS = 67
LSB_SMALL_MV = 31.25
LEVELS = 16
MEASURED_STEPS = (1, 8, 15)
SLICES = (14, 15)
BUSY_LIMIT = 17526

# The ramp covers every threshold with 0.5 mV steps, and the tone is coherent near 97 MHz.
RAMP_SAMPLES = 1024
RAMP_START_MV = -8.25 * LSB_SMALL_MV
RAMP_STOP_MV = 8.25 * LSB_SMALL_MV
TONE_SAMPLES = 1024
TONE_CYCLES = 497
TONE_AMPLITUDE_MV = 0.99 * 8 * LSB_SMALL_MV
TONE_PHASE = 0.1
SAMPLE_RATE_MHZ = 200.0

# offset draws are seeded from the run's seed through this stream number
DRAW_STREAM = 5150


class ModelError(RuntimeError):
    """Parameters, a simulation or its output that cannot give the model's figures."""


def log(message):
    print(f"model: {message}", flush=True)


# parameters from the transistor characterisation

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"params: {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"params: {name} is not finite")
    return number


def _numbers(values, name, count=None):
    if not isinstance(values, list):
        raise ModelError(f"params: {name} must be a list")
    if count is not None and len(values) != count:
        raise ModelError(f"params: {name} has {len(values)} values, needs {count}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _table(params, name):
    table = params.get(name)
    if not isinstance(table, dict):
        raise ModelError(f"params: {name} is missing")
    return table


def check_params(params):
    """Check every figure that the model reads, and return params unchanged."""
    if not isinstance(params, dict):
        raise ModelError("params must be a JSON object")
    for key in ("corner", "seed", "taps_small_v", "taps_large_v", "offset_sigma_mv", "code_step_lsb", "calterm",
                "noise", "decision", "track", "slice"):
        if key not in params:
            raise ModelError(f"params: {key} is missing")
    seed = _number(params["seed"], "seed")
    if seed != int(seed):
        raise ModelError(f"params: seed {seed} is not a whole number")
    for name in ("taps_small_v", "taps_large_v"):
        taps = _numbers(params[name], name, TAPS)
        if any(upper <= lower for lower, upper in zip(taps, taps[1:])):
            raise ModelError(f"params: {name} must rise from T(-33) to T(+33)")
    if not _number(params["offset_sigma_mv"], "offset_sigma_mv") > 0:
        raise ModelError("params: offset_sigma_mv must be positive")
    table = _table(params, "code_step_lsb")
    for key in MEASURED_STEPS:
        if str(key) not in table:
            raise ModelError(f"params: code_step_lsb has no figure for comparator {key}")
        _number(table[str(key)], f"code_step_lsb.{key}")
    for key in MEASURED_STEPS:
        if not _number(params["code_step_lsb"][str(key)], f"code_step_lsb.{key}") > 0:
            raise ModelError(f"params: code_step_lsb.{key} must be positive")
    try:
        for k in range(1, 16):
            calterm.calibration_term_mv(k, params)
    except calterm.CalibrationTermError as error:
        raise ModelError(f"params: {error}") from None
    if not _number(_table(params, "noise").get("decision_mv"), "noise.decision_mv") >= 0:
        raise ModelError("params: noise.decision_mv must not be negative")
    decision = _table(params, "decision")
    overdrive = _numbers(decision.get("overdrive_mv"), "decision.overdrive_mv")
    times = _numbers(decision.get("time_ns"), "decision.time_ns", len(overdrive))
    if not overdrive or overdrive[0] <= 0 or any(b <= a for a, b in zip(overdrive, overdrive[1:])):
        raise ModelError("params: decision.overdrive_mv must be positive and rising")
    if any(value <= 0 for value in times):
        raise ModelError("params: decision.time_ns must be positive")
    _numbers(_table(params, "track").get("residual_poly_v"), "track.residual_poly_v", 4)
    for k in SLICES:
        entry = _table(params, "slice").get(str(k))
        if not isinstance(entry, dict) or not isinstance(entry.get("thresholds_mv"), dict):
            raise ModelError(f"params: slice {k} has no thresholds_mv")
        _number(entry.get("nominal_mv"), f"slice.{k}.nominal_mv")
        if "0" not in entry["thresholds_mv"]:
            raise ModelError(f"params: slice {k} has no threshold at code 0")
        for code, value in entry["thresholds_mv"].items():
            _number(value, f"slice.{k}.thresholds_mv.{code}")
    return params


def read_params(path):
    """Read and check params.json."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return check_params(params)


# model inputs

def tap_difference_mv(taps_v, k, code):
    """T(4(k-8)+c) - T(-4(k-8)-c) in mV from 67 taps T(-33) .. T(+33)."""
    return 1000.0 * (taps_v[4 * (k - 8) + code + 33] - taps_v[-4 * (k - 8) - code + 33])


def code_gains(params):
    """Threshold step seen at each comparator over its tap step, linear in k - 8 between 1, 8 and 15."""
    taps = params["taps_small_v"]
    measured = []
    for k in MEASURED_STEPS:
        tap_step = tap_difference_mv(taps, k, 1) - tap_difference_mv(taps, k, 0)
        measured.append(float(params["code_step_lsb"][str(k)]) * LSB_SMALL_MV / tap_step)
    return [float(np.interp(k, MEASURED_STEPS, measured)) for k in range(1, 16)]


def calibration_terms(params):
    return [calterm.calibration_term_mv(k, params) for k in range(1, 16)]


def parameter_text(params):
    """The model's parameter file, one 'name count values' line each."""
    order = sorted(range(len(params["decision"]["overdrive_mv"])), key=lambda i: params["decision"]["overdrive_mv"][i])
    lists = {
        "taps_small_v": params["taps_small_v"],
        "taps_large_v": params["taps_large_v"],
        "code_gain": code_gains(params),
        "calibration_term_mv": calibration_terms(params),
        "residual_poly_v": params["track"]["residual_poly_v"],
        "decision_overdrive_mv": [params["decision"]["overdrive_mv"][i] for i in order],
        "decision_time_ns": [params["decision"]["time_ns"][i] for i in order],
    }
    return "".join(f"{name} {len(values)} " + " ".join(f"{float(value):.9g}" for value in values) + "\n"
                   for name, values in lists.items())


def slice_offsets_mv(params):
    """Code-0 offset of the extracted comparators 14 and 15, threshold less nominal tap difference."""
    return {k: float(params["slice"][str(k)]["thresholds_mv"]["0"]) - float(params["slice"][str(k)]["nominal_mv"])
            for k in SLICES}


def draw_offsets(params, draws=DRAWS):
    """Offsets of every comparator in every draw, and a noise seed for each draw."""
    generator = np.random.default_rng([DRAW_STREAM, int(params["seed"])])
    offsets = generator.normal(0.0, float(params["offset_sigma_mv"]), size=(draws, 15))
    seeds = generator.integers(1, 2 ** 31 - 1, size=draws)
    return offsets, seeds


def draws_text(offsets, noise_mv, seeds, tables):
    lines = [f"{len(offsets)}"]
    for draw, (row, seed, table) in enumerate(zip(offsets, seeds, tables)):
        lines.append(f"{draw} {int(table)} {noise_mv:.9g} {int(seed)} " + " ".join(f"{value:.9g}" for value in row))
    return "\n".join(lines) + "\n"


# simulation

def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the clock-gate cell's Verilog model cannot be found")
    folder = Path(root) / KIT_VERILOG
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise ModelError(f"{path}: the kit's Verilog model is missing")
    return files


def compile_bench(folder):
    """Compile the testbench, the calibration logic and the model into one vvp file."""
    folder = Path(folder).resolve()
    sources = [MODEL / "gazflash_model_tb.sv", MODEL / "gazflash_analog_model.sv", RTL / "gazflash_cal.sv"]
    for path in sources:
        if not path.is_file():
            raise ModelError(f"{path}: no such source")
    program = folder / "gazflash_model.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-I", str(RTL), "-o", str(program),
               *map(str, sources), *map(str, kit_verilog())]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if done.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:2000]}")
    return program


def simulate(folder, program, draws, large_range=False):
    """Run every draw in one vvp process and return the paths of its outputs."""
    folder = Path(folder).resolve()
    scale = 2 if large_range else 1
    outputs = {name: folder / f"{name}.txt" for name in ("calibration", "ramp", "tone", "table")}
    command = ["vvp", "-n", str(program), f"+params={folder / 'model_params.txt'}", f"+draws={folder / 'draws.txt'}",
               *(f"+{name}={path}" for name, path in outputs.items()), f"+range={int(large_range)}",
               f"+ramp_samples={RAMP_SAMPLES}", f"+ramp_start_mv={scale * RAMP_START_MV}",
               f"+ramp_stop_mv={scale * RAMP_STOP_MV}", f"+tone_samples={TONE_SAMPLES}", f"+tone_cycles={TONE_CYCLES}",
               f"+tone_amplitude_mv={scale * TONE_AMPLITUDE_MV}", f"+tone_phase={TONE_PHASE}"]
    finished = False
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    problems = []
    with process:
        for line in process.stdout:
            line = line.rstrip()
            print(f"model: {line}", flush=True)
            if re.search(r"FATAL|ERROR|error:", line):
                problems.append(line)
            if line.startswith("model testbench:") and f" {draws} of {draws} draws" in line:
                finished = True
    if process.returncode != 0 or problems or not finished:
        reason = "; ".join(problems[:3]) or f"exit code {process.returncode}"
        raise ModelError(f"vvp did not finish its {draws} draws: {reason}")
    return outputs


# outputs

def _rows(path, columns, name):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such model output")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    if data.size == 0 or data.shape[1] != columns:
        raise ModelError(f"{path}: {name} rows need {columns} columns, got shape {data.shape}")
    return data


def read_calibration(path, draws):
    data = _rows(path, 3 + 30, "calibration")
    if data.shape[0] != draws or np.any(data[:, 0] != np.arange(draws)):
        raise ModelError(f"{path}: expected draws 0 to {draws - 1} in order")
    return {"cycles": data[:, 1].astype(int), "error": data[:, 2].astype(int),
            "codes": data[:, 3:18].astype(int), "threshold_error_mv": data[:, 18:33]}


def read_words(path, draws, samples):
    data = _rows(path, 3, "word").astype(np.int64)
    if data.shape[0] != draws * samples:
        raise ModelError(f"{path}: {data.shape[0]} words, expected {draws} draws of {samples}")
    words = data[:, 2].reshape(draws, samples)
    if np.any(data[:, 0].reshape(draws, samples) != np.arange(draws)[:, None]) or \
            np.any(data[:, 1].reshape(draws, samples) != np.arange(samples)[None, :]):
        raise ModelError(f"{path}: words are not in draw and sample order")
    return words


def read_table(path, draw):
    """Threshold error of every comparator at every code, for one draw, in mV."""
    data = _rows(path, 5, "table")
    rows = data[data[:, 0] == draw]
    if rows.shape[0] != 15 * 11:
        raise ModelError(f"{path}: draw {draw} has {rows.shape[0]} rows, expected 165")
    return {(int(k), int(code)): error for _, k, code, error, _ in rows}


def ramp_inputs_mv(large_range=False):
    scale = 2 if large_range else 1
    return scale * (RAMP_START_MV + (RAMP_STOP_MV - RAMP_START_MV) * np.arange(RAMP_SAMPLES) / (RAMP_SAMPLES - 1))


def agreement(params, table):
    """Larger difference between the model's and the slice's threshold error at the slice's first-flip code."""
    rows = {}
    for k in SLICES:
        entry = params["slice"][str(k)]
        term = calterm.calibration_term_mv(k, params)
        code, end = calterm.first_flip_code(entry["thresholds_mv"], float(entry["nominal_mv"]), term)
        slice_error = float(entry["thresholds_mv"][str(code)]) - float(entry["nominal_mv"])
        rows[k] = {"code": code, "end": end, "slice_mv": slice_error, "model_mv": table[(k, code)],
                   "term_mv": term}
    worst = max(abs(row["model_mv"] - row["slice_mv"]) for row in rows.values()) / LSB_SMALL_MV
    return worst, rows


def analyse(params, calibration, ramp_words, tone_words, draws):
    """Figures of every draw from its ramp and its tone."""
    inputs = ramp_inputs_mv()
    nominal = np.array([tap_difference_mv(params["taps_small_v"], k, 0) for k in range(1, 16)])
    thresholds = np.empty((draws, 15))
    sndr = np.empty(draws)
    for draw in range(draws):
        try:
            thresholds[draw], _ = linearity.ramp_thresholds(inputs, ramp_words[draw])
            codes = measure.codes(linearity.word_bits(tone_words[draw]))
            sndr[draw] = linearity.sndr_db(codes, TONE_CYCLES)
        except (linearity.LinearityError, measure.MeasureError) as error:
            raise ModelError(f"draw {draw}: {error}") from None
    dnl = np.array([linearity.dnl(row) for row in thresholds])
    inl = np.array([linearity.inl(row) for row in thresholds])
    offset_gain = np.array([linearity.offset_and_gain(row, LSB_SMALL_MV) for row in thresholds])
    return {"thresholds_mv": thresholds, "errors_mv": thresholds - nominal, "dnl": dnl, "inl": inl,
            "worst_dnl": np.max(np.abs(dnl), axis=1), "worst_inl": np.max(np.abs(inl), axis=1),
            "sndr_db": sndr, "offset_lsb": offset_gain[:, 0], "gain_error_pct": offset_gain[:, 1]}


def write_results(folder, params, noise_mv, offsets, calibration, results, tone_words, figures):
    """Small text files for the datasheet plots."""
    title = f"# model, corner {params['corner']}, seed {int(params['seed'])}, {len(offsets)} draws, small range\n"
    np.savetxt(folder / "offsets_before_mv.txt", offsets, fmt="%.4f", header=title.strip("# \n") + ", offset before calibration")
    np.savetxt(folder / "offsets_after_mv.txt", results["errors_mv"], fmt="%.4f",
               header=title.strip("# \n") + ", ramp threshold less nominal tap difference after calibration")
    np.savetxt(folder / "trim_codes.txt", calibration["codes"], fmt="%d", header=title.strip("# \n") + ", trim code kept")
    np.savetxt(folder / "dnl_lsb.txt", results["dnl"], fmt="%.5f", header=title.strip("# \n") + ", DNL of codes 1 to 14")
    np.savetxt(folder / "inl_lsb.txt", results["inl"], fmt="%.5f", header=title.strip("# \n") + ", INL at thresholds 1 to 15")
    np.savetxt(folder / "sndr_db.txt", results["sndr_db"], fmt="%.4f", header=title.strip("# \n") + ", SNDR of each draw")

    # spectrum of the draw with the lowest SNDR
    worst = int(np.argmin(results["sndr_db"]))
    codes = measure.codes(linearity.word_bits(tone_words[worst]))
    spectrum = linearity.spectrum_dbfs(codes, TONE_CYCLES, LEVELS / 2)
    frequency = np.arange(spectrum.size) * SAMPLE_RATE_MHZ / TONE_SAMPLES
    np.savetxt(folder / "spectrum_dbfs.txt", np.column_stack([frequency, spectrum]), fmt="%.5f",
               header=title.strip("# \n") + f", draw {worst}, {TONE_CYCLES} cycles in {TONE_SAMPLES} samples, "
                                            "frequency in MHz and power in dBFS")
    histogram = [(code, int(np.count_nonzero(calibration["codes"] == code))) for code in range(-5, 6)]
    (folder / "trim_histogram.txt").write_text(title + "".join(f"{code} {count}\n" for code, count in histogram))
    (folder / "figures.txt").write_text(title + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def simulate_offsets(params, folder, offsets, noise_mv, seeds, tables, large_range=False):
    """Calibrate, ramp and convert the tone once for every row of offsets, and read the outputs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    count = len(offsets)
    (folder / "model_params.txt").write_text(parameter_text(params))
    (folder / "draws.txt").write_text(draws_text(offsets, noise_mv, seeds, tables))
    program = compile_bench(folder)
    outputs = simulate(folder, program, count, large_range)
    found = {"calibration": read_calibration(outputs["calibration"], count),
             "ramp": read_words(outputs["ramp"], count, RAMP_SAMPLES),
             "tone": read_words(outputs["tone"], count, TONE_SAMPLES)}
    found["tables"] = {draw: read_table(outputs["table"], draw) for draw, wanted in enumerate(tables) if wanted}
    return found


def run(params, directory, draws=DRAWS):
    """Run the model over the draws and print its figures as 'name = number' lines."""
    params = check_params(params)
    folder = Path(directory).resolve() / "model"
    start = time.monotonic()

    # draw the offsets, and add one noiseless row with the slice's offsets for the agreement
    noise_mv = float(params["noise"]["decision_mv"])
    offsets, seeds = draw_offsets(params, draws)
    agreement_row = np.zeros(15)
    for k, value in slice_offsets_mv(params).items():
        agreement_row[k - 1] = value
    log(f"corner {params['corner']}, seed {int(params['seed'])}: {draws} draws at {float(params['offset_sigma_mv']):.3g} mV "
        f"offset sigma and {noise_mv:.3g} mV noise a decision, and one noiseless draw for the agreement")
    every = np.vstack([offsets, agreement_row])
    found = simulate_offsets(params, folder, every, noise_mv, [*seeds, 1], [0] * draws + [1])
    log(f"simulation took {time.monotonic() - start:.0f} s")

    # analyse the draws and the agreement row
    calibration = found["calibration"]
    mismatch = {name: value[:draws] for name, value in calibration.items()}
    results = analyse(params, mismatch, found["ramp"], found["tone"], draws)
    worst_agreement, rows = agreement(params, found["tables"][draws])
    for k, row in rows.items():
        model_code = int(calibration["codes"][draws, k - 1])
        log(f"comparator {k}: slice keeps code {row['code']:+d}{' (end code)' if row['end'] else ''} with "
            f"calibration term {row['term_mv']:+.3f} mV; threshold error there {row['slice_mv']:+.3f} mV on the slice, "
            f"{row['model_mv']:+.3f} mV in the model, whose noiseless search keeps {model_code:+d}")

    figures = {
        "dnl_p95_lsb": float(np.percentile(results["worst_dnl"], 95)),
        "inl_p95_lsb": float(np.percentile(results["worst_inl"], 95)),
        "sndr_db": float(np.min(results["sndr_db"])),
        "agreement_lsb": worst_agreement,
        "offset_lsb": float(np.mean(results["offset_lsb"])),
        "gain_error_pct": float(np.mean(results["gain_error_pct"])),
        "noise_mv": noise_mv,
        "offset_sigma_before_mv": float(np.std(offsets)),
        "offset_sigma_after_mv": float(np.std(results["errors_mv"])),
        "end_code_draws": int(np.count_nonzero(mismatch["error"])),
        "busy_cycles_max": int(np.max(mismatch["cycles"])),
    }
    for code in range(-5, 6):
        name = f"trim_code_{'m' if code < 0 else 'p'}{abs(code)}_count"
        figures[name] = int(np.count_nonzero(mismatch["codes"] == code))
    if figures["busy_cycles_max"] > BUSY_LIMIT:
        log(f"BUSY lasted {figures['busy_cycles_max']} cycles, longer than the {BUSY_LIMIT} the datasheet quotes")
    write_results(folder, params, noise_mv, offsets, mismatch, results, found["tone"], figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    log(f"done in {time.monotonic() - start:.0f} s, results in {folder}")
    return figures


def transfer(params, directory, large_range, draws=DRAWS):
    """Offset in LSB and gain error in % of the calibrated transfer in one range, mean over the draws."""
    params = check_params(params)
    folder = Path(directory).resolve() / ("model_large" if large_range else "model_small")
    offsets, seeds = draw_offsets(params, draws)
    found = simulate_offsets(params, folder, offsets, float(params["noise"]["decision_mv"]), seeds, [0] * draws,
                             large_range)
    lsb = LSB_SMALL_MV * (2 if large_range else 1)
    inputs = ramp_inputs_mv(large_range)
    figures = []
    for draw in range(draws):
        try:
            thresholds, _ = linearity.ramp_thresholds(inputs, found["ramp"][draw])
            figures.append(linearity.offset_and_gain(thresholds, lsb))
        except linearity.LinearityError as error:
            raise ModelError(f"draw {draw}: {error}") from None
    offset, gain = np.mean(figures, axis=0)
    name = "large" if large_range else "small"
    print(f"{name}_offset_lsb = {offset:.6g}", flush=True)
    print(f"{name}_gain_error_pct = {gain:.6g}", flush=True)
    return offset, gain


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # offset and gain of the calibrated transfer in both ranges, for the datasheet
    if len(arguments) == 3 and arguments[2] == "--ranges":
        try:
            params = read_params(arguments[0])
            for large_range in (False, True):
                transfer(params, arguments[1], large_range)
        except (ModelError, OSError) as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) != 2:
        print("usage: python3 -m gazflash.model PARAMS.json FOLDER [--ranges]", file=sys.stderr)
        return 2
    try:
        run(read_params(arguments[0]), arguments[1])
    except (ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
