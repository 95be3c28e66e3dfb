"""Figures of the block benches of the drawn core: body-bias generator loop and OTA tail boost."""

import math
import sys
from pathlib import Path

import numpy as np

from colrail import measure, post
from colrail.measure import MeasureError
from colrail.post import bias_fault, report, run_folder


# body-bias generator loop

GATE_LEAKAGE = 1e-9


def bbgen_levels(data):
    return {
        "core": float(data["v(xdut.rtop)"][0] - data["v(xdut.rbot)"][0]),
        "VBN": float(data["v(vbn)"][0]),
        "VIN - VBP": float(data["v(vin)"][0] - data["v(vbp)"][0]),
    }


def loop_figures(freq, gain):
    """Phase margin, unity-gain frequency and gain margin; the last is inf where the phase never reaches -180 deg."""
    margin, unity = measure.phase_margin(freq, gain)
    return margin, unity, measure.gain_margin_db(freq, gain)


def bbgen_loop(folder):
    folder = Path(folder)
    data = measure.read_table(folder / "bbgen_op.txt", ["v(vin)", "v(vbn)", "v(vbp)", "v(xdut.rtop)",
                                                        "v(xdut.rbot)", "i(vin)", "i(v.xdut.vloop)"])
    levels = bbgen_levels(data)
    faults = [fault for name, value in levels.items() if (fault := bias_fault(name, value))]
    if faults:
        raise MeasureError(f"the operating point is not the running state: {'; '.join(faults)}")
    supply = -float(data["i(vin)"][0])
    if not supply > 0:
        raise MeasureError(f"the supply current is {supply:g} A at the operating point")

    # the probe sits in a gate wire, so it carries no DC current
    probe = float(data["i(v.xdut.vloop)"][0])
    if abs(probe) > GATE_LEAKAGE:
        raise MeasureError(f"the loop probe carries {probe:g} A at the operating point, so it is not in a gate wire")

    columns = ["frequency", "v(xdut.collector)", "i(v.xdut.vloop)"]
    voltage = measure.read_table(folder / "bbgen_loop_v.txt", columns)
    current = measure.read_table(folder / "bbgen_loop_i.txt", columns)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError("the two injection runs differ in frequency")
    freq = voltage["frequency"].real
    gain = measure.tian_loop_gain(voltage["v(xdut.collector)"], voltage["i(v.xdut.vloop)"],
                                  current["v(xdut.collector)"], current["i(v.xdut.vloop)"])

    report("core_v", levels["core"])
    report("vbn_v", levels["VBN"])
    report("vbp_drop_v", levels["VIN - VBP"])
    report("supply_ua", 1e6 * supply)

    margin, unity, gain_margin = loop_figures(freq, gain)
    report("dc_gain_db", 20 * math.log10(abs(gain[0])))
    report("pm_deg", margin)
    report("ugf_khz", 1e-3 * unity)
    if math.isinf(gain_margin):
        print(f"no gain margin: the loop phase stays above -180 deg up to {freq[-1]:g} Hz")
    else:
        report("gm_db", gain_margin)


# OTA tail boost

# a boost side counts as turned on once its diode node rises this far above its level at balance
TURN_ON_V = 0.1
# OUT must cross mid-supply within this much FB on the up and the down ramp, or the sweep is too fast
LAG_LIMIT_MV = 1.0
# least excursion of FB from REF that the triangle must reach on each side
EXCURSION_V = 0.095
# FB counts as held at balance within HOLD_V, and as turned back after REVERSAL_V
HOLD_V = 1e-6
REVERSAL_V = 0.01


