"""Runs each block's benches once at the crossings in crossings/, and writes signoff's verdicts into doc/."""

import argparse
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the shortest bench of each row group, by configuration
BENCHES = {
    "colrail": ["function", "accuracy_full", "accuracy_lp", "step_full", "step_lp", "loop_full", "loop_lp",
                "startup_full", "startup_lp", "bbgen_startup", "range_change", "supply_step", "short", "limit",
                "loop_limit", "uvlo"],
    "colrail_ota": ["ota_boost"],
    "colrail_bbgen": ["bbgen_loop"],
}


def crossing_corners(config):
    with open(ROOT / "crossings" / f"{config}.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(config, bench, corners, schematic, log_folder):
    """One bench at every crossing, one after another, since one tree runs a bench at one corner at a time."""
    tables = []
    table = ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / "table.md"
    for corner in corners:
        command = ["signoff", "sim", f"crossings/{config}.toml", bench, "--corner", corner, "--samples", "0"]
        if schematic:
            command.append("--schematic")
        table.unlink(missing_ok=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (log_folder / f"{config}.{bench}.{corner}.log").write_text(result.stdout + result.stderr)

        # signoff sim exits 1 when a row is missed, with every figure still in its table
        if result.returncode not in (0, 1) or not table.is_file():
            tables.append((corner, None, f"run failed (exit {result.returncode}), see its log"))
            continue
        tables.append((corner, table.read_text().splitlines()[2:], None))
    return config, bench, tables


def table_rows(config, bench, tables):
    for corner, lines, failure in tables:
        if failure:
            yield f"| {config} | {bench} | | {corner} | | | {failure} |"
            continue
        if not lines:
            yield f"| {config} | {bench} | | {corner} | | | no row is judged at this corner |"
        for line in lines:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            row, limit, worst, unit, _, _, _, status = cells
            yield f"| {config} | {bench} | {row} | {corner} | {limit} {unit} | {worst} | {status} |"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn cells' schematics")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--configs", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    options = parser.parse_args(argv[1:])

    netlist = "schematic" if options.schematic else "extracted"
    log_folder = ROOT / "build" / "crossings" / netlist
    log_folder.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    jobs = [(config, bench, crossing_corners(config)) for config in options.configs for bench in BENCHES[config]]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: simulate(*job, options.schematic, log_folder), jobs))

    core = ("the schematics of every block" if options.schematic else
            "colrail_ota and colrail_bbgen extracted from build/gds (capacitance only), the other blocks as schematics")
    lines = [
        f"# Crossings, {netlist} core",
        "",
        f"Written by `python3 -m colrail.crossings{' --schematic' if options.schematic else ''}` (make crossings) "
        f"at commit {commit} on {datetime.date.today().isoformat()}, with {core}. Each row is the verdict that "
        "`signoff sim` printed for one bench at one crossing of crossings/, with no mismatch. Logs are in "
        f"build/crossings/{netlist}/.",
        "",
        "| Configuration | Bench | Row | Corner | Limit | Worst | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.extend(table_rows(*result))
    out = ROOT / "doc" / f"crossings_{netlist}.md"
    out.write_text("\n".join(lines) + "\n")

    failed = [line for line in lines if "run failed" in line]
    print(f"wrote {out.relative_to(ROOT)}; {len(failed)} run(s) failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
