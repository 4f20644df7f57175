"""Transistor characterisation for the real-number model"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from gazflash import calterm

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VCM = 1.0
LSB_SMALL = 0.03125
TAPS = 67
MINUTES = 20
CALTERM_MINUTES = 40

# ngspice goes on after these, so they are looked for in the log
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|singular matrix", re.M)
MEASURE_FAILED = re.compile(r"\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CharacteriseError(RuntimeError):
    """A simulation, or a figure taken from one, that cannot be used."""


def log(message):
    print(f"characterise: {message}", flush=True)


# run settings from signoff

def settings_from(environ):
    """Corner, seed, supply, temperature and the header and netlist paths of this run.

    A run without mismatch has an empty seed, which becomes seed 0.
    """
    names = ("HEADER", "NETLIST", "CORNER", "VDD", "TEMP")
    missing = [f"SIGNOFF_{name}" for name in names if not environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set; run through a signoff command bench")
    if "SIGNOFF_SEED" not in environ:
        raise CharacteriseError("SIGNOFF_SEED not set; run through a signoff command bench")
    run = {"header": Path(environ["SIGNOFF_HEADER"]), "netlist": Path(environ["SIGNOFF_NETLIST"]),
           "corner": environ["SIGNOFF_CORNER"]}
    for path in (run["header"], run["netlist"]):
        if not path.is_file():
            raise CharacteriseError(f"{path}: no such file")
    try:
        run["seed"] = int(environ["SIGNOFF_SEED"] or 0)
        run["vdd"] = float(environ["SIGNOFF_VDD"])
        run["temp"] = float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise CharacteriseError(f"unreadable run setting: {error}") from None
    return run


def listed_cells(netlist_text):
    """Names of the subcircuits that signoff supplies."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


# decks

def build_deck(body, header, netlist, listed, values=None):
    """One deck from signoff's header and cells and a body under benches/.

    The body's includes of listed cells are dropped, since the netlist holds those (the core
    from its extraction). Other includes become absolute. Each entry of values replaces the
    default of a .csparam or .param of that name, which the body must have on a line of its own.
    """
    body = Path(body)
    if not body.is_file():
        raise CharacteriseError(f"{body}: no such bench body")
    lines = body.read_text().split("\n")
    values = dict(values or {})
    out = [lines[0], f".include {header}", f".include {netlist}"]
    used = set()
    for line in lines[1:]:
        include = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        parameter = re.match(r"(?i)^\s*\.(csparam|param)\s+(\w+)\s*=\s*\S+\s*$", line)
        if include:
            name = os.path.expandvars(include[1].replace("$ROOT", str(ROOT)))
            path = Path(name) if os.path.isabs(name) else (body.parent / name).resolve()
            if path.parent == ROOT / "cells" and path.stem.lower() in listed:
                continue
            if not path.is_file():
                raise CharacteriseError(f"{body.name}: included file {path} not found")
            out.append(f".include {path}")
        elif parameter and parameter[2] in values:
            out.append(f".{parameter[1]} {parameter[2]}={values[parameter[2]]}")
            used.add(parameter[2])
        elif line.strip().lower() == ".end":
            continue
        else:
            out.append(line)
    if unknown := sorted(set(values) - used):
        raise CharacteriseError(f"{body.name} has no .csparam {', '.join(unknown)}")
    text = "\n".join(out)
    if "sky130_fd_sc_hd__" in text.split(".control")[0] and "sky130_fd_sc_hd.spice" not in text:
        out.insert(3, f".include {os.path.expandvars(KIT_CELLS)}")
    return "\n".join(out) + "\n.end\n"


def errors(text):
    """Lines that void a run. A failed measure is left to the deck, which checks its own."""
    return [line.strip()[:200] for line in text.split("\n") if ERRORS.search(line) and not MEASURE_FAILED.match(line)]


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        found[match[1]] = value
    return found


def need(found, name, where):
    """A figure that a deck must have printed, finite."""
    if name not in found:
        raise CharacteriseError(f"{where}: no line '{name} = number' in its log")
    value = found[name]
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {name} is not finite")
    return value


