"""Output-accuracy yield from the behavioural model, beside the transistors' mismatch run."""

import csv
import hashlib
import json
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

from colrail import model
from colrail.measure import MeasureError
from colrail.model_bench import LOADS, SUPPLIES

RUN = Path("build/signoff/colrail")
MISMATCH_RUN = Path("build/yield")   # signoff sim of the model_mismatch bench, which signoff run leaves out
OUT = Path("doc/yield.md")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
ROWS = {"full": "accuracy_full_mismatch", "lp": "accuracy_lp_mismatch"}
LIMIT = 2.5   # %

SAMPLES = 100_000
SEED = 2025         # the stream of corner c and range r is seeded SEED + 2 c + r
CHUNK = 5_000
STEPS = 26          # bisection steps, 20 nV on the gate


def sample_errors(regulator, mismatch, span, rng, samples=SAMPLES):
    """Worst |VOUT - 1.30 V| over each range's accuracy grid, in %, for every drawn sample."""
    vin, load = np.meshgrid(SUPPLIES, np.array(LOADS[span]) * 1e-3, indexing="ij")
    vin, load = vin.ravel(), load.ravel()
    errors = []
    for start in range(0, samples, CHUNK):
        count = min(CHUNK, samples - start)
        offset = rng.normal(0.0, mismatch[f"offset_sigma_{span}"], count)[:, None]
        ratio_error = rng.normal(0.0, mismatch["ratio_sigma"], count)[:, None]
        vout, _ = regulator.regulate(span, vin[None, :], load[None, :], offset=offset, ratio_error=ratio_error, steps=STEPS)
        errors.append(np.max(np.abs(vout - model.NOMINAL), axis=1) / model.NOMINAL * 100)
    return np.concatenate(errors)


def transistor_run(values_path):
    """Each mismatch row's samples at each corner, from the signoff run's values."""
    samples = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in ROWS.values() and " sample " in record["where"]:
                corner = record["where"].split(" sample ")[0]
                samples.setdefault((record["row"], corner), []).append(float(record["value"]))
    return samples


def bands(values, confidence=0.95):
    """Normal-theory confidence bands of the mean and the sigma of a small sample."""
    values = np.asarray(values)
    count, mean, sigma = len(values), values.mean(), values.std(ddof=1)
    half = stats.t.ppf(0.5 + confidence / 2, count - 1) * sigma / np.sqrt(count)
    chi_low, chi_high = stats.chi2.ppf([0.5 + confidence / 2, 0.5 - confidence / 2], count - 1)
    return (mean - half, mean + half), (sigma * np.sqrt((count - 1) / chi_low), sigma * np.sqrt((count - 1) / chi_high))


def source_commit():
    """The commit whose files the signoff run read; fails when the tree has moved on since."""
    report = json.loads((RUN / "report.json").read_text())
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = Path(name)
        if path.is_file() and hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise MeasureError(f"the signoff run read other versions of {', '.join(changed[:3])}; run signoff again")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "bench", "colrail", "signoff"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def corner_errors(job):
    """The whole model from the model_curves bench, with the mismatch terms of the model_mismatch bench."""
    corner, span, seed = job
    parameters = RUN / "spec" / "model_curves" / corner / "model_parameters.json"
    samples = MISMATCH_RUN / "spec" / "model_mismatch" / corner / "model_mismatch.json"
    for path in (parameters, samples):
        if not path.is_file():
            raise MeasureError(f"no {path.name} at {path.parent}")
    regulator, _ = model.from_dict(json.loads(parameters.read_text()))
    mismatch = json.loads(samples.read_text())
    if not {f"offset_sigma_{span}", "ratio_sigma"} <= mismatch.keys():
        raise MeasureError(f"{samples} holds no mismatch terms of the {span} range")
    return sample_errors(regulator, mismatch, span, np.random.default_rng(seed))


def main():
    try:
        commit = source_commit()
        measured = transistor_run(RUN / "spec" / "values.csv")
        jobs = [(corner, span, SEED + 2 * number + index)
                for number, corner in enumerate(CORNERS) for index, span in enumerate(ROWS)]
        with ProcessPoolExecutor(max_workers=4) as pool:
            results = list(pool.map(corner_errors, jobs))

        lines, notes = [], []
        for (corner, span, _), errors in zip(jobs, results):
            row = ROWS[span]
            transistors = measured.get((row, corner))
            if not transistors or len(transistors) < 10:
                raise MeasureError(f"the signoff run holds no mismatch samples of {row} at {corner}")
            (mean_low, mean_high), (sigma_low, sigma_high) = bands(transistors)
            mean, sigma = errors.mean(), errors.std(ddof=1)
            failures = int(np.sum(errors > LIMIT))
            lines.append(f"| {corner} | {span} | {mean:.3f} | {sigma:.3f} | {np.percentile(errors, 99.9):.3f} | "
                         f"{100 * (1 - failures / len(errors)):.3f} ({failures} of {len(errors):,} over) | {np.mean(transistors):.3f} ({mean_low:.3f} to {mean_high:.3f}) | "
                         f"{np.std(transistors, ddof=1):.3f} ({sigma_low:.3f} to {sigma_high:.3f}) | "
                         f"{max(transistors):.3f} |")
            for name, value, low, high in (("mean", mean, mean_low, mean_high), ("sigma", sigma, sigma_low, sigma_high)):
                if not low <= value <= high:
                    gap = value - high if value > high else value - low
                    notes.append(f"At {corner}, {span} range, the model's {name} of {value:.3f} % lies outside "
                                 f"the transistors' band of {low:.3f} to {high:.3f} % by {gap:+.3f} %.")
        write(commit, lines, notes)
    except MeasureError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUT}")
    return 0


def write(commit, lines, notes):
    text = [
        "# Output-accuracy yield",
        "",
        "Written by `make yield` (colrail/yields.py); do not edit.",
        "",
        f"The model and the transistor samples both come from the signoff run of colrail.toml on commit {commit}, "
        "with the drawn core extracted. At each corner the model's blocks were fitted from that run's block "
        "simulations, and its mismatch terms (the OTA's input offset in each range and the divider's ratio) from "
        "fixed-seed runs of those blocks alone, which `make yield` makes with `signoff sim` of the model_mismatch "
        f"bench on the same files. The model then drew {SAMPLES:,} samples of those terms "
        f"(seeds {SEED} to {SEED + 2 * len(CORNERS) - 1}, one stream for each row of the table) and solved VOUT on each range's accuracy grid "
        "(VIN 1.6 to 1.95 V in 50 mV steps, at every load level of the accuracy bench). Each sample's figure "
        "is its worst error from 1.30 V, as in the accuracy benches.",
        "",
        "The transistor columns are the 30 fixed-seed samples of the accuracy mismatch rows of the same run. "
        "Their bands are 95 % normal-theory bands for 30 samples (Student's t for the mean, chi-square for the "
        "sigma), so they are approximate for a figure that is a worst case over a grid.",
        "",
        "| Corner | Range | Model mean (%) | Model sigma (%) | Model 99.9th percentile (%) | Model yield at 2.5 % (%) "
        "| Transistor mean (%) (band) | Transistor sigma (%) (band) | Transistor worst of 30 (%) |",
        "|---|---|---|---|---|---|---|---|---|",
        *lines,
        "",
    ]
    if notes:
        text += ["## Disagreements", "", *notes, ""]
    else:
        text += ["The model's mean and sigma lie inside the transistors' bands at every corner and range.", ""]
    OUT.write_text("\n".join(text))


if __name__ == "__main__":
    sys.exit(main())
