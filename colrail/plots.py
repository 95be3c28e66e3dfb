"""Datasheet plots, drawn from the vectors that `signoff run signoff/colrail.toml` leaves in build/."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from colrail import measure

SPEC = Path("build/signoff/colrail/spec")
OUT = Path("doc/img")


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


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for make in (function_plot, step_plot, loop_plot):
        try:
            figure, name = make()
        except measure.MeasureError as error:
            sys.exit(f"{make.__name__}: {error}; run `signoff run signoff/colrail.toml` first")
        figure.tight_layout()
        figure.savefig(OUT / name, dpi=80)
        print(OUT / name)


if __name__ == "__main__":
    main()
