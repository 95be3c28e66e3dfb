"""gm/ID tables of the kit's core MOS devices, swept in ngspice for sizing."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from colrail.measure import MeasureError, read_table

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
OUTPUT = Path("build/gmid")

# device: (polarity, lengths in um); the kit's minimum L is 0.15 um for all three
DEVICES = {
    "nfet_01v8_lvt": (1, [0.15, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8": (1, [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": (-1, [0.15, 0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 10.0
DIFFUSION = 0.29
VDS = 0.6
VGS_MAX = 1.8
VGS_STEP = 0.01

# body bias counted positive in the forward direction (VBS for NMOS, VSB for PMOS)
BODY_BIAS = [0.0, 0.2, 0.4, -0.2]
PARAMETERS = ["id", "gm", "gds", "cgg", "vth"]
GM_ID_POINTS = [10, 15, 20]


class SweepError(RuntimeError):
    pass


def vector(device, index, parameter):
    # kit devices are subcircuits, so the MOS sits one level down
    return f"@m.xm{index}.msky130_fd_pr__{device}[{parameter}]"


def bias_file(directory, device, bias):
    return directory / f"{device}_fbb{round(1000 * bias):+d}mV.txt"


def write_deck(device, corner, temp, directory):
    polarity, lengths = DEVICES[device]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    vectors = [vector(device, i, p) for i in range(len(lengths)) for p in PARAMETERS]

    lines = [
        f"* gm/ID sweep of sky130_fd_pr__{device}",
        f".lib {LIBRARY} {corner}",
        f".temp {temp}",
        f"vd d 0 {polarity * VDS}",
        "vg g 0 0",
        "vb b 0 0",
    ]
    for i, length in enumerate(lengths):
        lines.append(
            f"xm{i} d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        )

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for bias in BODY_BIAS:
        lines += [
            f"alter vb dc={polarity * bias}",
            f"dc vg 0 {polarity * VGS_MAX} {polarity * VGS_STEP}",
            f"wrdata {bias_file(directory, device, bias).resolve()} " + " ".join(vectors),
        ]
    lines += [".endc", ".end"]

    path = directory / f"{device}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SweepError(f"ngspice failed on {deck} ({detail}), see {log}")


def load(device, directory):
    _, lengths = DEVICES[device]
    points = round(VGS_MAX / VGS_STEP) + 1
    data = {p: np.empty((len(BODY_BIAS), len(lengths), points)) for p in PARAMETERS}

    for b, bias in enumerate(BODY_BIAS):
        path = bias_file(directory, device, bias)
        names = [vector(device, i, p) for i in range(len(lengths)) for p in PARAMETERS]
        table = read_table(path, ["v-sweep"] + names)
        if table["v-sweep"].size != points:
            raise SweepError(f"{path} has {table['v-sweep'].size} points, expected {points}")
        for i in range(len(lengths)):
            for p in PARAMETERS:
                data[p][b, i] = np.abs(table[vector(device, i, p)])

    vgs = np.abs(table["v-sweep"])
    if np.any(data["id"] <= 0) or np.any(data["cgg"] <= 0):
        raise SweepError(f"{device}: zero drain current or gate capacitance in the sweep")
    return vgs, data


# summary figures

def crossing(x, y, level, last=False):
    """x where y crosses level, interpolated, or NaN if it never does."""
    sign = np.sign(y - level)
    index = np.flatnonzero(sign[:-1] != sign[1:])
    if index.size == 0:
        return np.nan
    i = index[-1] if last else index[0]
    return x[i] + (level - y[i]) / (y[i + 1] - y[i]) * (x[i + 1] - x[i])


def density_at(gm_id, id_w, target):
    # The pfet_01v8 model has a hump in gm/ID below threshold, so the curve can reach a
    # target more than once. We take the last crossing, on the strong-inversion side.
    return np.exp(crossing(np.log(id_w), gm_id, target, last=True))


def summarize(device, corner, temp, vgs, tables):
    _, lengths = DEVICES[device]
    zero = BODY_BIAS.index(0.0)
    forward = BODY_BIAS.index(0.4)

    lines = [
        f"{device} ({corner}, {temp:g} C, W = {WIDTH:g} um, |VDS| = {VDS:g} V)",
        f"{'L um':>6}" + "".join(f"{f'ID/W@{target}':>10}" for target in GM_ID_POINTS)
        + f"{'gm/ID max':>11}{'VTH V':>8}{'dVTH mV':>9}{'dVGS mV':>9}{'ft GHz':>9}",
    ]
    for i, length in enumerate(lengths):
        gm_id = tables["gm_id"][zero, i]
        id_w = tables["id_w"][zero, i]
        densities = [density_at(gm_id, id_w, target) for target in GM_ID_POINTS]

        # forward-bias shift at the gm/ID = 15 current density
        vgs_zero = crossing(vgs, np.log(id_w), np.log(densities[1]))
        vgs_forward = crossing(vgs, np.log(tables["id_w"][forward, i]), np.log(densities[1]))
        ft = np.interp(vgs_zero, vgs, tables["ft"][zero, i])
        vth_zero = np.median(tables["vth"][zero, i])
        vth_forward = np.median(tables["vth"][forward, i])

        text = "".join(f"{1e6 * d:10.3g}" for d in densities)
        lines.append(
            f"{length:6.2f}{text}{gm_id.max():11.1f}{vth_zero:8.3f}{1000 * (vth_forward - vth_zero):9.0f}"
            f"{1000 * (vgs_forward - vgs_zero):9.0f}{ft / 1e9:9.3g}"
        )
    return lines


def tabulate(device, vgs, data):
    _, lengths = DEVICES[device]
    return dict(
        data,
        vgs=vgs,
        length=np.array(lengths),
        body_bias=np.array(BODY_BIAS),
        gm_id=data["gm"] / data["id"],
        id_w=data["id"] / WIDTH,
        ft=data["gm"] / (2 * np.pi * data["cgg"]),
    )


def attempt(deck):
    try:
        run_ngspice(deck)
    except SweepError as error:
        return f"gmid: {error}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID sweep of the kit's core MOS devices")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)

    # Old tables are removed first, so a run that writes nothing cannot pass on stale data.
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for bias in BODY_BIAS:
            bias_file(OUTPUT, device, bias).unlink(missing_ok=True)
    decks = [write_deck(device, args.corner, args.temp, OUTPUT) for device in DEVICES]

    # two ngspice runs at a time, each on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        failures = [error for error in pool.map(attempt, decks) if error]
    if failures:
        sys.exit("\n".join(failures))

    summary = [
        "ID/W (uA/um) at VBS = 0, at the highest current density where gm/ID falls to each value.",
        "dVTH and dVGS are the shifts from VBS = 0 to 0.4 V forward body bias. dVGS and ft",
        "are taken at the gm/ID = 15 current density. VTH is the model's vth at |VDS| = 0.6 V.",
        "",
    ]
    try:
        for device in DEVICES:
            vgs, data = load(device, OUTPUT)
            tables = tabulate(device, vgs, data)
            np.savez(OUTPUT / f"{device}.npz", device=device, corner=args.corner, temp=args.temp,
                     width=WIDTH, vds=VDS, **tables)
            summary += summarize(device, args.corner, args.temp, vgs, tables) + [""]
    except (MeasureError, SweepError) as error:
        sys.exit(f"gmid: {error}")

    (OUTPUT / "summary.txt").write_text("\n".join(summary))
    print("\n".join(summary))


if __name__ == "__main__":
    main()
