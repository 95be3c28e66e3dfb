"""Figures of the Colrail testbenches, taken from the vectors each deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from colrail import measure
from colrail.measure import MeasureError

NOMINAL = 1.30
BAND = 0.01 * NOMINAL

# file-name suffixes of the loads that the loop decks step through
LOADS_FULL = ["0", "0.1m", "0.3m", "1m", "3m", "10m"]
LOADS_LP = ["0", "0.05m", "0.1m", "0.3m", "1m"]


# helpers

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def table(name, columns):
    return measure.read_table(run_folder() / name, columns)


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a number that can be judged")
    print(f"{name} = {value:.6g}")


def mean(t, v, t_from, t_to):
    """Time-weighted mean of v over [t_from, t_to], which must lie inside the record."""
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window [{t_from:g}, {t_to:g}] lies outside the record [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    return float(np.trapezoid(np.interp(times, t, v), times) / (t_to - t_from))


def crossing(t, v, level):
    """First time v reaches level from below, interpolated."""
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            return float(t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]))
    raise MeasureError(f"the signal never rises through {level:g}")


# body-bias generator levels, and the windows that exclude its zero-current state
BIAS_COLUMNS = ["v(vin)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.xbbgen.rtop)", "v(xdut.xbbgen.rbot)"]
BIAS_WINDOWS = {"core": (0.3, math.inf), "VBN": (0.2, 0.7), "VIN - VBP": (0.2, 0.7)}


def bias_levels(data):
    return {
        "core": data["v(xdut.xbbgen.rtop)"] - data["v(xdut.xbbgen.rbot)"],
        "VBN": data["v(xdut.vbn)"],
        "VIN - VBP": data["v(vin)"] - data["v(xdut.vbp)"],
    }


def bias_fault(name, value):
    """Why a level shows the generator off, or None when it lies inside its window."""
    low, high = BIAS_WINDOWS[name]
    if low <= value <= high:
        return None
    span = f"below {low:g} V" if math.isinf(high) else f"outside {low:g} to {high:g} V"
    return f"{name} = {value:.2f} V, {span}"


def check_bias(data, where, points=None):
    """Raises unless the generator runs at every chosen point of a DC sweep or record."""
    levels = bias_levels(data)
    points = range(len(levels["VBN"])) if points is None else points
    faults = [(i, fault) for i in points for name in levels if (fault := bias_fault(name, levels[name][i]))]
    if faults:
        i, fault = faults[0]
        count = len({i for i, _ in faults})
        raise MeasureError(f"body-bias generator is off at {count} point(s), first at {where(i)}: {fault}")


# benches

def function():
    data = table("function.txt", ["time", "v(vout)"])
    t, vout = data["time"], data["v(vout)"]

    # Settled windows end where the next load or range change begins. The 0.5 mA
    # level from 121 us lasts only until LP rises at 125 us, so it gets no window.
    windows = {
        "vout_enable_v": (15e-6, 30e-6),
        "vout_1ma_v": (45e-6, 60e-6),
        "vout_5ma_v": (75e-6, 90e-6),
        "vout_back_1ma_v": (105e-6, 120e-6),
        "vout_lp_v": (150e-6, 170e-6),
        "vout_full_v": (185e-6, 200e-6),
    }
    for name, (t_from, t_to) in windows.items():
        report(name, mean(t, vout, t_from, t_to))
    report("vout_err_pct", measure.settled_error_pct(t, vout, list(windows.values()), NOMINAL))


# staircase of the accuracy decks: VIN steps once per pass through the loads
STAIRCASE_START = 20e-6
SUPPLIES = [1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95]
# loads (mA), and the lengths of the first level of each pass and of the others
# The first level follows a VIN step and the release of the heaviest load, and takes 40 us to come
# within 10 uV. Later full-range levels are within 5 uV after 30 us, but the low-power range still
# moves by 60 to 90 uV between 40 and 50 us, so its levels stay at 50 us.
STAIRCASES = {
    "full": ([0.1, 0.2, 0.5, 1, 2, 5, 10], 50e-6, 30e-6),
    "lp": ([0.05, 0.1, 0.2, 0.5, 1], 50e-6, 50e-6),
}


def staircase_ends(span):
    """(VIN, load, end) of every level of an accuracy staircase, in time order."""
    loads, first, later = STAIRCASES[span]
    length = first + (len(loads) - 1) * later
    return [(supply, load, STAIRCASE_START + step * length + first + level * later)
            for step, supply in enumerate(SUPPLIES) for level, load in enumerate(loads)]


def accuracy(span, settled=10e-6):
    """Worst VOUT error over the settled end of every load level at every VIN step."""
    data = table("accuracy.txt", ["time", "v(vout)"] + BIAS_COLUMNS)
    t, vout, vin = data["time"], data["v(vout)"], data["v(vin)"]
    heaviest = STAIRCASES[span][0][-1]

    # the last level of a pass ends 1 us early, where the sink falls back
    windows, labels = [], []
    for supply, load, t_to in staircase_ends(span):
        if load == heaviest:
            t_to -= 1e-6
        windows.append((t_to - settled, t_to))
        labels.append(f"{supply:.2f} V and {load:g} mA")

        level_vin = mean(t, vin, t_to - settled, t_to)
        if abs(level_vin - supply) > 1e-3:
            raise MeasureError(f"VIN is {level_vin:.3f} V where the staircase expects {supply:.2f} V")

    inside = np.zeros(len(t), dtype=bool)
    for t_from, t_to in windows:
        inside |= (t >= t_from) & (t <= t_to)
    check_bias(data, lambda i: f"{1e6 * t[i]:.4g} us", np.flatnonzero(inside))

    errors = [measure.settled_error_pct(t, vout, [window], NOMINAL) for window in windows]
    worst = int(np.argmax(errors))
    report("err_pct", errors[worst])
    report("vout_min_v", float(vout[inside].min()))
    report("vout_max_v", float(vout[inside].max()))
    print(f"worst error at {labels[worst]}")


def accuracy_full():
    accuracy("full")


def accuracy_lp():
    accuracy("lp")


def dropout():
    data = table("dropout.txt", ["time", "v(vout)", "v(xdut.gate)", "v(xdut.enok)"] + BIAS_COLUMNS)

    # the ramp down starts at 40 us
    ramp = data["time"] > 40e-6
    vin, vout, gate = data["v(vin)"][ramp], data["v(vout)"][ramp], data["v(xdut.gate)"][ramp]
    enok = data["v(xdut.enok)"][ramp]

    dropout_mv, vin_dropout = measure.dropout_mv(vin, vout, vin_ref=1.8)
    above = np.flatnonzero(ramp)[vin >= vin_dropout]
    check_bias(data, lambda i: f"VIN = {data['v(vin)'][i]:.3f} V", above)

    # A tripped lockout pulls the gate to VIN, so the knee would be the lockout's and not the pass device's.
    released = lockout_released(vin, enok)[vin >= vin_dropout]
    if not released.all():
        first = vin[vin >= vin_dropout][~released].max()
        raise MeasureError(f"the lockout trips at VIN = {first:.3f} V, above the dropout point at {vin_dropout:.3f} V")

    order = np.argsort(vin)
    report("dropout_mv", dropout_mv)
    report("vin_dropout_v", vin_dropout)
    report("gate_v", float(np.interp(vin_dropout, vin[order], gate[order])))
    report("enok_at_dropout_v", float(np.interp(vin_dropout, vin[order], enok[order])))


def step(rise, fall, end):
    data = table("step.txt", ["time", "v(vout)"] + BIAS_COLUMNS)
    t, vout = data["time"], data["v(vout)"]
    check_bias(data, lambda i: f"{1e6 * t[i]:.3g} us", [0, len(t) - 1])

    # settled levels over the last 2 us before each edge and before the end
    before_rise = mean(t, vout, rise - 2e-6, rise)
    before_fall = mean(t, vout, fall - 2e-6, fall)
    final = mean(t, vout, end - 2e-6, end)

    droop, _ = measure.droop_peak(t, vout, rise, fall, before_rise)
    _, peak = measure.droop_peak(t, vout, fall, end, before_fall)

    # the rising edge is settled against the level just before the falling one
    first = t <= fall
    settle_rise = measure.settling_time(t[first], vout[first], rise, before_fall, BAND)
    settle_fall = measure.settling_time(t, vout, fall, final, BAND)

    report("droop_mv", 1e3 * droop)
    report("peak_mv", 1e3 * peak)
    report("settle_rise_us", 1e6 * settle_rise)
    report("settle_fall_us", 1e6 * settle_fall)
    report("settle_us", 1e6 * max(settle_rise, settle_fall))


def step_full():
    step(20e-6, 45e-6, 70e-6)


def step_lp():
    step(20e-6, 70e-6, 120e-6)


# range-change deck: LP edges 50 us apart, at 0.1 mA and again at 1 mA
RANGE_EDGES = {"100ua": (10e-6, 60e-6), "1000ua": (140e-6, 190e-6)}
RANGE_WINDOW = 50e-6
RANGE_BAND = 2e-3


def range_edge(t, vout, edge):
    """Largest deviation from the level before the edge, and settling to the level 50 us after it."""
    before = mean(t, vout, edge - 2e-6, edge)
    after = mean(t, vout, edge + RANGE_WINDOW - 2e-6, edge + RANGE_WINDOW)
    low, high = measure.droop_peak(t, vout, edge, edge + RANGE_WINDOW, before)
    window = t <= edge + RANGE_WINDOW
    settle = measure.settling_time(t[window], vout[window], edge, after, RANGE_BAND)
    return max(low, high), settle


def range_change():
    data = table("range.txt", ["time", "v(vout)"] + BIAS_COLUMNS)
    t, vout = data["time"], data["v(vout)"]
    check_bias(data, lambda i: f"{1e6 * t[i]:.3g} us", [0, len(t) - 1])

    worst = {}
    for label, edges in RANGE_EDGES.items():
        for direction, edge in zip(("to_lp", "to_full"), edges):
            excursion, settle = range_edge(t, vout, edge)
            report(f"{direction}_excursion_{label}_mv", 1e3 * excursion)
            report(f"{direction}_settle_{label}_us", 1e6 * settle)
            worst[f"{direction}_excursion_mv"] = max(worst.get(f"{direction}_excursion_mv", 0.0), 1e3 * excursion)
            worst[f"{direction}_settle_us"] = max(worst.get(f"{direction}_settle_us", 0.0), 1e6 * settle)

    for name, value in worst.items():
        report(name, value)


# supply-step deck: VIN 1.6 -> 1.95 V at 20 us and back at 70 us, 1 us edges, 50 us apart
SUPPLY_EDGES = (20e-6, 70e-6)
SUPPLY_WINDOW = 50e-6
SUPPLY_RECORDS = {"full": ["10000ua", "100ua"], "lp": ["1000ua", "50ua"]}


def supply_edge(t, vout, edge):
    """Largest move from the level before the edge, and settling within 1 % of the level before the next."""
    before = mean(t, vout, edge - 2e-6, edge)
    after = mean(t, vout, edge + SUPPLY_WINDOW - 2e-6, edge + SUPPLY_WINDOW)
    low, high = measure.droop_peak(t, vout, edge, edge + SUPPLY_WINDOW, before)
    window = t <= edge + SUPPLY_WINDOW
    settle = measure.settling_time(t[window], vout[window], edge, after, BAND)
    return max(low, high), settle


# ripple runs: 100 mV at 100 kHz from 10 us on a steady VIN, low-power range at 1 mA
RIPPLE_RECORDS = ["1600mv", "1950mv"]
RIPPLE_START = 10e-6


def full_range_time(t, full_on, vin, t_from):
    """Time from t_from to the end of the record that full_on spends above half of VIN."""
    return measure.time_above(t, full_on - 0.5 * vin, 0.0, t_from, t[-1])


def supply_step():
    for span, loads in SUPPLY_RECORDS.items():
        worst_move, worst_settle = -math.inf, -math.inf
        for load in loads:
            data = table(f"{span}_{load}.txt", ["time", "v(vout)"] + BIAS_COLUMNS)
            t, vout = data["time"], data["v(vout)"]
            check_bias(data, lambda i: f"{span} {load} at {1e6 * t[i]:.3g} us", [0, len(t) - 1])
            for direction, edge in zip(("rise", "fall"), SUPPLY_EDGES):
                move, settle = supply_edge(t, vout, edge)
                report(f"{span}_{load}_{direction}_move_mv", 1e3 * move)
                report(f"{span}_{load}_{direction}_settle_us", 1e6 * settle)
                worst_move = max(worst_move, move)
                worst_settle = max(worst_settle, settle)
        report(f"{span}_move_mv", 1e3 * worst_move)
        report(f"{span}_settle_us", 1e6 * worst_settle)

    worst = -math.inf
    for level in RIPPLE_RECORDS:
        data = table(f"ripple_{level}.txt", ["time", "v(vout)", "v(xdut.full_on)"] + BIAS_COLUMNS)
        t = data["time"]
        check_bias(data, lambda i: f"ripple at {level} at {1e6 * t[i]:.3g} us", [0, len(t) - 1])
        on = full_range_time(t, data["v(xdut.full_on)"], data["v(vin)"], RIPPLE_START)
        report(f"ripple_{level}_full_on_us", 1e6 * on)
        worst = max(worst, on)
    report("ripple_full_on_us", 1e6 * worst)


# short deck: VOUT shorted through 1 ohm from 20 to 30 us; VIN's current is judged from 2 us in
SHORT_START, SHORT_END = 20e-6, 30e-6
SHORT_SETTLED = 2e-6
SHORT_VOUT_MAX = 0.3


def short():
    worst = {"short_ma": -math.inf, "release_overshoot_pct": -math.inf, "release_settle_us": -math.inf}
    for span in ("full", "lp"):
        data = table(f"short_{span}.txt", ["time", "v(vout)", "i(vin)"] + BIAS_COLUMNS)
        t, vout, supply = data["time"], data["v(vout)"], -data["i(vin)"]
        check_bias(data, lambda i: f"{span} at {1e6 * t[i]:.3g} us", [0, len(t) - 1])

        # the short must have held VOUT down, and the regulator must come back from it
        shorted = (t >= SHORT_START + SHORT_SETTLED) & (t <= SHORT_END)
        # 1 ohm holds VOUT near VSS however much the pass device delivers, up to 0.3 V at 300 mA,
        # so a missing limit still gives a figure here
        if not shorted.any() or vout[shorted].max() > SHORT_VOUT_MAX:
            raise MeasureError(f"{span}: VOUT is not held under {SHORT_VOUT_MAX:g} V during the short")
        final = mean(t, vout, t[-1] - 2e-6, t[-1])
        if abs(final - NOMINAL) > 0.05 * NOMINAL:
            raise MeasureError(f"{span}: VOUT ends at {final:.3f} V, so the regulator did not recover")

        figures = {
            "short_ma": 1e3 * float(supply[shorted].max()),
            "release_overshoot_pct": measure.overshoot_pct(t, vout, SHORT_END, final),
            "release_settle_us": 1e6 * measure.settling_time(t, vout, SHORT_END, final, BAND),
        }
        for name, value in figures.items():
            report(f"{span}_{name}", value)
            worst[name] = max(worst[name], value)

    for name, value in worst.items():
        report(name, value)


# limit deck: 10 mA until 20 us, then 0.1 mA/us up to 45 mA at 370 us
LIMIT_RAMP = (20e-6, 370e-6, 10e-3, 45e-3)
LIMIT_FALL = 0.05


def limit():
    data = table("limit.txt", ["time", "v(vout)", "i(vin)"] + BIAS_COLUMNS)
    t, vout, supply = data["time"], data["v(vout)"], -data["i(vin)"]
    start, end, low, high = LIMIT_RAMP
    check_bias(data, lambda i: f"{1e6 * t[i]:.3g} us", [0, int(np.searchsorted(t, start))])

    before = mean(t, vout, start - 2e-6, start)
    if abs(before - NOMINAL) > 0.05 * NOMINAL:
        raise MeasureError(f"VOUT is {before:.3f} V at 10 mA, so the regulator is not running")

    # first time VOUT falls through 5 % under 1.30 V, read as the load at that moment
    ramp = t >= start
    try:
        fall_time = crossing(t[ramp], -vout[ramp], -(1 - LIMIT_FALL) * NOMINAL)
    except MeasureError:
        raise MeasureError(f"VOUT never falls {100 * LIMIT_FALL:g} % under {NOMINAL} V up to {1e3 * high:g} mA") from None
    load = low + (high - low) * (fall_time - start) / (end - start)
    report("limit_ma", 1e3 * load)
    report("limit_supply_ma", 1e3 * float(np.interp(fall_time, t, supply)))


# lockout deck: VIN from 0.6 to 1.75 V and back, EN tied to VIN
def lockout_released(vin, enok):
    """True where the lockout passes EN on, read as enok above half of VIN."""
    return np.asarray(enok) > 0.5 * np.asarray(vin)


def uvlo():
    data = table("uvlo.txt", ["time", "v(vin)", "v(xdut.enok)"])
    t, vin, enok = data["time"], data["v(vin)"], data["v(xdut.enok)"]
    released = lockout_released(vin, enok)
    top = int(np.argmax(vin))
    if released[0]:
        raise MeasureError(f"the lockout is already released at {vin[0]:.3f} V")
    if not released[top]:
        raise MeasureError(f"the lockout never releases up to {vin[top]:.3f} V")
    if released[-1]:
        raise MeasureError(f"the lockout never trips down to {vin[-1]:.3f} V")

    # VIN at the first change of state on each side of the top
    rise = vin[np.flatnonzero(released[:top + 1])[0]]
    fall = vin[top + np.flatnonzero(~released[top:])[0]]
    report("rise_v", float(rise))
    report("fall_v", float(fall))
    report("hysteresis_mv", 1e3 * float(rise - fall))


def load_label(load):
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6}
    amps = float(load.rstrip("mu")) * scale[load.lstrip("0123456789.")]
    return f"{round(amps * 1e6)}ua"


def loop_gain(load, probe):
    """Loop gain at one load from the voltage and the current injection runs of one probe."""
    node, source = {"gate": ("v(xdut.gate_ota)", "i(v.xdut.vprobe)"),
                    "fb": ("v(xdut.fb_div)", "i(v.xdut.vfbprobe)"),
                    "lim": ("v(xdut.gate_lim)", "i(v.xdut.vlimprobe)")}[probe]
    voltage = table(f"loop_{load}_{probe}_v.txt", ["frequency", node, source])
    current = table(f"loop_{load}_{probe}_i.txt", ["frequency", node, source])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"the two injection runs at load {load} differ in frequency")

    freq = voltage["frequency"].real
    return freq, measure.tian_loop_gain(voltage[node], voltage[source], current[node], current[source])


def check_operating_point(name, where):
    data = table(name, ["v(vout)"] + BIAS_COLUMNS)
    check_bias(data, lambda i: where)
    vout = float(data["v(vout)"][0])
    if abs(vout - NOMINAL) > 0.05 * NOMINAL:
        raise MeasureError(f"VOUT is {vout:.3f} V at the operating point ({where}), so the regulator is not running")


# an operating point that is an equilibrium leaves only leakage in the wire to the pass gate
GATE_CURRENT_LIMIT = 10e-9
# and holds FB on VREF to within the OTA's systematic offset
FB_ERROR_LIMIT = 5e-3


def loop(loads):
    # the feedforward's net DC current into the gate, the largest of either sign over the loads
    worst_feedforward = 0.0
    for load in loads:
        label = load_label(load)
        check_operating_point(f"loop_{load}_op.txt", f"load {label}")
        point = table(f"loop_{load}_op.txt", ["i(v.xdut.vprobe)", "v(vref)", "v(xdut.fb_div)", "i(v.xdut.vffprobe)",
                                              "v(xdut.gate_ota)"])
        feedforward = float(point["i(v.xdut.vffprobe)"][0])
        report(f"ff_gate_{label}_na", 1e9 * feedforward)
        report(f"gate_{label}_v", float(point["v(xdut.gate_ota)"][0]))
        worst_feedforward = max(worst_feedforward, feedforward, key=abs)
        gate_current = float(point["i(v.xdut.vprobe)"][0])
        if abs(gate_current) > GATE_CURRENT_LIMIT:
            raise MeasureError(f"the OTA drives {1e9 * gate_current:.3g} nA into the pass gate at the operating "
                               f"point (load {label}), so the circuit is not at rest there")
        error = float(point["v(xdut.fb_div)"][0] - point["v(vref)"][0])
        report(f"fb_err_{label}_mv", 1e3 * error)
        if abs(error) > FB_ERROR_LIMIT:
            raise MeasureError(f"FB sits {1e3 * error:.2f} mV from VREF at the operating point (load {label}), "
                               f"so the loop is not in regulation there")

        # zero load lies outside the range's span, so its margins get names of their own
        freq, gain = loop_gain(load, "gate")
        margin, unity = measure.phase_margin(freq, gain)
        report("pm_noload_deg" if label == "0ua" else "pm_deg", margin)
        report(f"ugf_{label}_mhz", 1e-6 * unity)
        gain_margin = measure.gain_margin_db(freq, gain)
        if math.isinf(gain_margin):
            print(f"no gain margin at {label}: the loop phase stays above -180 deg up to {freq[-1]:g} Hz")
        else:
            report("gm_noload_db" if label == "0ua" else "gm_db", gain_margin)
            print(f"load {label}: phase margin {margin:.1f} deg, gain margin {gain_margin:.1f} dB")

        # the FB probe leaves the booster loop closed, so it is printed for comparison only
        freq, gain = loop_gain(load, "fb")
        try:
            report(f"pm_fb_{label}_deg", measure.phase_margin(freq, gain)[0])
        except MeasureError as error:
            print(f"phase margin at FB, {label}: {error}")

    report("ff_gate_na", 1e9 * worst_feedforward)


# limit loop deck: VOUT held through 1 ohm at each of these voltages, the short and the 5 % point
HOLDS_LIMIT = ["0", "1.215"]
HOLD_NAMES = {"0": "short", "1.215": "knee"}
HOLD_WINDOWS = {"0": (-0.01, 0.1), "1.215": (1.2, 1.27)}
# Below the limit its mirror leaks only nA into the gate. At the 5 % point on the slow cold
# corner the gate sits near VSS, where the OTA's output mirror leaves saturation, so the limit
# sources only a few uA there.
LIMIT_ACTIVE = 0.5e-6


def loop_limit(holds):
    worst_margin, worst_gain_margin = math.inf, math.inf
    for hold in holds:
        name = HOLD_NAMES[hold]
        point = table(f"loop_{hold}_op.txt", ["v(vout)", "i(v.xdut.vlimprobe)", "i(vin)", "v(xdut.isense)"] + BIAS_COLUMNS)
        check_bias(point, lambda i: name)
        vout = float(point["v(vout)"][0])
        low, high = HOLD_WINDOWS[hold]
        if not low <= vout <= high:
            raise MeasureError(f"VOUT is {vout:.3f} V at the {name} point, outside {low:g} to {high:g} V")

        # the probe's series source carries the limit's current from the mirror into the gate
        sourced = float(point["i(v.xdut.vlimprobe)"][0])
        if sourced < LIMIT_ACTIVE:
            raise MeasureError(f"the limit sources {1e6 * sourced:.3g} uA into the gate at the {name} point, "
                               f"so it is not in control there")
        report(f"{name}_vout_v", vout)
        report(f"{name}_supply_ma", -1e3 * float(point["i(vin)"][0]))
        report(f"{name}_limit_ua", 1e6 * sourced)

        freq, gain = loop_gain(hold, "lim")
        margin, unity = measure.phase_margin(freq, gain)
        gain_margin = measure.gain_margin_db(freq, gain)
        report(f"{name}_pm_deg", margin)
        report(f"{name}_ugf_mhz", 1e-6 * unity)
        if math.isinf(gain_margin):
            print(f"no gain margin at the {name} point: the phase stays above -180 deg up to {freq[-1]:g} Hz")
        else:
            report(f"{name}_gm_db", gain_margin)
        worst_margin = min(worst_margin, margin)
        worst_gain_margin = min(worst_gain_margin, gain_margin)

    report("pm_deg", worst_margin)
    if math.isfinite(worst_gain_margin):
        report("gm_db", worst_gain_margin)


def loop_full():
    loop(LOADS_FULL)


def loop_lp():
    loop(LOADS_LP)


# where the low-power range's start-ups take their final value, counted from EN
SETTLED_AFTER = (145e-6, 155e-6)


def settled_level(t, vout, enable):
    """VOUT's mean 145 to 155 us after EN, once it has moved under a tenth of the band in the 10 us before."""
    t_from, t_to = (enable + after for after in SETTLED_AFTER)
    level = mean(t, vout, t_from, t_to)
    before = mean(t, vout, 2 * t_from - t_to, t_from)
    if abs(level - before) > 0.1 * BAND:
        raise MeasureError(f"VOUT moved {1e3 * (level - before):.2f} mV between the 10 us before "
                           f"{1e6 * t_from:.1f} us and the 10 us after, so it has not settled")
    return level


