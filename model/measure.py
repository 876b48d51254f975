"""Measurements on ngspice waveforms and the sums that turn them into model parameters."""

import math
from pathlib import Path

import numpy as np

from sizing.acm import thermal_voltage


class MeasureError(RuntimeError):
    pass


# waveform tables

def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table[header[0].lower()]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for name in names or ():
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def crossing(time, values, level, rising, after=0.0, before=math.inf):
    """First time in (after, before) where values cross level in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be matching arrays of two or more points")
    below = values < level
    if rising:
        hits = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        hits = np.flatnonzero(~below[:-1] & below[1:])
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        when = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after < when < before:
            return float(when)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} between {after:g} and {before:g}")


def value_at(time, values, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} is outside the waveform ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(when, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, both inside the waveform."""
    if stop <= start:
        raise MeasureError("integral needs stop after start")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"integral from {start:g} to {stop:g} leaves the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


# block parameters

def turn_on_lag(time, current, wordline_rise, sense_enable, full_current, baseline):
    """Wordline turn-on lag t0 of the cell current, counted from the wordline's 50% rise.

    The charge the cell has pulled by sense enable equals full_current (t_sae - t0).
    baseline = (start, stop) is a window before the wordline rises, whose mean current
    (leakage) is taken off first.
    """
    if full_current <= 0:
        raise MeasureError("full cell current must be positive")
    if not baseline[1] <= wordline_rise < sense_enable:
        raise MeasureError("need baseline window, then wordline rise, then sense enable")
    leakage = integral(time, current, *baseline) / (baseline[1] - baseline[0])
    charge = integral(time, np.asarray(current) - leakage, baseline[1], sense_enable)
    if charge <= 0:
        raise MeasureError("the cell pulled no charge before sense enable")
    return (sense_enable - wordline_rise) - charge / full_current


def ramp_capacitance(time, voltage, current, start_drop, stop_drop, supply, after=0.0):
    """Capacitance of a line discharged by a known current, from its falling slope.

    The line is timed between supply - start_drop and supply - stop_drop.
    """
    if current <= 0 or not 0 < start_drop < stop_drop:
        raise MeasureError("need a positive current and 0 < start_drop < stop_drop")
    first = crossing(time, voltage, supply - start_drop, rising=False, after=after)
    second = crossing(time, voltage, supply - stop_drop, rising=False, after=first)
    return current * (second - first) / (stop_drop - start_drop)


def slope_capacitance(time, driven, signal, current, start_drop, stop_drop, supply, after=0.0):
    """Capacitance that a known current out of one line shows on another signal.

    The window is set by the driven line falling from supply - start_drop to
    supply - stop_drop, and the result is current over the signal's falling slope there
    (negative when the signal rises).
    """
    if current <= 0 or not 0 < start_drop < stop_drop:
        raise MeasureError("need a positive current and 0 < start_drop < stop_drop")
    first = crossing(time, driven, supply - start_drop, rising=False, after=after)
    second = crossing(time, driven, supply - stop_drop, rising=False, after=first)
    change = value_at(time, signal, first) - value_at(time, signal, second)
    if change == 0:
        raise MeasureError("the signal did not move")
    return current * (second - first) / change


def lag(time, leading, following, level, rising, after=0.0):
    """Time by which one waveform follows another through the same level."""
    first = crossing(time, leading, level, rising, after=after)
    return crossing(time, following, level, rising, after=after) - first


def linear_growth(first, second):
    """Slope and zero crossing of the line through two (time, value) points."""
    (t1, v1), (t2, v2) = first, second
    if t2 == t1:
        raise MeasureError("two points at the same time")
    slope = (v2 - v1) / (t2 - t1)
    if slope == 0:
        raise MeasureError("the value did not grow")
    return slope, t1 - v1 / slope


def worst(values):
    """Largest of a list of figures, refusing an empty list or a missing value."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to take the worst of")
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise MeasureError("a figure is missing or not a number")
    return max(values)


def least(values):
    return -worst(-value for value in values)


def error_pct(model, reference):
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(model):
        raise MeasureError("error against a zero or missing reference")
    return 100.0 * abs(model - reference) / abs(reference)


# offset prediction

def inversion_from_gm_id(gm_id, slope, temp_c):
    """Inverse of the all-region gm/ID relation; 0 above the weak-inversion limit."""
    if gm_id <= 0:
        raise MeasureError("gm/ID must be positive")
    root = 2.0 / (slope * float(thermal_voltage(temp_c)) * gm_id) - 1.0
    return max(root * root - 1.0, 0.0) if root > 1.0 else 0.0


def input_weight(offset_shifted, offset_nominal, step):
    """Input differential that a gate step moves the decision by, per volt of step."""
    if step == 0:
        raise MeasureError("gate step must not be zero")
    return (offset_shifted - offset_nominal) / step


def device_sigma_mv(fit, area_um2, inversion, slope, temp_c, avt_mv_um=None):
    """One device's threshold sigma from a pair-convention fit.

    avt_mv_um replaces the fit's threshold coefficient, for devices the fit does not cover.
    """
    if area_um2 <= 0:
        raise MeasureError("device area must be positive")
    if avt_mv_um is not None:
        fit = type(fit)(**{**fit.__dict__, "avt_mv_um": avt_mv_um})
    return fit.sigma_mv(area_um2, inversion, slope, temp_c) / math.sqrt(2.0)


def input_sigma_mv(weights, sigmas):
    """Input-referred sigma, sqrt of the sum of (w_i sigma_i)^2 over the devices."""
    if set(weights) != set(sigmas) or not weights:
        raise MeasureError("weights and sigmas must name the same devices")
    return math.sqrt(sum((weights[name] * sigmas[name]) ** 2 for name in weights))


def bisect_step(low, high, reads_one):
    """Next bracket of a decision threshold: the split reads 1 above it."""
    middle = 0.5 * (low + high)
    return (low, middle) if reads_one else (middle, high)