class Runner:
    """Runs decks in one folder, one ngspice thread each, and keeps their times."""

    def __init__(self, directory, run):
        self.directory = Path(directory).resolve()
        self.directory.mkdir(parents=True, exist_ok=True)
        self.run = dict(run, header=Path(run["header"]).resolve(), netlist=Path(run["netlist"]).resolve())
        self.netlist_text = self.run["netlist"].read_text()
        self.listed = listed_cells(self.netlist_text)
        self.times = {}
        self.environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        if not self.environment.get("SPICE_USERINIT_DIR"):
            init = self.directory / "spiceinit"
            init.mkdir(exist_ok=True)
            (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
            self.environment["SPICE_USERINIT_DIR"] = str(init)

    def simulate(self, name, body, values=None, minutes=MINUTES, operating_point=False):
        deck = self.directory / f"{name}.sp"
        deck.write_text(build_deck(body, self.run["header"], self.run["netlist"], self.listed, values))
        logfile = self.directory / f"{name}.log"
        log(f"{name}: running {Path(body).name}")
        start = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.directory, env=self.environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60 * minutes)
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"{name}: ngspice ran longer than {minutes} minutes") from None
        seconds = time.monotonic() - start
        self.times[name] = seconds
        logfile.write_text(done.stdout)
        found = errors(done.stdout)
        if done.returncode != 0:
            found.append(f"exit code {done.returncode}")
        if found:
            raise CharacteriseError(f"{name} failed: {'; '.join(found[:3])} (see {logfile})")
        if operating_point and "Transient op finished" in done.stdout:
            raise CharacteriseError(f"{name}: the operating point converged only by ngspice's transient fallback (see {logfile})")
        values = figures(done.stdout)
        if values.get("search_failures", 0) != 0:
            raise CharacteriseError(f"{name}: {values['search_failures']:g} searches failed (see {logfile})")
        log(f"{name}: {seconds:.0f} s")
        return values


# taps

def tap_name(n):
    return "t0" if n == 0 else f"tp{n}" if n > 0 else f"tn{-n}"


def read_taps(found, where="converter"):
    """T(-33) .. T(+33) of both ranges in V, from the offsets from VCM that the deck prints."""
    taps = {}
    for range_name in ("small", "large"):
        values = [VCM + need(found, f"tap_{range_name}_{tap_name(n)}", where) for n in range(-33, 34)]
        steps = np.diff(values)
        if not np.all(steps > 0):
            raise CharacteriseError(f"{where}: the {range_name} range's taps do not rise from T(-33) to T(+33)")
        taps[range_name] = values
    return taps["small"], taps["large"]


def tap(taps, n):
    """T(n) from a list that runs from T(-33) to T(+33)."""
    if len(taps) != TAPS or not -33 <= n <= 33:
        raise CharacteriseError(f"no tap T({n}) in a list of {len(taps)}")
    return taps[n + 33]


# comparator instances

# Each entry is (comparator, role) in the order of benches/model_instances.sp. X, Y, Z and W
# are the paired searches of one instance, O an instance for the offset spread and decision time.
INSTANCES = [(k, role) for k in (1, 8, 15) for role in "XYZW"] + [(k, "O") for k in (1, 2, 4, 6, 7, 9, 10, 12, 14, 15)]
SWING_V = 0.01


def instance_references(taps):
    """Reference tap voltages of every instance at codes 0 and +1."""
    values = {}
    for index, (k, _) in enumerate(INSTANCES):
        for code in (0, 1):
            n = 4 * (k - 8) + code
            values[f"refp{code}_{index}"] = f"{tap(taps, n):.7f}"
            values[f"refn{code}_{index}"] = f"{tap(taps, -n):.7f}"
    return values