def startup(reenable=False, settled=False):
    """Start-up figures; with reenable the light record also drops EN for a moment and raises it again.

    Without settled each start settles to the mean of its record's last 5 us. With settled the
    first start settles to settled_level, and a re-enable returns to that same level.
    """
    worst_settle, worst_overshoot = -math.inf, -math.inf
    for load in ("light", "heavy"):
        data = table(f"enable_{load}.txt", ["time", "v(vin)", "v(en)", "v(vout)"])
        t, en, vout = data["time"], data["v(en)"], data["v(vout)"]
        level = 0.5 * data["v(vin)"][-1]
        enable = crossing(t, en, level)
        starts = [(enable, t[-1], load)]
        if reenable and load == "light":
            later = t > enable
            drop = crossing(t[later], -en[later], -level)
            after = t > drop
            starts = [(enable, drop, load), (crossing(t[after], en[after], level), t[-1], "reenable")]
        if settled:
            first = t <= starts[0][1]
            final_level = settled_level(t[first], vout[first], enable)

        for start, end, name in starts:
            # each start is judged up to the end of its own record
            kept = t <= end
            final = final_level if settled else mean(t, vout, end - 5e-6, end)
            settle = measure.settling_time(t[kept], vout[kept], start, final, BAND)
            overshoot = measure.overshoot_pct(t[kept], vout[kept], start, final)
            report(f"{name}_settle_us", 1e6 * settle)
            report(f"{name}_overshoot_pct", overshoot)
            worst_settle = max(worst_settle, settle)
            worst_overshoot = max(worst_overshoot, overshoot)

    report("settle_us", 1e6 * worst_settle)
    report("overshoot_pct", worst_overshoot)

    # supply ramp, settling timed from the end of the ramp
    worst_settle, worst_overshoot = -math.inf, -math.inf
    for load in ("light", "heavy"):
        data = table(f"ramp_{load}.txt", ["time", "v(vin)", "v(vout)"])
        t, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
        ramp_end = crossing(t, vin, 0.999 * vin[-1])
        final = mean(t, vout, t[-1] - 5e-6, t[-1])
        worst_settle = max(worst_settle, measure.settling_time(t, vout, ramp_end, final, BAND))
        worst_overshoot = max(worst_overshoot, measure.overshoot_pct(t, vout, t[0], final))

    report("ramp_settle_us", 1e6 * worst_settle)
    report("ramp_overshoot_pct", worst_overshoot)


