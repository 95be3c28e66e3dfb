"""Fits the behavioural model at one corner from block simulations and compares it with the transistors."""

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from colrail import model, post
from colrail.loop import nodesets
from colrail.measure import MeasureError, read_table
from colrail.spice import environment, simulate

ROOT = Path(__file__).resolve().parent.parent

SUPPLIES = [1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95]
PASS_SUPPLIES = [1.6, 1.8, 1.95]
MOVED_REFERENCE = 0.92
LOADS = {"full": [0.1, 0.2, 0.5, 1, 2, 5, 10], "lp": [0.05, 0.1, 0.2, 0.5, 1]}  # mA
RANGE_PINS = {"full": "Rlp lp 0 1k", "lp": "Rlp vin lp 1k"}

GATE_STEP = 0.025
SWEEP_MARGIN = 0.05
GATE_FLOOR = 0.25
FB_STEPS = [-3e-3, 0.0, 3e-3]
# pass-device grid: the gate in 50 mV steps, the drain dense over the VOUT band that the loop and the
# yield samples reach, and coarse from there out to 10 mV and 0.76 V of V_SD
PASS_GATE_STEP = 0.05
PASS_DRAIN_SPAN = (0.0099, 0.76)
REGULATED_VOUT = (1.2, 1.45)
REGULATED_STEP = 0.05
COARSE_STEP = 0.25

# pass-device currents over which each range's OTA terms are fitted
# The full range stops at 11 mA, just above the heaviest load. With the 800 um pass device the
# 15 mA gate at 1.6 V and ss lies below 0.25 V, where the OTA's output mirror leaves saturation,
# and the quadratic's residual at ss_cold rose from 36 to 400 uV.
OPERATING_CURRENT = {"full": (20e-6, 11e-3), "lp": (20e-6, 2e-3)}
REFERENCE_LOAD = 1e-3

# mismatch: fixed seeds, one ngspice run a sample
MISMATCH_SAMPLES = 30
MISMATCH_SEED = 7001
MISMATCH_FB_STEPS = [-10e-3, 0.0, 10e-3]
NODES_LISTING = "model_mismatch_nodes.txt"

# ngspice runs at once within one corner, each in a folder of its own
WORKERS = 2

# transistor staircase
# The first level of each pass follows a VIN or REF step and the step up from the lightest load.
# The low-power loop settles from it with a tail of 10 to 15 us that still shows 0.3 to 1.2 mV
# at 50 us, so that level is held longer. The full range is within 3 uV of its final level 30 us
# after a load step, and the low-power range still moves by 60 uV at 40 us.
FIRST_LEVEL = {"full": 60e-6, "lp": 150e-6}
LEVEL = {"full": 30e-6, "lp": 50e-6}
SETTLED = 10e-6
START = 20e-6

CONTROL_HEAD = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
BIAS_VECTORS = "v(vin) v(vbn) v(vbp) v(xbbgen.rtop) v(xbbgen.rbot)"

# The OTA's DC sweeps hold VBN and VBP by sources at the levels that the generator gives at each
# supply with the gate at its 1 mA point. With the generator in the circuit every low-power point
# at ss_cold needed gmin stepping (133 s for one supply's sweep); held, the same sweep takes 10 s
# with no gmin stepping. Over the sweep's gates the generator's VBP moves by 2.5 mV, and holding
# it moved the OTA's output current by at most 0.19 nA of about 120 nA, some 6 uV at its input.
GENERATOR = "xbbgen vin 0 en_b enb_b vbn vbp colrail_bbgen"
HELD_GENERATOR = "Vbn vbn 0 0.5\nVbp vbp 0 1.1"
HELD_VECTORS = "v(vin) v(vbn) v(vbp)"


def deck(name, **fields):
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    text = text.replace(".include ../netlist/colrail.spice", f".include {ROOT / 'netlist' / 'colrail.spice'}")
    return text.format(**fields) if fields else text


def run(folder, includes, name, circuit, control, newton_only=True):
    title, _, body = circuit.partition("\n")
    simulate(folder, f"{title}\n{includes}{body}\n{CONTROL_HEAD}{control}.endc\n.end\n", name, newton_only)