def read_instances(found, where="instances"):
    """Offsets, common-mode shift, code step and decision times from the instance deck."""
    first = {}
    second = {}
    nominal = {}
    for index, (k, role) in enumerate(INSTANCES):
        first[index] = need(found, f"instance_first_mv_{index}", where)
        nominal[index] = (need(found, f"instance_nominal0_mv_{index}", where), need(found, f"instance_nominal1_mv_{index}", where))
        if role != "O":
            second[index] = need(found, f"instance_second_mv_{index}", where)

    # offset of every spread instance against its own taps, less the straight line in the tap
    # difference that the instances share
    spread = [i for i, (_, role) in enumerate(INSTANCES) if role == "O"]
    offsets, line = spread_offsets([first[i] for i in spread], [nominal[i][0] for i in spread])

    # common-mode shift and code step as the cm bench takes them
    shift, step = {}, {}
    lsb_mv = 1000 * LSB_SMALL
    for k in (1, 8, 15):
        case = {role: index for index, (kk, role) in enumerate(INSTANCES) if kk == k and role != "O"}
        code0 = (second[case["X"]] - first[case["X"]]) / (2000 * SWING_V)
        code1 = (second[case["Y"]] - first[case["Y"]]) / (2000 * SWING_V)
        shift[str(k)] = code1 if abs(code1) > abs(code0) else code0
        step[str(k)] = ((second[case["Z"]] - first[case["Z"]]) + (second[case["W"]] - first[case["W"]])) / (2 * lsb_mv)

    # slowest of the decisions at each overdrive
    overdrive, times, undecided = [], [], []
    for index, (_, role) in enumerate(INSTANCES):
        if role != "O":
            continue
        level = need(found, f"decision_overdrive_mv_{index}", where)
        taken = [value for name, value in found.items() if re.fullmatch(rf"decision_ns_{index}_\d+", name)]
        if not taken:
            raise CharacteriseError(f"{where}: no decision times of instance {index}")
        if min(taken) <= 0:
            undecided.append(level)
            continue
        overdrive.append(level)
        times.append(max(taken))
    if len(overdrive) < 4:
        raise CharacteriseError(f"{where}: only {len(overdrive)} overdrives decided within their cycles")
    order = np.argsort(overdrive)
    decision = {"overdrive_mv": [float(overdrive[i]) for i in order], "time_ns": [float(times[i]) for i in order]}
    return offsets, line, shift, step, decision, undecided


def spread_offsets(thresholds_mv, nominal_mv):
    """Offsets of instances less a straight line in their tap difference, and the line.

    Alone, every instance's held input and references meet only its own kick, and that leaves a
    gain error of a few percent that all instances share. It is not spread, so the line fitted
    through the offsets against the tap difference is taken out, and its mean stays in.
    """
    thresholds = np.asarray(thresholds_mv, dtype=float)
    nominal = np.asarray(nominal_mv, dtype=float)
    if thresholds.size != nominal.size or thresholds.size < 4:
        raise CharacteriseError(f"an offset spread needs at least 4 instances with their taps, got {thresholds.size} and {nominal.size}")
    if np.ptp(nominal) <= 0:
        raise CharacteriseError("the spread instances all sit on one tap difference, so no gain line can be fitted")
    offsets = thresholds - nominal
    slope, intercept = np.polyfit(nominal, offsets, 1)
    kept = offsets - slope * (nominal - nominal.mean())
    return [float(value) for value in kept], (float(slope), float(intercept))


def decision_time_at(decision, overdrive_mv):
    """Decision time at one overdrive, linear in the log of the overdrive between measured points."""
    levels = np.log(np.asarray(decision["overdrive_mv"], dtype=float))
    times = np.asarray(decision["time_ns"], dtype=float)
    if not levels.min() <= math.log(overdrive_mv) <= levels.max():
        raise CharacteriseError(f"overdrive {overdrive_mv} mV lies outside the measured decisions")
    return float(np.interp(math.log(overdrive_mv), levels, times))


# noise

def majority_spread(votes=10, flips=6, points=160001):
    """Spread of the trip point of a majority vote, in units of the sigma of one decision.

    A code flips when at least flips of votes decisions are zero, so the chance of a flip with
    the trip point z sigma above the input is P(Binomial(votes, Phi(z)) >= flips). This is the
    standard deviation of z under that chance taken as a distribution.
    """
    from scipy.stats import binom, norm

    z = np.linspace(-8, 8, points)
    chance = binom.sf(flips - 1, votes, norm.cdf(z))
    density = np.gradient(chance, z)
    mean = np.trapezoid(z * density, z)
    return float(np.sqrt(np.trapezoid((z - mean) ** 2 * density, z)))


# tracking

def track_fit(held, times, frequency, full_scale=0.25):
    """Gain, offset and delay fit of held samples to a tone, its residual and a cubic of it.

    Returns (residual in V, input at each sample in V, cubic coefficients c0..c3 in V of the
    residual against input / full_scale).
    """
    held = np.asarray(held, dtype=float)
    times = np.asarray(times, dtype=float)
    if held.size != times.size or held.size < 8:
        raise CharacteriseError(f"a tone fit needs at least 8 samples with their times, got {held.size} and {times.size}")
    if not np.all(np.isfinite(held)):
        raise CharacteriseError("non-finite held sample")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, held, rcond=None)
    fit = basis @ solution
    residual = held - fit
    gain = math.hypot(solution[1], solution[2]) / full_scale
    if gain < 0.5:
        raise CharacteriseError(f"held samples follow the tone with a gain of {gain:.3f}")
    source = (fit - solution[0]) / gain
    cubic = np.polynomial.polynomial.polyfit(source / full_scale, residual, 3)
    return residual, source, [float(value) for value in cubic]


