"""Datasheet plots, drawn from the vectors that `signoff run signoff/colrail.toml` leaves in build/."""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from colrail import measure, model

SPEC = Path("build/signoff/colrail/spec")
OUT = Path("doc/img")
CORNERS = {"tt": 1.8, "ss_cold": 1.6, "ss_hot": 1.6, "ff_hot": 1.95}
SPANS = {"full": (0.1, 10, "full range"), "lp": (0.05, 1, "low-power range")}


def vectors(bench, corner, name, columns):
    return measure.read_table(SPEC / bench / corner / name, columns)


def function_plot():
    data = vectors("function", "tt", "function.txt", ["time", "v(vout)"])
    figure, axis = plt.subplots(figsize=(6, 2.6))
    axis.plot(data["time"] * 1e6, data["v(vout)"], linewidth=0.8)
    axis.set_ylim(1.2, 1.35)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("function, tt: enable, 1 and 5 mA, low-power at 0.5 mA, full range", fontsize=8)
    axis.grid(alpha=0.3)
    return figure, "function_tt.png"


def step_plot():
    figure, axis = plt.subplots(figsize=(6, 2.6))
    for corner in ("tt", "ss_hot", "ff_hot"):
        data = vectors("step_full", corner, "step.txt", ["time", "v(vout)"])
        axis.plot(data["time"] * 1e6, data["v(vout)"], linewidth=0.8, label=corner)
    axis.set_xlim(15, 60)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("step_full: 0.1 to 10 mA at 20 us and back at 45 us, 1 us edges", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    return figure, "step_full.png"


def loop_plot():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for load, label in (("0.1m", "0.1 mA"), ("1m", "1 mA"), ("10m", "10 mA")):
        runs = [vectors("loop_full", "tt", f"loop_{load}_gate_{kind}.txt",
                        ["frequency", "v(xdut.gate_ota)", "i(v.xdut.vprobe)"]) for kind in ("v", "i")]
        gain = measure.tian_loop_gain(runs[0]["v(xdut.gate_ota)"], runs[0]["i(v.xdut.vprobe)"],
                                      runs[1]["v(xdut.gate_ota)"], runs[1]["i(v.xdut.vprobe)"])
        freq = runs[0]["frequency"].real
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), linewidth=0.8, label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.8, label=label)
    magnitude.set_ylim(-60, 80)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("loop_full, tt: loop gain at the pass gate", fontsize=8)
    magnitude.legend(fontsize=7)
    phase.set_ylim(-270, 0)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_xlim(1e3, 1e8)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    return figure, "loop_full_tt.png"