def check_generator(data, what):
    """The generator must run at every point of a block sweep."""
    levels = {
        "core": data["v(xbbgen.rtop)"] - data["v(xbbgen.rbot)"],
        "VBN": data["v(vbn)"],
        "VIN - VBP": data["v(vin)"] - data["v(vbp)"],
    }
    for name, values in levels.items():
        for value in (values.min(), values.max()):
            fault = post.bias_fault(name, float(value))
            if fault:
                raise MeasureError(f"body-bias generator off in the {what}: {fault}")


def columns(extra, held=False):
    bias = ["v(vin)", "v(vbn)", "v(vbp)"] + ([] if held else ["v(xbbgen.rtop)", "v(xbbgen.rbot)"])
    return ["v(gate)"] + extra + bias


# divider

def characterise_divider(folder, includes):
    control = "dc vout 1.2 1.4 0.05\nwrdata model_divider.txt v(vout) v(fb) i(vout)\n"
    run(folder, includes, "model_divider", deck("model_divider"), control)
    data = read_table(folder / "model_divider.txt", ["v(vout)", "v(fb)", "i(vout)"])
    return model.fit_divider(data["v(vout)"], data["v(fb)"], -data["i(vout)"])


# pass device

def pass_drains(supply):
    """VOUT points of the pass sweep at one supply, in rising order."""
    low, high = supply - PASS_DRAIN_SPAN[1], supply - PASS_DRAIN_SPAN[0]
    band = np.arange(REGULATED_VOUT[0], REGULATED_VOUT[1] + 1e-9, REGULATED_STEP)
    inside = [round(float(v), 4) for v in band if low + REGULATED_STEP / 2 < v < high - REGULATED_STEP / 2]
    points = [round(low, 4)] + inside + [round(high, 4)]

    # coarse points out to both ends
    drains = [points[0]]
    for point in points[1:]:
        count = int(np.ceil((point - drains[-1]) / COARSE_STEP - 1e-9))
        drains += [round(drains[-1] + (point - drains[-1]) * k / count, 4) for k in range(1, count)] + [point]
    return drains


def characterise_pass(folder, includes, supplies):
    control, names = [], {}
    for supply in supplies:
        control.append(f"alter vin dc = {supply}\n")
        for number, drain in enumerate(pass_drains(supply)):
            name = f"model_pass_{supply:.2f}_{number}.txt"
            control.append(f"alter vout dc = {drain}\n"
                           f"dc vgate {GATE_FLOOR} {supply - model.GATE_TOP + 1e-6:.4f} {PASS_GATE_STEP}\n"
                           f"wrdata {name} v(gate) v(vout) i(vdrain) {BIAS_VECTORS}\n")
            names.setdefault(supply, []).append(name)
    run(folder, includes, "model_pass", deck("model_pass"), "".join(control))

    tables = [read_pass(folder, supply, names[supply]) for supply in supplies]
    return model.PassDevice(list(supplies), *(list(column) for column in zip(*tables)))


def read_pass(folder, supply, names):
    """Rising V_SG and V_SD grids and the drain current on them, from the gate sweeps at each drain."""
    gates, vouts, currents = None, [], []
    for name in names:
        data = read_table(folder / name, columns(["v(vout)", "i(vdrain)"]))
        check_generator(data, f"pass sweep at {supply} V")
        if gates is None:
            gates = data["v(gate)"]
        elif len(data["v(gate)"]) != len(gates) or np.any(np.abs(data["v(gate)"] - gates) > 1e-6):
            raise MeasureError(f"the pass sweeps at {supply} V do not share their gate points")
        vouts.append(float(np.median(data["v(vout)"])))
        currents.append(data["i(vdrain)"])
    if len(vouts) < 4 or np.any(np.diff(gates) <= 0) or np.any(np.diff(vouts) <= 0):
        raise MeasureError(f"the pass sweeps at {supply} V do not make a rising grid of at least 4 drains")
    surface = np.array(currents).T[::-1, ::-1]
    return list(supply - gates[::-1]), list(supply - np.array(vouts[::-1])), surface.tolist()


# error amplifier