def read_track(found, samples, period, first_sample, where="track"):
    held = [need(found, f"track_held_v_{k}", where) for k in range(samples)]
    times = [2.525e-9 + (k + first_sample - 1) * period for k in range(samples)]
    return held, times


# slice thresholds

def slice_thresholds(found, k, where="converter"):
    thresholds = {}
    for name, value in found.items():
        match = re.fullmatch(rf"slice_mv_{k}_(m?)(\d+)", name)
        if match:
            code = -int(match[2]) if match[1] else int(match[2])
            thresholds[str(code)] = value
    if "0" not in thresholds:
        raise CharacteriseError(f"{where}: no threshold of comparator {k} at code 0")
    return thresholds, need(found, f"slice_nominal_mv_{k}", where)


def missing_code(thresholds, target_mv, term_mv):
    """The next code that the first-flip rule needs measured, or None once it is decided."""
    known = {int(code): value for code, value in thresholds.items()}
    flips = {code: calterm.calibration_threshold_mv(value, term_mv) > target_mv for code, value in known.items()}
    flipping = [code for code in sorted(flips) if flips[code]]
    if not flipping:
        highest = max(known)
        return None if highest == 5 else highest + 1
    lowest = flipping[0]
    if lowest == -5 or lowest - 1 in known:
        return None
    return lowest - 1


# the whole characterisation

METHOD = {
    "taps": "operating point of the converter with the extracted core, RANGE_SYNC from a source at 0 and then at VDD",
    "offsets": "threshold bisection to 16 uV of ten schematic comparator instances at comparators 1 to 15, VCM, "
               "code 0, each holding its input on CH/15 through its own switch S and its taps on CR through a "
               "transmission gate and 800 ohm, less the instance's own tap difference and less the straight line in "
               "the tap difference fitted through all ten (the gain error that isolation leaves, its mean kept); "
               "sigma with two degrees of freedom taken; instances in isolation lack the kick of the other fourteen "
               "comparators, which calibration removes with the rest of the static offset",
    "cm_shift": "one instance each at comparators 1, 8 and 15 searched at VCM - 10 mV and VCM + 10 mV, at code 0 and on "
                "another at code +1, the larger shift of the two, as the cm bench takes it",
    "code_step": "one instance each at comparators 1, 8 and 15 searched at codes 0 and +1, at VCM - 10 mV and on another "
                 "at VCM + 10 mV, the mean step in LSB, as the cm bench takes it",
    "calterm": "benches/calterm.sp as it stands, comparators 1 and 15: the conversion threshold at code 0 bisected "
               "through the 50 ohm path, and the calibration trip point at code 0 bisected from six judged 10-cycle "
               "slots of the calibration path with the logic's edges, a bench step onto the hold nodes read from the "
               "held difference; the calibration search at reltol 3e-4 and the conversion search at 1e-4, both "
               "without bypass",
    "decision": "the ten spread instances at log-spaced overdrives from their own thresholds, three decisions of "
                "alternating sign each, the slowest from the CLK rise at the clock generator's input to Q at half the "
                "supply; overdrives not decided within the cycle are left out",
    "track": "the track bench's loaded sampling path, fewer samples, held difference at each PHI_C rise fitted to the "
             "tone for gain, offset and delay, and a cubic fit of the residual against the input",
    "slice": "threshold bisection of comparators 14 and 15 in the converter with the extracted core through the 50 ohm "
             "path, at code 0 to 0.125 mV and to 0.25 mV at the codes around the first flip that the calibration term "
             "predicts",
}

NOISE_METHOD = ("estimate from .noise, not a periodic noise analysis: comparator 8 at the operating point with its clock "
                "high and its integration nodes held mid-swing by noiseless pull-ups, input-referred density weighted by "
                "the sinc window of its integration phase (CLK rise to both outputs at half the supply, from a transient) "
                "and integrated from 1 MHz; plus kT/C of two hold capacitors (kit MIM and 30 fF of wire) and two "
                "reference capacitors (59 fF MIM and 25 fF of wire) from .noise of each through a resistor")

# searches of the converter deck: window and steps at code 0, at the first code and at the second
SEARCH = {"window0": 0.032, "steps0": 9, "windowa": 0.004, "stepsa": 5, "windowb": 0.002, "stepsb": 4}
RERUN = {"window0": 0.032, "steps0": 9, "windowa": 0.008, "stepsa": 7, "windowb": 0.008, "stepsb": 7}
TRACK = {"samples": 10, "first_sample": 5, "period": 5e-9, "frequency": 96.875e6}