def ramps(fb):
    """Start and end indices and direction of the ramps of FB between its holds.

    A turning point counts once FB has come back REVERSAL_V from it, so that a kick coupled
    into FB through the input pair does not split a ramp.
    """
    moving = np.flatnonzero(np.abs(fb - fb[0]) > HOLD_V)
    settled = np.flatnonzero(np.abs(fb - fb[-1]) > HOLD_V)
    if moving.size == 0:
        raise MeasureError("FB never leaves its starting level")
    opening, closing = int(moving[0]) - 1, int(settled[-1]) + 1

    turns, direction, extreme = [], 0, opening
    for i in range(opening + 1, closing + 1):
        if direction == 0:
            if abs(fb[i] - fb[opening]) > REVERSAL_V:
                direction, extreme = int(np.sign(fb[i] - fb[opening])), i
        elif direction * (fb[i] - fb[extreme]) > 0:
            extreme = i
        elif direction * (fb[extreme] - fb[i]) > REVERSAL_V:
            turns.append(extreme)
            direction, extreme = -direction, i

    bounds = [opening] + turns + [closing]
    return [(start, end, int(np.sign(fb[end] - fb[start]))) for start, end in zip(bounds, bounds[1:])]


def crossings(fb, v, level, rising):
    """FB values, interpolated, where v passes level in the given direction."""
    found = []
    for i in range(len(v) - 1):
        if (v[i] < level <= v[i + 1]) if rising else (v[i] >= level > v[i + 1]):
            fraction = (level - v[i]) / (v[i + 1] - v[i])
            found.append(float(fb[i] + fraction * (fb[i + 1] - fb[i])))
    return found


def excursions(fb, runs, outward):
    """Index ranges of the way out and the way back of every excursion of FB past EXCURSION_V on one side."""
    pairs = []
    for index, (start, end, direction) in enumerate(runs):
        if direction != outward or outward * fb[end] < EXCURSION_V:
            continue
        if index + 1 == len(runs):
            raise MeasureError("the record ends before FB comes back from the excursion")
        pairs.append(((start, end), runs[index + 1][:2]))
    if not pairs:
        raise MeasureError(f"FB never goes {1e3 * EXCURSION_V:g} mV {'below' if outward < 0 else 'above'} REF")
    return pairs


def boost_side(fb, v, runs, outward, rest):
    """Rise of a boost side's diode node at the excursions' ends, and its turn-on and turn-off points.

    fb is taken about REF, and outward is -1 for the side that FB below REF turns on. A side
    that rises less than TURN_ON_V gets no points. Each point is (on, off, hysteresis) in V of
    FB, the hysteresis being positive when the side turns off nearer to balance than it turned on.
    """
    pairs = excursions(fb, runs, outward)
    rise = min(float(v[end]) for (_, end), _ in pairs) - rest
    if rise < TURN_ON_V:
        return rise, []

    level = rest + rise / 2
    points = []
    for (start, end), (back_start, back_end) in pairs:
        on = crossings(fb[start:end + 1], v[start:end + 1], level, rising=True)
        off = crossings(fb[back_start:back_end + 1], v[back_start:back_end + 1], level, rising=False)
        if not on:
            raise MeasureError(f"the boost is already on at {1e3 * fb[start]:.1f} mV about REF, "
                               f"where the excursion starts")
        if not off:
            raise MeasureError(f"the boost stays on all the way back to {1e3 * fb[back_end]:.1f} mV "
                               f"about REF: latched")

        # the last turn-on on the way out and the first turn-off on the way back, so that a
        # kick coupled into the idle diode node, which decays on its own, counts as neither
        on, off = on[-1], off[0]
        points.append((on, off, outward * (on - off)))
    return rise, points


