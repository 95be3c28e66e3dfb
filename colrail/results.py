"""Results table for the README, from the values that `signoff run` leaves behind."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# load-step figure of merit: load capacitance times full-range droop times quiescent current, over the
# load step squared
LOAD_CAPACITANCE = 100e-12
LOAD_STEP = 10e-3


def load_rows(*paths):
    """Rows of the locked limits, then the configuration's own rows."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def load_values(values_path):
    """Worst value of each row at each corner; mismatch samples and a row's own parameters
    (ss_cold rmetal=2.243) fold into their corner."""
    values = defaultdict(dict)
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]].setdefault(corner, []).append(float(record["value"]))
    return values


def worst(row, numbers):
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        if "min" in row and "max" in row:
            bound = f"{row['min']:g} to {row['max']:g}"
        else:
            bound = f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"
        cells, missed, measured = [], False, False
        for corner in CORNERS:
            numbers = values.get(row["name"], {}).get(corner)
            if corner not in row.get("corners", CORNERS):
                cells.append("")
                continue
            if not numbers:
                cells.append("no value")
                continue
            figure = worst(row, numbers)
            measured = True
            if ("max" in row and figure > row["max"]) or ("min" in row and figure < row["min"]):
                missed = True
            samples = f" ({len(numbers)})" if len(numbers) > 1 else ""
            cells.append(f"{figure:.4g}{samples}")
        status = "not measured" if not measured else "missed" if missed else "met"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} ({row.get('unit', '')}) | {bound} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def figure_of_merit(droop_mv, iq_ua):
    """Load-step figure of merit in ps."""
    if droop_mv <= 0 or iq_ua <= 0:
        raise ValueError(f"a droop of {droop_mv} mV and a current of {iq_ua} uA give no figure of merit")
    return 1e12 * LOAD_CAPACITANCE * 1e-3 * droop_mv * 1e-6 * iq_ua / LOAD_STEP ** 2


def merit_line(values):
    """Table row of the figure of merit at each corner, from that corner's worst droop and current."""
    cells = []
    for corner in CORNERS:
        droop = values.get("step_full_droop", {}).get(corner)
        current = values.get("iq_full_corners", {}).get(corner)
        cells.append(f"{figure_of_merit(max(droop), max(current)):.3g}" if droop and current else "no value")
    return "| load-step figure of merit (ps) | | " + " | ".join(cells) + " | computed |"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    values_path = root / "build/signoff/colrail/spec/values.csv"
    if not values_path.is_file():
        sys.exit(f"no values from a signoff run at {values_path}")
    rows = load_rows(root / "signoff/colrail.limits.toml", root / "signoff/colrail.toml")
    values = load_values(values_path)
    print(table(rows, values))
    print(merit_line(values))


if __name__ == "__main__":
    main(sys.argv)