def step_at(k, code_step):
    """Code step in V at comparator k, linear between comparators 8 and 15."""
    low, high = code_step["8"], code_step["15"]
    return (low + (high - low) * (k - 8) / 7) * LSB_SMALL


def characterise_slice(runner, params, steps):
    """Thresholds of comparators 14 and 15 at code 0 and around the first flip."""
    terms = {k: calterm.calibration_term_mv(k, params) for k in (14, 15)}
    values = dict(SEARCH, searching=1)
    for k in (14, 15):
        values[f"term{k}"] = f"{terms[k] / 1000:.8f}"
        values[f"step{k}"] = f"{steps[k]:.8f}"
    found = runner.simulate("converter", BENCHES / "model_converter.sp", values)
    result = {}
    for k in (14, 15):
        result[k] = slice_thresholds(found, k)

    # measure what the first-flip rule still lacks
    for attempt in range(1, 4):
        wanted = {k: missing_code(result[k][0], result[k][1], terms[k]) for k in (14, 15)}
        if all(code is None for code in wanted.values()):
            break
        values = dict(RERUN, searching=1)
        for k in (14, 15):
            values[f"term{k}"] = f"{terms[k] / 1000:.8f}"
            values[f"step{k}"] = f"{steps[k]:.8f}"
            values[f"search0_{k}"] = 0
            values[f"known0_{k}"] = f"{result[k][0]['0'] / 1000:.8f}"
            code = wanted[k]
            values[f"codea_{k}"] = -99 if code is None else code
            values[f"codeb_{k}"] = -99
            if code is not None:
                log(f"comparator {k} needs code {code} for its first flip")
        found = runner.simulate(f"converter_extra{attempt}", BENCHES / "model_converter.sp", values)
        for k in (14, 15):
            extra, _ = slice_thresholds_optional(found, k)
            result[k][0].update(extra)
    else:
        raise CharacteriseError("the first flip of comparators 14 and 15 was not decided after three more runs")

    sliced = {}
    for k in (14, 15):
        thresholds, nominal = result[k]
        code, end = calterm.first_flip_code(thresholds, nominal, terms[k])
        sliced[str(k)] = {"thresholds_mv": dict(sorted(thresholds.items(), key=lambda item: int(item[0]))), "nominal_mv": nominal}
        log(f"comparator {k}: calibration term {terms[k]:+.3f} mV, first flip at code {code}{' (end code)' if end else ''}")
    return sliced, terms


def read_calterm(found, where):
    """Figures of one calterm run in mV; a run whose own checks failed cannot be used."""
    failures = need(found, "calterm_failures", where)
    if failures != 0:
        raise CharacteriseError(f"{where}: {failures:g} of the calterm bench's checks failed")
    return {name: need(found, f"calterm_{name}", where)
            for name in ("conv_mv", "cal_mv", "cal_width_mv", "line_residual_mv", "replica_mv")}


def slice_thresholds_optional(found, k):
    thresholds = {}
    for name, value in found.items():
        match = re.fullmatch(rf"slice_mv_{k}_(m?)(\d+)", name)
        if match:
            thresholds[str(-int(match[2]) if match[1] else int(match[2]))] = value
    return thresholds, found.get(f"slice_nominal_mv_{k}")


