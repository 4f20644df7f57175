"""Calibration term and first-flip rule"""

CODES = range(-5, 6)
MEASURED = (1, 15)


class CalibrationTermError(ValueError):
    """Figures that cannot give a calibration term or a first flip."""


def _figure(table, key, name):
    try:
        value = float(table[key])
    except KeyError:
        raise CalibrationTermError(f"{name}: no figure for comparator {key}") from None
    except (TypeError, ValueError):
        raise CalibrationTermError(f"{name}: comparator {key} is not a number: {table[key]!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CalibrationTermError(f"{name}: comparator {key} is not finite")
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


def common_mode_shift(k, params):
    """Trip-point shift per mV of input common mode, s_k, through comparators 1, 8 and 15."""
    table = params.get("cm_shift_mv_per_mv")
    if not isinstance(table, dict):
        raise CalibrationTermError("cm_shift_mv_per_mv is missing")
    points = [(key, _figure(table, str(key), "cm_shift_mv_per_mv")) for key in (1, 8, 15)]
    return _between(k, points)


def path_terms(k, params):
    """(e_cal - e_conv, dcm) at comparator k in mV, linear in k between comparators 1 and 15."""
    table = params.get("calpath")
    if not isinstance(table, dict):
        raise CalibrationTermError("calpath is missing")
    differential, common = [], []
    for key in MEASURED:
        entry = table.get(str(key))
        if not isinstance(entry, dict):
            raise CalibrationTermError(f"calpath: no figures for comparator {key}")
        e_cal = _figure(entry, "e_cal_mv", f"calpath {key}")
        e_conv = _figure(entry, "e_conv_mv", f"calpath {key}")
        differential.append((key, e_cal - e_conv))
        common.append((key, _figure(entry, "cm_mv", f"calpath {key}")))
    return _between(k, differential), _between(k, common)


def calibration_term_mv(k, params):
    """Conversion threshold after a first flip, less its tap and the quantisation u, in mV.

    The search sees comparator k's trip point moved by -(e_cal - e_conv) through the replica
    path and by +s_k * dcm through the common-mode difference, so a first flip at code c leaves
    the conversion threshold at tap + u + (e_cal - e_conv) - s_k * dcm, with u from 0 to one
    trim step. s_k is measured at comparators 1, 8 and 15 and is piecewise linear between them;
    e_cal - e_conv and dcm are measured at comparators 1 and 15 and are linear in k between them.
    """
    differential, common = path_terms(k, params)
    return differential - common_mode_shift(k, params) * common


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
