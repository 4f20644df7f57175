"""Calibration term and first-flip rule"""

CODES = range(-5, 6)
MEASURED = (1, 15)


class CalibrationTermError(ValueError):
    """Figures that cannot give a calibration term or a first flip."""


def _figure(table, key, name):
    try:
        value = float(table[key])
    except KeyError:
        raise CalibrationTermError(f"{name}: no {key}") from None
    except (TypeError, ValueError):
        raise CalibrationTermError(f"{name}: {key} is not a number: {table[key]!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CalibrationTermError(f"{name}: {key} is not finite")
    return value


def _between(k, points):
    """Piecewise-linear value at comparator k through (comparator, value) points."""
    points = sorted(points)
    if not 1 <= k <= 15:
        raise CalibrationTermError(f"comparator {k} is outside 1 to 15")
    for (k0, v0), (k1, v1) in zip(points, points[1:]):
        if k0 <= k <= k1:
            return v0 + (v1 - v0) * (k - k0) / (k1 - k0)
    raise CalibrationTermError(f"comparator {k} lies outside the measured points {points}")


def measured_term_mv(k, params):
    """Calibration term at comparator 1 or 15 from the calterm figures, in mV.

    The calterm deck finds, from decisions at code 0, the conversion threshold through the 50 ohm
    path (conv_mv) and the trip point that the first-flip search sees through the replica path
    (cal_mv), both less the comparator's taps. The term is the first less the second.
    """
    table = params.get("calterm")
    if not isinstance(table, dict):
        raise CalibrationTermError("calterm is missing")
    entry = table.get(str(k))
    if not isinstance(entry, dict):
        raise CalibrationTermError(f"calterm: no figures for comparator {k}")
    return _figure(entry, "conv_mv", f"calterm {k}") - _figure(entry, "cal_mv", f"calterm {k}")


def calibration_term_mv(k, params):
    """Conversion threshold after a first flip, less its tap and the quantisation u, in mV.

    The search sees comparator k's trip point at its conversion threshold less the term, so a
    first flip at code c leaves the conversion threshold at tap + u + term, with u from 0 to one
    trim step. The term is measured at comparators 1 and 15 and is linear in k between them.
    """
    return _between(k, [(key, measured_term_mv(key, params)) for key in MEASURED])


def calibration_threshold_mv(conversion_mv, term_mv):
    """Trip point that the search sees, from the conversion threshold at the same code."""
    return conversion_mv - term_mv


def first_flip_code(thresholds_mv, target_mv, term_mv):
    """Code that the first-flip search keeps, and whether it is an end code.

    thresholds_mv maps codes to conversion thresholds. The search holds the input at target_mv
    and steps from -5 upwards; a code flips when the trip point that the search sees lies above
    the input, so the comparator decides 0. Thresholds rise with the code, so the first flip is
    found from a code that flips and the code below it that does not. A comparator that flips at
    -5 keeps -5 and one that never flips keeps +5, both as end codes.
    """
    known = {}
    for code, value in thresholds_mv.items():
        try:
            code = int(code)
            value = float(value)
        except (TypeError, ValueError):
            raise CalibrationTermError(f"threshold {code!r}: {value!r} is not a code and a number") from None
        if code not in CODES:
            raise CalibrationTermError(f"code {code} is outside -5 to +5")
        known[code] = value
    if not known:
        raise CalibrationTermError("no thresholds given")

    flips = {code: calibration_threshold_mv(value, term_mv) > target_mv for code, value in known.items()}
    for code in CODES:
        if code not in flips:
            continue
        if flips[code]:
            if code == -5:
                return code, True
            if code - 1 in flips and not flips[code - 1]:
                return code, False
            raise CalibrationTermError(f"code {code} flips but code {code - 1} was not measured")
        if code == 5:
            return code, True
    missing = [code for code in CODES if code not in flips]
    raise CalibrationTermError(f"no flip among the codes measured; codes {missing} were not measured")