def run(directory):
    """Simulate this run's corner and seed on transistors and write directory/params.json."""
    directory = Path(directory)
    settings = settings_from(os.environ)
    runner = Runner(directory / "characterise", settings)
    start = time.monotonic()
    log(f"corner {settings['corner']}, seed {settings['seed']}, {settings['vdd']} V, {settings['temp']:g} C")
    params = {"corner": settings["corner"], "seed": settings["seed"], "vdd": settings["vdd"], "temp": settings["temp"]}

    # taps in both ranges
    found = runner.simulate("taps", BENCHES / "model_converter.sp", {"searching": 0}, operating_point=True)
    params["taps_small_v"], params["taps_large_v"] = read_taps(found)

    # calibration term at comparators 1 and 15 from decisions through both paths
    params["calterm"] = {}
    for k in calterm.MEASURED:
        found = runner.simulate(f"calterm{k}", BENCHES / "calterm.sp", {"under_test": k}, minutes=CALTERM_MINUTES)
        params["calterm"][str(k)] = read_calterm(found, runner.directory / f"calterm{k}.log")
        log(f"comparator {k}: calibration term {calterm.measured_term_mv(k, params):+.3f} mV")

    # comparator instances
    found = runner.simulate("instances", BENCHES / "model_instances.sp", instance_references(params["taps_small_v"]))
    offsets, line, shift, step, decision, undecided = read_instances(found)
    params["offset_instances_mv"] = offsets
    params["offset_sigma_mv"] = float(np.std(offsets, ddof=2))
    log(f"instances share a gain error of {100 * line[0]:+.2f}% against their taps, taken out of the offsets")
    params["cm_shift_mv_per_mv"] = shift
    params["code_step_lsb"] = step
    params["decision"] = decision
    for level in undecided:
        log(f"an overdrive of {level:g} mV was not decided within its cycle, so it is left out of the decision times")

    # noise of one decision
    found = runner.simulate("noise", BENCHES / "model_noise.sp")
    params["noise"] = {"comparator_mv": need(found, "noise_comparator_mv", "noise"),
                       "sampled_mv": need(found, "noise_sampled_mv", "noise"),
                       "decision_mv": need(found, "noise_decision_mv", "noise"),
                       "method": NOISE_METHOD}
    noise_term = majority_spread() * params["noise"]["decision_mv"] / (1000 * LSB_SMALL)

    # tracking of the sampling path
    found = runner.simulate("track", BENCHES / "model_track.sp", {"samples": TRACK["samples"]})
    held, times = read_track(found, TRACK["samples"], TRACK["period"], TRACK["first_sample"])
    residual, _, cubic = track_fit(held, times, TRACK["frequency"])
    params["track"] = {"error_lsb": float(np.max(np.abs(residual)) / LSB_SMALL), "residual_poly_v": cubic}

    # extracted comparators 14 and 15 in the converter
    steps = {k: step_at(k, step) for k in (14, 15)}
    params["slice"], terms = characterise_slice(runner, params, steps)
    params["method"] = METHOD

    # write and report
    path = directory / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    minutes = (time.monotonic() - start) / 60
    report = {"offset_sigma_mv": params["offset_sigma_mv"], "noise_term_lsb": noise_term,
              "noise_decision_mv": params["noise"]["decision_mv"], "noise_comparator_mv": params["noise"]["comparator_mv"],
              "noise_sampled_mv": params["noise"]["sampled_mv"],
              "decision_time_7mv_ns": decision_time_at(decision, 7.8125), "track_error_lsb": params["track"]["error_lsb"]}
    for k in ("1", "8", "15"):
        report[f"cm_shift{k}"] = shift[k]
        report[f"code_step{k}_lsb"] = step[k]
    for k in ("1", "15"):
        for name, value in params["calterm"][k].items():
            report[f"calterm{k}_{name}"] = value
        report[f"calterm{k}_term_mv"] = calterm.measured_term_mv(int(k), params)
    for k in (14, 15):
        report[f"calibration_term{k}_mv"] = terms[k]
    for name, seconds in runner.times.items():
        report[f"time_{name}_s"] = seconds
    report["characterise_minutes"] = minutes
    for name, value in report.items():
        print(f"{name} = {value:.6g}", flush=True)
    log(f"wrote {path}")
    return params


def offsets_only(directory):
    """Offset spread of the comparator instances alone, for the model_offset bench."""
    directory = Path(directory)
    settings = settings_from(os.environ)
    runner = Runner(directory / "characterise", settings)
    log(f"offsets at corner {settings['corner']}, seed {settings['seed']}")
    found = runner.simulate("taps", BENCHES / "model_converter.sp", {"searching": 0}, operating_point=True)
    taps_small, _ = read_taps(found)
    found = runner.simulate("instances", BENCHES / "model_instances.sp", instance_references(taps_small))
    offsets, line, _, _, decision, _ = read_instances(found)
    report = {"offset_sigma_mv": float(np.std(offsets, ddof=2)), "offset_line_gain_pct": 100 * line[0],
              "decision_time_7mv_ns": decision_time_at(decision, 7.8125)}
    for name, value in report.items():
        print(f"{name} = {value:.6g}", flush=True)
    return report


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        # the model_offset bench runs the instance deck alone
        if arguments[:1] == ["offsets"]:
            offsets_only(Path(os.environ.get("SIGNOFF_DIR", ".")))
            return 0
        run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (CharacteriseError, calterm.CalibrationTermError) as error:
        print(f"characterise: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