def ota_sweep(supply, reference, vout, steps, tag, span, pass_device):
    """Control lines of one OTA sweep, over the gates that the pass device's operating span needs,
    and of the generator's point before it, at the gate that carries 1 mA.

    FB is the inner sweep: each return of the gate from the top of its span to the bottom needed
    gmin stepping in the low-power range, where the OTA's nodes are slow to follow."""
    fb_low, fb_high = reference + steps[0], reference + steps[-1]
    fb_step = steps[1] - steps[0]
    (low, high), gate_ref = operating_gates(pass_device, supply, vout, 0.0, span)
    low = max(GATE_FLOOR, GATE_STEP * np.floor((low - SWEEP_MARGIN) / GATE_STEP))
    high = min(supply - model.GATE_TOP, GATE_STEP * np.ceil((high + SWEEP_MARGIN) / GATE_STEP))
    name = f"model_ota_{span}_{tag}.txt"
    setting = f"alter vin dc = {supply}\nalter vref dc = {reference}\nalter vout dc = {vout:.5f}\n"
    point = (f"{setting}alter vgate dc = {gate_ref:.4f}\n"
             f"dc vfb {reference:.5f} {reference + 1e-7:.6f} 1e-3\n"
             f"wrdata generator_{name} v(gate) {BIAS_VECTORS}\n")
    sweep = (f"{setting}dc vfb {fb_low:.5f} {fb_high + 1e-7:.6f} {fb_step:.5f} "
             f"vgate {low:.4f} {high + 1e-6:.4f} {GATE_STEP}\n"
             f"wrdata {name} v(gate) v(fb) i(vgate) i(vbleed) {HELD_VECTORS}\n")
    return name, point, sweep


def held_sweeps(folder, includes, span, sweeps):
    """Each sweep with VBN and VBP held at the generator's levels at its supply's 1 mA point."""
    run(folder, includes, f"model_generator_{span}", deck("model_ota", range=RANGE_PINS[span], generator=GENERATOR),
        "".join(point for _, point, _ in sweeps))
    control = []
    for name, _, sweep in sweeps:
        data = read_table(folder / f"generator_{name}", columns([]))
        check_generator(data, f"{span} OTA's generator point for {name}")
        control.append(f"alter vbn dc = {float(data['v(vbn)'][0]):.7f}\n"
                       f"alter vbp dc = {float(data['v(vbp)'][0]):.7f}\n{sweep}")
    run(folder, includes, f"model_ota_{span}", deck("model_ota", range=RANGE_PINS[span], generator=HELD_GENERATOR),
        "".join(control))


def read_ota(folder, name, reference):
    data = read_table(folder / name, columns(["v(fb)", "i(vgate)", "i(vbleed)"], held=True))
    gate, fb, current = data["v(gate)"], data["v(fb)"], data["i(vgate)"]
    gates, fbs = np.unique(np.round(gate, 6)), np.unique(np.round(fb, 7))
    if len(gates) * len(fbs) != len(gate):
        raise MeasureError(f"the OTA sweep {name} is not a full grid")
    order = np.lexsort((np.round(gate, 6), np.round(fb, 7)))
    current = current[order].reshape(len(fbs), len(gates))
    fb_points = fb[order].reshape(len(fbs), len(gates))[:, 0]
    input_error, slope = model.zero_crossings(fb_points, current, reference)
    bleeder = -float(np.median(data["i(vbleed)"]))
    if bleeder <= 0:
        raise MeasureError(f"the bleeder carries no current in {name}")
    return gates, input_error, slope, bleeder