def startup_plot():
    figure, axis = plt.subplots(figsize=(6, 2.6))
    for bench, label in (("startup_full", "full range, 10 mA"), ("startup_lp", "low-power range, 1 mA")):
        data = vectors(bench, "tt", "enable_heavy.txt", ["time", "v(vout)"])
        axis.plot(data["time"] * 1e6, data["v(vout)"], linewidth=0.8, label=label)
    axis.set_xlim(0, 30)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("startup_full, startup_lp, tt: EN rises at 5 us", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    return figure, "startup_tt.png"


def psrr_plot():
    figure, axis = plt.subplots(figsize=(6, 2.6))
    for corner in CORNERS:
        data = vectors("psrr", corner, "psrr.txt", ["frequency", "v(vout)"])
        axis.semilogx(data["frequency"].real, -20 * np.log10(np.abs(data["v(vout)"])), linewidth=0.8, label=corner)
    axis.axvline(1e5, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("psrr: 10 mA, full range", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    return figure, "psrr.png"


def noise_plot():
    figure, axis = plt.subplots(figsize=(6, 2.6))
    for corner in CORNERS:
        data = vectors("noise", corner, "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
        axis.loglog(data["frequency"].real, 1e9 * np.abs(data["onoise_spectrum"]), linewidth=0.8, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("noise: 10 mA, full range, from .noise", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    return figure, "noise.png"


def model_run(corner):
    folder = SPEC / "model_curves" / corner
    for name in ("model_parameters.json", "model_points.json"):
        if not (folder / name).is_file():
            raise measure.MeasureError(f"no {name} in {folder}")
    regulator, _ = model.from_dict(json.loads((folder / "model_parameters.json").read_text()))
    return regulator, json.loads((folder / "model_points.json").read_text())


def loadreg_plot():
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    for axis, (span, (lightest, heaviest, title)) in zip(axes, SPANS.items()):
        for number, (corner, vin) in enumerate(CORNERS.items()):
            regulator, points = model_run(corner)
            loads = np.geomspace(lightest, heaviest, 60)
            vout, _ = regulator.regulate(span, vin, loads * 1e-3)
            colour = f"C{number}"
            axis.semilogx(loads, 1e3 * (vout - model.NOMINAL), color=colour, linewidth=0.8, label=f"{corner}, {vin} V")
            chosen = [p for p in points if p["span"] == span and p["vin"] == vin and abs(p["ref"] - model.REFERENCE) < 5e-3]
            axis.semilogx([1e3 * p["load"] for p in chosen], [1e3 * (p["vout"] - model.NOMINAL) for p in chosen],
                          "o", color=colour, markersize=3, fillstyle="none")
        axis.set_xlabel("load (mA)")
        axis.set_title(f"{title}: model (lines), transistors (circles)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT - 1.30 V (mV)")
    axes[1].legend(fontsize=6)
    return figure, "model_loadreg.png"


def linereg_plot():
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    supplies = np.linspace(1.6, 1.95, 36)
    for axis, (span, (lightest, heaviest, title)) in zip(axes, SPANS.items()):
        for number, corner in enumerate(CORNERS):
            regulator, points = model_run(corner)
            colour = f"C{number}"
            for load, style in ((lightest, "-"), (heaviest, "--")):
                vout, _ = regulator.regulate(span, supplies, load * 1e-3)
                axis.plot(supplies, 1e3 * (vout - model.NOMINAL), style, color=colour, linewidth=0.8,
                          label=f"{corner}, {load:g} mA")
                chosen = [p for p in points if p["span"] == span and abs(p["load"] - load * 1e-3) < 1e-9
                          and abs(p["ref"] - model.REFERENCE) < 5e-3]
                axis.plot([p["vin"] for p in chosen], [1e3 * (p["vout"] - model.NOMINAL) for p in chosen],
                          "o", color=colour, markersize=3, fillstyle="none")
        axis.set_xlabel("VIN (V)")
        axis.set_title(f"{title}: model (lines), transistors (circles)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT - 1.30 V (mV)")
    for axis in axes:
        axis.legend(fontsize=5, ncol=2)
    return figure, "model_linereg.png"


def supply_step_plot():
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.6), sharey=True)
    for axis, (name, title) in zip(axes, (("full_10000ua.txt", "full range, 10 mA"),
                                          ("lp_1000ua.txt", "low-power range, 1 mA"))):
        for corner in CORNERS:
            data = vectors("supply_step", corner, name, ["time", "v(vout)"])
            axis.plot(data["time"] * 1e6, data["v(vout)"], linewidth=0.8, label=corner)
        axis.set_xlim(15, 100)
        axis.set_xlabel("time (us)")
        axis.set_title(f"supply_step, {title}", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=6)
    figure.suptitle("VIN 1.6 to 1.95 V at 20 us and back at 70 us, 1 us edges", fontsize=8)
    return figure, "supply_step.png"


def short_plot():
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.6))
    for corner in CORNERS:
        data = vectors("short", corner, "short_full.txt", ["time", "v(vout)", "i(vin)"])
        axes[0].plot(data["time"] * 1e6, -1e3 * data["i(vin)"], linewidth=0.8, label=corner)
        axes[1].plot(data["time"] * 1e6, data["v(vout)"], linewidth=0.8, label=corner)
    axes[0].set_ylabel("VIN current (mA)")
    axes[1].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlim(15, 60)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle("short, full range: VOUT shorted through 1 ohm from 20 to 30 us, 10 mA load", fontsize=8)
    return figure, "short_full.png"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for make in (function_plot, step_plot, loop_plot, startup_plot, psrr_plot, noise_plot, loadreg_plot, linereg_plot,
                 supply_step_plot, short_plot):
        try:
            figure, name = make()
        except measure.MeasureError as error:
            sys.exit(f"{make.__name__}: {error}; run `signoff run signoff/colrail.toml` first")
        figure.tight_layout()
        figure.savefig(OUT / name, dpi=80)
        print(OUT / name)


if __name__ == "__main__":
    main()