def startup_full():
    startup()


def startup_lp():
    startup(reenable=True, settled=True)


def bias_record(name):
    data = table(name, ["time", "v(en)"] + BIAS_COLUMNS)
    return data, bias_levels(data)


def bias_settling(t, levels, t_start):
    """Settling of the generator's three levels to 5% of their final values, after a start-up check."""
    # a generator stuck in its zero-current state would otherwise count as settled at once
    finals = {}
    for name, v in levels.items():
        final = mean(t, v, t[-1] - 5e-6, t[-1])
        fault = bias_fault(name, final)
        if fault:
            raise MeasureError(f"body-bias generator did not start: {fault}")
        finals[name] = final

    settle = max(measure.settling_time(t, v, t_start, finals[name], 0.05 * finals[name])
                 for name, v in levels.items())
    return settle, finals


def bbgen_startup():
    data, levels = bias_record("enable.txt")
    t = data["time"]
    enable = crossing(t, data["v(en)"], 0.5 * data["v(vin)"][-1])
    settle_enable, finals = bias_settling(t, levels, enable)

    # VIN ends at exactly 1.6 V at the slow corners, so the level sits 1 mV below the end there
    data, levels = bias_record("ramp.txt")
    t, vin = data["time"], data["v(vin)"]
    supply_up = crossing(t, vin, min(1.6, vin[-1] - 1e-3))
    settle_ramp, ramp_finals = bias_settling(t, levels, supply_up)

    report("core_v", finals["core"])
    report("vbn_v", finals["VBN"])
    report("vbp_drop_v", finals["VIN - VBP"])
    report("ramp_core_v", ramp_finals["core"])
    report("enable_settle_us", 1e6 * settle_enable)
    report("ramp_settle_us", 1e6 * settle_ramp)
    report("settle_us", 1e6 * max(settle_enable, settle_ramp))


