"""Merges the parallel fingers of an extracted cell into one device each, for fast simulation.

python3 -m colrail.fingers EXTRACTED MERGED

Magic extracts the pass array as 322 separate fingers, which tripled the time of every regulator
bench. With capacitance-only extraction the fingers of one device share every net, so one
instance with the summed width, nf and junction figures is the same circuit to the simulator.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    values = {}
    for token in text.split():
        name, _, value = token.partition("=")
        if not value:
            raise ValueError(f"unreadable device parameter {token!r}")
        values[name.lower()] = float(value)
    return values


def merge(lines):
    """The netlist with every group of MOS fingers on the same nets, model and length as one device."""
    groups, order, kept = {}, [], []
    for line in lines:
        found = MOS.match(line.strip())
        if not found:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        if values.get("nf", 1) != 1 or "m" in values:
            raise ValueError(f"{name} is not a single finger")
        # the source is the terminal on the bulk where there is one; the others keep the
        # orientation of their first finger
        if drain == bulk and source != bulk:
            drain, source = source, drain
        key = (model.lower(), gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "l": values["l"],
                           "nf": 0, **{field: 0.0 for field in SUMMED}}
            order.append(key)
        group = groups[key]
        group["nf"] += 1
        for field in SUMMED:
            group[field] += values.get(field, 0.0)

    devices = []
    for key in order:
        group = groups[key]
        figures = " ".join(f"{field}={group[field]:.6g}" for field in ("ad", "pd", "as", "ps"))
        devices.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {figures} "
                       f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']}")

    end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + devices + kept[end:], sum(groups[key]["nf"] for key in order), len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m colrail.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        merged, fingers, devices = merge(lines)
    except (OSError, ValueError, StopIteration) as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    merged.insert(1, f"* written by colrail/fingers.py from {source}: {fingers} fingers as {devices} devices")
    target.write_text("\n".join(merged) + "\n")
    print(f"{target}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
