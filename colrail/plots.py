"""Datasheet plots, drawn from the vectors that `signoff run signoff/colrail.toml` leaves in build/."""

import sys
from pathlib import Path

import matplotlib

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


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for make in (function_plot, step_plot):
        try:
            figure, name = make()
        except measure.MeasureError as error:
            sys.exit(f"{make.__name__}: {error}; run `signoff run signoff/colrail.toml` first")
        figure.tight_layout()
        figure.savefig(OUT / name, dpi=80)
        print(OUT / name)


if __name__ == "__main__":
    main()