def iq():
    data = table("iq.txt", ["time", "i(vin)", "v(vout)"])
    t, supply, vout = data["time"], -data["i(vin)"], data["v(vout)"]
    t_from, t_to = 60e-6, 100e-6

    # a regulator that never started would show a flattering current
    level = mean(t, vout, t_from, t_to)
    if abs(level - NOMINAL) > 0.05 * NOMINAL:
        raise MeasureError(f"VOUT is {level:.3f} V in the averaging window, so the regulator is not running")

    window = (t >= t_from) & (t <= t_to)
    report("iq_ua", 1e6 * mean(t, supply, t_from, t_to))
    report("iq_ripple_ua", 1e6 * float(supply[window].max() - supply[window].min()))
    report("vout_v", level)


def iq_full():
    iq()


def iq_lp():
    iq()


def rejection_db(name):
    """Supply rejection at 100 kHz from one AC sweep of VOUT against a 1 V supply stimulus."""
    data = table(name, ["frequency", "v(vout)"])
    freq = data["frequency"].real
    gain_db = 20 * np.log10(np.abs(data["v(vout)"]))
    if not freq[0] <= 1e5 <= freq[-1]:
        raise MeasureError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not hold 100 kHz")
    return -float(np.interp(5.0, np.log10(freq), gain_db))


