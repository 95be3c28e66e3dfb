"""Figures taken from ngspice vectors: settling, droop, dropout and loop stability."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# input checks

def _vector(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _axis(name, values):
    array = _vector(name, values)
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _pair(axis_name, axis, signal_name, signal, dtype=float):
    axis = _axis(axis_name, axis)
    signal = _vector(signal_name, signal, dtype)
    if axis.size != signal.size:
        raise MeasureError(f"{axis_name} has {axis.size} samples but {signal_name} has {signal.size}")
    return axis, signal


def _inside(name, value, axis):
    if not axis[0] <= value <= axis[-1]:
        raise MeasureError(f"{name} = {value:g} lies outside the record [{axis[0]:g}, {axis[-1]:g}]")


def _nonzero(name, value):
    if not math.isfinite(value) or value == 0:
        raise MeasureError(f"{name} must be finite and non-zero, got {value}")


# ngspice wrdata tables

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such table: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if not rows:
        raise MeasureError(f"{path} has a header but no data")

    data = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(data)

    # ngspice repeats a complex vector's name over its real and imaginary columns
    vectors = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            vectors[name] = data[:, index]
            index += 1

    table = {}
    for column in columns:
        if column.lower() not in vectors:
            raise MeasureError(f"{path} has no column {column!r} (has {', '.join(header)})")
        table[column] = _vector(f"{path} column {column}", vectors[column.lower()], vectors[column.lower()].dtype)
    return table


# transient figures

def settling_time(t, v, t_start, final, band):
    t, v = _pair("t", t, "v", v)
    _inside("t_start", t_start, t)
    if not band > 0:
        raise MeasureError(f"band must be positive, got {band}")

    after = t >= t_start
    t, v = t[after], v[after]
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError(f"v is {v[-1]:g}, outside {final:g} +/- {band:g} at the end of the record")
    if not outside.any():
        return 0.0

    # crossing of the band edge between the last outside sample and the next one
    last = np.flatnonzero(outside)[-1]
    edge = final + band if v[last] > final else final - band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_start)


def droop_peak(t, v, t_from, t_to, baseline):
    t, v = _pair("t", t, "v", v)
    window = (t >= t_from) & (t <= t_to)
    if not window.any():
        raise MeasureError(f"no sample in the window [{t_from:g}, {t_to:g}]")
    return float(baseline - v[window].min()), float(v[window].max() - baseline)


def time_above(t, v, level, t_from, t_to):
    """Total time over [t_from, t_to] that v spends above level, crossings interpolated."""
    t, v = _pair("t", t, "v", v)
    _inside("t_from", t_from, t)
    _inside("t_to", t_to, t)
    if not t_from < t_to:
        raise MeasureError(f"t_from = {t_from:g} must come before t_to = {t_to:g}")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    excess = np.interp(times, t, v) - level
    a, b, step = excess[:-1], excess[1:], np.diff(times)

    # a segment that crosses the level counts from its crossing
    both = (a > 0) & (b > 0)
    one = (a > 0) != (b > 0)
    crossing = step[one] * np.maximum(a[one], b[one]) / np.abs(b[one] - a[one])
    return float(step[both].sum() + crossing.sum())


def overshoot_pct(t, v, t_start, final):
    t, v = _pair("t", t, "v", v)
    _inside("t_start", t_start, t)
    _nonzero("final", final)
    return float(100 * (v[t >= t_start].max() - final) / final)


def settled_error_pct(t, v, windows, nominal):
    t, v = _pair("t", t, "v", v)
    _nonzero("nominal", nominal)
    if len(windows) == 0:
        raise MeasureError("no settled windows given")

    worst = 0.0
    for t_from, t_to in windows:
        window = (t >= t_from) & (t <= t_to)
        if not window.any():
            raise MeasureError(f"no sample in the settled window [{t_from:g}, {t_to:g}]")
        worst = max(worst, float(np.max(100 * np.abs(v[window] - nominal) / abs(nominal))))
    return worst


# DC figures

def dropout_mv(vin, vout, vin_ref=1.8, fraction=0.01):
    vin = _vector("vin", vin)
    vout = _vector("vout", vout)
    if vin.size != vout.size:
        raise MeasureError(f"vin has {vin.size} samples but vout has {vout.size}")
    if vin.size > 1 and vin[0] > vin[-1]:
        vin, vout = vin[::-1], vout[::-1]
    vin = _axis("vin (sorted by sweep direction)", vin)
    _inside("vin_ref", vin_ref, vin)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, got {fraction}")

    reference = float(np.interp(vin_ref, vin, vout))
    target = (1 - fraction) * reference

    # search below vin_ref, ending on the reference point itself, which is above target
    below = vin < vin_ref
    vin = np.append(vin[below], vin_ref)
    vout = np.append(vout[below], reference)
    low = np.flatnonzero(vout <= target)
    if low.size == 0:
        raise MeasureError(f"VOUT never falls to {target:.4g} V ({fraction:.1%} below {reference:.4g} V)")

    last = low[-1]
    vin_drop = vin[last] + (target - vout[last]) / (vout[last + 1] - vout[last]) * (vin[last + 1] - vin[last])
    return float(1000 * (vin_drop - target)), float(vin_drop)


# loop stability

def tian_loop_gain(vx1, ip1, vx2, ip2):
    vx1 = _vector("vx1", vx1, complex)
    ip1 = _vector("ip1", ip1, complex)
    vx2 = _vector("vx2", vx2, complex)
    ip2 = _vector("ip2", ip2, complex)
    if not vx1.size == ip1.size == vx2.size == ip2.size:
        raise MeasureError(f"run lengths differ: {vx1.size}, {ip1.size}, {vx2.size}, {ip2.size}")

    # Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability" (2001)
    # Vprobe x y with + on the probe node x, Iinj 0 x into x; T > 0 is negative feedback
    return -1 / (1 - 1 / (2 * (ip1 * vx2 - vx1 * ip2) + vx1 + ip2))


def _loop(freq, loop_gain):
    freq, loop_gain = _pair("freq", freq, "loop_gain", loop_gain, complex)
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, got {freq[0]:g} Hz")
    if np.any(loop_gain == 0):
        raise MeasureError("loop_gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return np.log10(freq), 20 * np.log10(np.abs(loop_gain)), phase


def _at(x, x0, x1, y0, y1):
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0)


def phase_margin(freq, loop_gain):
    log_freq, gain_db, phase = _loop(freq, loop_gain)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase at the lowest frequency is {phase[0]:.1f} deg: positive feedback")

    above = gain_db > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasureError(f"|T| never crosses 1 (from {gain_db[0]:.1f} dB to {gain_db[-1]:.1f} dB)")

    margins = []
    for i in crossings:
        at_unity = _at(0.0, gain_db[i], gain_db[i + 1], log_freq[i], log_freq[i + 1])
        margin = 180 + _at(at_unity, log_freq[i], log_freq[i + 1], phase[i], phase[i + 1])
        margins.append((float(margin), float(10**at_unity)))
    return min(margins)


def gain_margin_db(freq, loop_gain):
    log_freq, gain_db, phase = _loop(freq, loop_gain)
    reached = np.flatnonzero(phase <= -180)
    if reached.size == 0:
        return math.inf

    i = reached[0]
    if i == 0:
        return float(-gain_db[0])
    at_180 = _at(-180.0, phase[i - 1], phase[i], log_freq[i - 1], log_freq[i])
    return float(-_at(at_180, log_freq[i - 1], log_freq[i], gain_db[i - 1], gain_db[i]))