def characterise_ota(folder, includes, span, pass_device, divider, corner_vin, supplies, moved=True):
    """The OTA's terms at each supply, and its common-mode term where the moved reference is wanted."""
    sweeps = [ota_sweep(supply, model.REFERENCE, model.NOMINAL, FB_STEPS, f"{supply:.2f}", span, pass_device)
              for supply in supplies]
    names = [name for name, _, _ in sweeps]
    moved_vout = model.NOMINAL * MOVED_REFERENCE / model.REFERENCE
    if moved:
        sweeps.append(ota_sweep(corner_vin, MOVED_REFERENCE, moved_vout, FB_STEPS, "moved", span, pass_device))
        moved_name = sweeps[-1][0]
    held_sweeps(folder, includes, span, sweeps)

    terms = {key: [] for key in ("offset", "gain", "curvature", "gate_ref", "transconductance", "bleeder")}
    residuals = []
    for supply, name in zip(supplies, names):
        gates, input_error, slope, bleeder = read_ota(folder, name, model.REFERENCE)
        window, gate_ref = operating_gates(pass_device, supply, model.NOMINAL, divider.current(model.NOMINAL) + bleeder, span)
        offset, gain, curvature, residual = model.fit_ota_terms(gates, input_error, window, gate_ref)
        for key, value in zip(terms, (offset, gain, curvature, gate_ref, float(np.median(slope)), bleeder)):
            terms[key].append(value)
        residuals.append(residual)

    ota = model.Ota(list(supplies), terms["offset"], terms["gain"], terms["curvature"], terms["gate_ref"],
                    terms["transconductance"], 0.0, GATE_FLOOR, terms["bleeder"])
    if not moved:
        return ota, max(residuals)

    # common mode: offset at the moved reference against the same fit at the corner's VIN
    gates, input_error, _, bleeder = read_ota(folder, moved_name, MOVED_REFERENCE)
    window, gate_ref = operating_gates(pass_device, corner_vin, moved_vout, divider.current(moved_vout) + bleeder, span)
    moved_offset, *_ = model.fit_ota_terms(gates, input_error, window, gate_ref)
    plain = ota.input_error(np.array(gate_ref), corner_vin)
    ota.common_mode = float((moved_offset - plain) / (MOVED_REFERENCE - model.REFERENCE))
    return ota, max(residuals)


def operating_gates(pass_device, supply, vout, standing, span):
    """Gate span over which the pass device carries the range's operating currents, and the gate
    at 1 mA of load over the standing current of the divider and the bleeder."""
    gates = np.arange(GATE_FLOOR, supply - model.GATE_TOP, 0.001)
    current = pass_device.drain_current(supply - gates, supply - vout, supply)
    conducting = current > 1e-6
    if np.any(np.diff(current[conducting]) >= 0):
        raise MeasureError(f"the pass device's current does not fall with its gate at {supply} V")
    gates, rising = gates[conducting][::-1], current[conducting][::-1]
    low, high = np.interp(OPERATING_CURRENT[span][::-1], rising, gates)
    gate_ref = float(np.interp(REFERENCE_LOAD + standing, rising, gates))
    return (float(low), float(high)), gate_ref


# mismatch