def psrr():
    check_operating_point("psrr_op.txt", "10 mA")
    report("psrr_db", rejection_db("psrr.txt"))
    check_operating_point("psrr_lp_op.txt", "1 mA, low-power range")
    report("psrr_lp_db", rejection_db("psrr_lp.txt"))


def noise():
    # the deck prints the figure itself, from ngspice's own integral
    check_operating_point("noise_op.txt", "10 mA")


BENCHES = {
    "function": function,
    "accuracy_full": accuracy_full,
    "accuracy_lp": accuracy_lp,
    "dropout": dropout,
    "step_full": step_full,
    "step_lp": step_lp,
    "range_change": range_change,
    "supply_step": supply_step,
    "short": short,
    "limit": limit,
    "uvlo": uvlo,
    "loop_full": loop_full,
    "loop_lp": loop_lp,
    "startup_full": startup_full,
    "startup_lp": startup_lp,
    "bbgen_startup": bbgen_startup,
    "iq_full": iq_full,
    "iq_lp": iq_lp,
    "psrr": psrr,
    "noise": noise,
}


def dispatch(module, benches, argv):
    """Runs the post named on the command line; 2 for a bad call, 1 for a failed measurement."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m colrail.{module} BENCH, with BENCH one of {', '.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return dispatch("post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