def boost_range(data, label):
    """Figures of one range; returns its worst hysteresis (V), balance-current shift (%) and peak-current ratio."""
    fb = data["v(fb)"] - data["v(ref)"]
    out, vin, supply = data["v(out)"], data["v(vin)"], -data["i(vin)"]

    if fb.min() > -EXCURSION_V or fb.max() < EXCURSION_V:
        raise MeasureError(f"{label}: FB spans {1e3 * fb.min():.1f} to {1e3 * fb.max():.1f} mV about REF, "
                           f"short of +/-{1e3 * EXCURSION_V:g} mV")
    runs = ramps(fb)
    if [direction for _, _, direction in runs] != [-1, 1, -1, 1]:
        raise MeasureError(f"{label}: FB is not the down, up, down, up triangle (runs {runs})")
    opening, closing = runs[0][0], runs[-1][1]
    for name, index in (("start", opening), ("end", len(fb) - 1)):
        if abs(fb[index]) > HOLD_V:
            raise MeasureError(f"{label}: FB is {1e3 * fb[index]:.2f} mV from REF at the {name}, not at balance")
    if closing == len(fb) - 1:
        raise MeasureError(f"{label}: the record has no hold at balance after the excursion")

    # OUT through balance, up on the second run and down on the third
    middle = float(vin[0]) / 2
    (up_start, up_end, _), (down_start, down_end, _) = runs[1], runs[2]
    up = crossings(fb[up_start:up_end + 1], out[up_start:up_end + 1], middle, rising=True)
    down = crossings(fb[down_start:down_end + 1], out[down_start:down_end + 1], middle, rising=False)
    if not up or not down:
        raise MeasureError(f"{label}: OUT does not swing through {middle:.2f} V both ways")
    lag = up[0] - down[-1]
    report(f"{label}_out_lag_mv", 1e3 * lag)
    if abs(lag) > 1e-3 * LAG_LIMIT_MV:
        raise MeasureError(f"{label}: OUT crosses {1e3 * lag:.2f} mV apart on the up and down ramps, "
                           f"so the sweep is too fast for it to follow")

    worst = None
    for side, node, outward in (("low", "v(xdut.ya)", -1), ("high", "v(xdut.xb)", 1)):
        rise, points = boost_side(fb, data[node], runs, outward, float(data[node][opening]))
        if not points:
            print(f"{label} {side} side: never turns on, {node} rises {1e3 * rise:.1f} mV "
                  f"at {1e3 * (fb.min() if outward < 0 else fb.max()):.0f} mV about REF")
            continue
        for number, (on, off, hysteresis) in enumerate(points, start=1):
            report(f"{label}_{side}_on{number}_mv", 1e3 * on)
            report(f"{label}_{side}_off{number}_mv", 1e3 * off)
        side_worst = max(abs(hysteresis) for _, _, hysteresis in points)
        report(f"{label}_{side}_hysteresis_mv", 1e3 * side_worst)
        worst = side_worst if worst is None else max(worst, side_worst)
    if worst is None:
        raise MeasureError(f"{label}: neither side of the boost turns on, so no hysteresis was measured")

    before, after = float(supply[opening]), float(supply[-1])
    if not before > 0:
        raise MeasureError(f"{label}: the VIN-port current at balance is {before:g} A")
    shift = 100 * abs(after - before) / before
    report(f"{label}_balance_ua", 1e6 * before)
    report(f"{label}_balance_after_ua", 1e6 * after)
    report(f"{label}_shift_pct", shift)

    # a boost that runs away adds tail current without bound while it is on, even with no hysteresis
    peak = float(supply.max()) / before
    report(f"{label}_peak_ratio", peak)
    return worst, shift, peak


OTA_COLUMNS = ["time", "v(fb)", "v(ref)", "v(out)", "v(vin)", "v(xdut.ya)", "v(xdut.xb)", "i(vin)"]


def ota_boost():
    results = [boost_range(measure.read_table(run_folder() / f"ota_boost_{label}.txt", OTA_COLUMNS), label)
               for label in ("full", "lp")]
    report("hysteresis_mv", 1e3 * max(hysteresis for hysteresis, _, _ in results))
    report("shift_pct", max(shift for _, shift, _ in results))
    report("peak_ratio", max(peak for _, _, peak in results))


BENCHES = {"ota_boost": ota_boost}


def main(argv):
    return post.dispatch("blocks", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