def mismatch_header(header, seed):
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.MULTILINE):
        raise MeasureError("the corner header has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)


def characterise_mismatch(folder, netlist, header, regulator, corner_vin):
    """Input offset of each range's OTA at its 1 mA gate, and the divider's ratio, over fixed seeds."""
    blocks = {span: deck("model_ota", range=RANGE_PINS[span], generator=GENERATOR).partition("\n")[2]
              for span in regulator.ota}
    circuit = ["* Colrail model: mismatch of the OTA and the divider (run by colrail.model_bench)"]
    for span, text in blocks.items():
        circuit.append(rename(text, span))
    circuit.append(deck("model_divider").partition("\n")[2])

    alters = [f"alter vin_{span} dc = {corner_vin}\n" for span in blocks]
    for span, ota in regulator.ota.items():
        gate = float(np.interp(corner_vin, ota.supplies, ota.gate_ref))
        alters.append(f"alter vgate_{span} dc = {gate:.5f}\n")
    sweeps = []
    for span in blocks:
        low, high = model.REFERENCE + MISMATCH_FB_STEPS[0], model.REFERENCE + MISMATCH_FB_STEPS[-1]
        step = MISMATCH_FB_STEPS[1] - MISMATCH_FB_STEPS[0]
        sweeps.append(f"dc vfb_{span} {low:.4f} {high + 1e-7:.6f} {step:.4f}\n"
                      f"wrdata model_mismatch_{span}.txt v(fb_{span}) i(vgate_{span})\n")

    # The first sample's operating point seeds the others' Newton iterations, which at ss_cold
    # otherwise fall back to gmin stepping at about 7 s a sample. The listing needs all 12 digits,
    # because the default 6 gave other crossings in the fifth digit.
    def control(first):
        keep = f"set numdgt=12\nprint all > {NODES_LISTING}\n" if first else ""
        return "".join(alters) + f"op\n{keep}wrdata model_mismatch_divider.txt v(vout) v(fb)\n" + "".join(sweeps)

    def samples(worker):
        """Every WORKERS-th sample, in a folder of its own."""
        where = folder / f"mismatch_{worker + 1}"
        where.mkdir(exist_ok=True)
        (where / NODES_LISTING).unlink(missing_ok=True)
        seeds = where / "model_mismatch_nodeset.spice"
        seeding, found = "", {}
        for count, sample in enumerate(range(worker, MISMATCH_SAMPLES, WORKERS)):
            seeded = where / "model_mismatch_header.spice"
            seeded.write_text(mismatch_header(header, MISMATCH_SEED + sample))
            includes = f".include {seeded}\n.include {netlist}\n{seeding}"
            run(where, includes, "model_mismatch", "\n".join(circuit), control(count == 0))
            if count == 0:
                seeds.write_text(nodesets(where / NODES_LISTING))
                seeding = f".include {seeds}\n"
            divider = read_table(where / "model_mismatch_divider.txt", ["v(vout)", "v(fb)"])
            offsets = {}
            for span in blocks:
                data = read_table(where / f"model_mismatch_{span}.txt", [f"v(fb_{span})", f"i(vgate_{span})"])
                crossing, _ = model.zero_crossings(data[f"v(fb_{span})"], data[f"i(vgate_{span})"][:, None], model.REFERENCE)
                offsets[span] = float(crossing[0])
            found[sample] = (float(divider["v(fb)"][0] / divider["v(vout)"][0]), offsets)
        return found

    found = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for part in pool.map(samples, range(WORKERS)):
            found.update(part)
    ratios = [found[sample][0] for sample in sorted(found)]
    offsets = {span: [found[sample][1][span] for sample in sorted(found)] for span in blocks}

    nominal = regulator.divider.ratio
    result = {"ratio_sigma": float(np.std(np.array(ratios) / nominal - 1, ddof=1)),
              "ratio_mean_shift": float(np.mean(ratios) / nominal - 1), "samples": MISMATCH_SAMPLES,
              "seeds": [MISMATCH_SEED, MISMATCH_SEED + MISMATCH_SAMPLES - 1]}
    for span, values in offsets.items():
        ota = regulator.ota[span]
        gate = np.interp(corner_vin, ota.supplies, ota.gate_ref)
        result[f"offset_sigma_{span}"] = float(np.std(values, ddof=1))
        result[f"offset_mean_shift_{span}"] = float(np.mean(values) - ota.input_error(gate, corner_vin))
    return result


def rename(text, span):
    """One copy of the OTA block with its own sources and nets, so both ranges share a run."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("."):
            lines.append(line)
            continue
        tokens = line.split()
        if tokens[0][0].lower() == "x":
            plain = [i for i, token in enumerate(tokens) if "=" not in token]
            last = plain[-1]
        else:
            last = 3
        nodes = [token if token == "0" else f"{token}_{span}" for token in tokens[1:last]]
        lines.append(" ".join([f"{tokens[0]}_{span}"] + nodes + tokens[last:]))
    return "\n".join(lines)


# transistors

def segments(corner_vin):
    """(VIN, REF) of each pass through the loads: the corner first, then both ends, then REF moved."""
    supplies = [corner_vin] + [end for end in (1.6, 1.95) if abs(end - corner_vin) > 1e-6]
    return [(supply, model.REFERENCE) for supply in supplies] + [(corner_vin, MOVED_REFERENCE)]


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e6:.6g}u {value:.6g}" for time, value in points) + ")"


def levels(span, passes):
    """(VIN, REF, load in mA, start, end) of every level, in time order."""
    time, result = START, []
    for vin, ref in passes:
        for number, load in enumerate(LOADS[span][::-1]):
            length = FIRST_LEVEL[span] if number == 0 else LEVEL[span]
            result.append((vin, ref, load, time, time + length))
            time += length
    return result


def staircase(span, passes):
    supply, reference, pattern = [(0, passes[0][0])], [(0, model.REFERENCE)], [(0, 0.0), (START - 1e-6, 0.0)]
    for vin, ref, load, start, end in levels(span, passes):
        if (vin, ref) != (supply[-1][1], reference[-1][1]) or start == START:
            supply += [(start - 1e-6, supply[-1][1]), (start, vin)]
            reference += [(start - 1e-6, reference[-1][1]), (start, ref)]
        pattern += [(start, load), (end - 1e-6, load)]
    return (f"Vin vin 0 {pwl(supply)}", f"Vref vref_source 0 {pwl(reference)}",
            f"Vpattern pattern 0 {pwl(pattern)}", end)


def transistor_curves(folder, includes, span, passes):
    supply, reference, pattern, end = staircase(span, passes)
    circuit = deck("model_loadreg", supply=supply, reference=reference, range=RANGE_PINS[span], pattern=pattern)
    name = f"model_loadreg_{span}"
    control = ("save vin vout vref xdut.vbn xdut.vbp xdut.xbbgen.rtop xdut.xbbgen.rbot\n"
               f"tran 100n {end * 1e6:.6g}u 0 1u\n"
               f"wrdata {name}.txt v(vout) v(vref) v(vin) v(xdut.vbn) v(xdut.vbp) v(xdut.xbbgen.rtop) v(xdut.xbbgen.rbot)\n")
    run(folder, includes, name, circuit, control, newton_only=False)

    data = read_table(folder / f"{name}.txt", ["time", "v(vout)", "v(vref)"] + post.BIAS_COLUMNS)
    t = data["time"]
    points = []
    for vin, ref, load, start, end in levels(span, passes):
        window = (end - 1e-6 - SETTLED, end - 1e-6)
        level_vin = post.mean(t, data["v(vin)"], *window)
        if abs(level_vin - vin) > 1e-3:
            raise MeasureError(f"VIN is {level_vin:.3f} V where the staircase expects {vin:.2f} V")
        inside = np.flatnonzero((t >= window[0]) & (t <= window[1]))
        post.check_bias(data, lambda i: f"{1e6 * t[i]:.4g} us", inside)
        points.append({"vin": vin, "ref": post.mean(t, data["v(vref)"], *window), "load": load * 1e-3,
                       "vout": post.mean(t, data["v(vout)"], *window), "span": span})
    return points


# figures

def compare(regulator, points, corner_vin):
    vin = np.array([p["vin"] for p in points])
    ref = np.array([p["ref"] for p in points])
    load = np.array([p["load"] for p in points])
    transistors = np.array([p["vout"] for p in points])
    predicted = np.empty(len(points))
    for span in regulator.ota:
        chosen = np.array([p["span"] == span for p in points])
        predicted[chosen], _ = regulator.regulate(span, vin[chosen], load[chosen], ref[chosen])
    for point, value in zip(points, predicted):
        point["model"] = float(value)
    error = 1e3 * (predicted - transistors)

    moved = np.abs(ref - model.REFERENCE) > 5e-3
    at_corner = (np.abs(vin - corner_vin) < 1e-6) & ~moved
    at_ends = ((np.abs(vin - 1.6) < 1e-6) | (np.abs(vin - 1.95) < 1e-6)) & ~moved

    # shape: each curve against its own 1 mA point
    shape = np.zeros(len(points))
    curves = {(p["span"], p["vin"], round(p["ref"], 2)) for p in points}
    for span, supply, reference in curves:
        members = np.array([(p["span"], p["vin"], round(p["ref"], 2)) == (span, supply, reference) for p in points])
        anchor = members & (np.abs(load - 1e-3) < 1e-9)
        if anchor.sum() != 1:
            raise MeasureError(f"the {span} curve at {supply} V has no single 1 mA point")
        shape[members] = error[members] - error[anchor][0]

    groups = {"loadreg_err_mv": at_corner, "vin_err_mv": at_ends, "vref_err_mv": moved}
    figures = {name: float(np.max(np.abs(error[chosen]))) for name, chosen in groups.items() if chosen.any()}
    figures["shape_err_mv"] = float(np.max(np.abs(shape)))
    return figures


def fit_ranges(folder, includes, divider, pass_device, corner_vin, supplies, passes):
    """Each range's OTA terms at the chosen supplies and its transistor curves, the two ranges side by side."""
    def one_range(span):
        where = folder / span
        where.mkdir(exist_ok=True)
        moved = any(abs(ref - model.REFERENCE) > 1e-6 for _, ref in passes)
        ota, residual = characterise_ota(where, includes, span, pass_device, divider, corner_vin, supplies, moved)
        return ota, residual, transistor_curves(where, includes, span, passes)

    with ThreadPoolExecutor(WORKERS) as pool:
        ranges = dict(zip(LOADS, pool.map(one_range, LOADS)))
    otas = {span: ranges[span][0] for span in LOADS}
    residuals = {span: ranges[span][1] for span in LOADS}
    points = [point for span in LOADS for point in ranges[span][2]]
    return model.Regulator(divider, otas, pass_device), residuals, points


def nominal_output(folder, includes, divider, corner_vin):
    """The full range's 1 mA output, from the pass device and the OTA at the corner's VIN alone."""
    pass_device = characterise_pass(folder, includes, [corner_vin])
    ota, _ = characterise_ota(folder, includes, "full", pass_device, divider, corner_vin, [corner_vin], moved=False)
    vout, _ = model.Regulator(divider, {"full": ota}, pass_device).regulate("full", corner_vin, REFERENCE_LOAD)
    return {"vout_model_v": float(vout)}


def every_curve(folder, includes, divider, corner_vin):
    """The whole model against every curve of the staircase; its parameters feed the plots and the yield run."""
    pass_device = characterise_pass(folder, includes, PASS_SUPPLIES)
    regulator, residuals, points = fit_ranges(folder, includes, divider, pass_device, corner_vin, SUPPLIES,
                                              segments(corner_vin))
    figures = compare(regulator, points, corner_vin)
    (folder / "model_parameters.json").write_text(json.dumps(model.to_dict(regulator, {}), indent=1))
    (folder / "model_points.json").write_text(json.dumps(points, indent=1))
    result = {name: figures[name] for name in ("shape_err_mv", "vin_err_mv", "vref_err_mv")}
    for span, residual in residuals.items():
        result[f"ota_fit_residual_{span}_uv"] = 1e6 * residual
    return result


def corner_curves(folder, includes, divider, corner_vin):
    """The model at the corner's VIN against the transistors there."""
    pass_device = characterise_pass(folder, includes, [corner_vin])
    regulator, _, points = fit_ranges(folder, includes, divider, pass_device, corner_vin, [corner_vin],
                                      segments(corner_vin)[:1])
    figures = {"loadreg_err_mv": compare(regulator, points, corner_vin)["loadreg_err_mv"]}
    for span, ota in regulator.ota.items():
        figures[f"offset_{span}_mv"] = 1e3 * float(ota.offset[0])
        figures[f"gain_{span}_db"] = 20 * float(np.log10(ota.gain[0]))
    (folder / "model_points.json").write_text(json.dumps(points, indent=1))
    return figures


def corner_mismatch(folder, includes, divider, corner_vin, header, netlist):
    """Each range's OTA at the corner's VIN and the mismatch samples around it, for the yield run.

    No row judges these figures, so signoff run leaves this bench out, and `make yield` runs it."""
    pass_device = characterise_pass(folder, includes, [corner_vin])

    def one_range(span):
        where = folder / span
        where.mkdir(exist_ok=True)
        ota, _ = characterise_ota(where, includes, span, pass_device, divider, corner_vin, [corner_vin], moved=False)
        return ota

    with ThreadPoolExecutor(WORKERS) as pool:
        otas = dict(zip(LOADS, pool.map(one_range, LOADS)))
    regulator = model.Regulator(divider, otas, pass_device)

    mismatch = characterise_mismatch(folder, netlist, header, regulator, corner_vin)
    figures = {f"offset_sigma_{span}_mv": 1e3 * mismatch[f"offset_sigma_{span}"] for span in otas}
    figures["ratio_sigma_pct"] = 100 * mismatch["ratio_sigma"]
    (folder / "model_mismatch.json").write_text(json.dumps(mismatch, indent=1))
    return figures


# command benches: model (the corner's VIN), model_curves, model_nominal, and model_mismatch for the yield run
BENCHES = ("model", "curves", "nominal", "mismatch")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m colrail.model_bench BENCH, with BENCH one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        corner_vin = float(environment("SIGNOFF_VDD"))
        includes = f".include {header}\n.include {netlist}\n"

        divider = characterise_divider(folder, includes)
        if bench == "nominal":
            figures = nominal_output(folder, includes, divider, corner_vin)
        elif bench == "curves":
            figures = every_curve(folder, includes, divider, corner_vin)
        elif bench == "mismatch":
            figures = corner_mismatch(folder, includes, divider, corner_vin, header, netlist)
        else:
            figures = corner_curves(folder, includes, divider, corner_vin)
        for name, value in figures.items():
            post.report(name, value)
    except MeasureError as error:
        print(f"model {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
