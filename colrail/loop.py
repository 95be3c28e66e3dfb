"""Loop gains of the regulator and of its current limit, from Newton operating points seeded by settled starts."""

import re
import sys
from pathlib import Path

from colrail import post
from colrail.spice import environment, simulate
from colrail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# deck, the source that sets each point, the point of the seeding start, the points, and the post
RANGES = {
    "full": ("bench/loop_full.sp", "iload", "0.1m", post.LOADS_FULL, post.loop),
    "lp": ("bench/loop_lp.sp", "iload", "0.05m", post.LOADS_LP, post.loop),
    "limit": ("bench/loop_limit.sp", "vhold", "0", post.HOLDS_LIMIT, post.loop_limit),
}
LOAD_LOOP = re.compile(r"^foreach load .*$", re.MULTILINE)

# the transient start steps by up to 1 us: its end only seeds the Newton solution
SETTLE_CONTROL = """\
.control
set num_threads=1
optran 0 0 0 1u 150u 0
alter {source} dc = {load}
op
print all > loop_settled_{load}.txt
.endc
"""

NODE_NAME = re.compile(r"[A-Za-z_][\w.]*")


def split_deck(text):
    """Title, circuit and control block of a deck."""
    title, _, rest = text.partition("\n")
    start, end = rest.find(".control"), rest.find(".endc")
    if start < 0 or end < start:
        raise MeasureError("the deck has no .control block")
    circuit = rest[:start].replace(".include colrail_probe.spice", f".include {ROOT / 'bench' / 'colrail_probe.spice'}")
    return title, circuit, rest[start:end + len(".endc")]


def nodesets(path):
    """A .nodeset line for every node voltage of a `print all` listing."""
    if not path.is_file():
        raise MeasureError(f"the settled start wrote no {path.name}")
    voltages = []
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or "#" in name or not NODE_NAME.fullmatch(name):
            continue
        try:
            voltages.append(f"v({name})={float(value):.9g}")
        except ValueError as error:
            raise MeasureError(f"unreadable value in {path.name}: {line.strip()}") from error
    if len(voltages) < 20:
        raise MeasureError(f"{path.name} holds only {len(voltages)} node voltages")
    return "".join(f".nodeset {voltage}\n" for voltage in voltages)


def main(argv):
    if len(argv) != 2 or argv[1] not in RANGES:
        print(f"usage: python3 -m colrail.loop RANGE, with RANGE one of {', '.join(RANGES)}", file=sys.stderr)
        return 2
    deck, source, settle_load, loads, figures = RANGES[argv[1]]

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        includes = f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
        title, circuit, control = split_deck((ROOT / deck).read_text())

        if len(LOAD_LOOP.findall(control)) != 1:
            raise MeasureError(f"{deck} must step its loads in exactly one foreach loop")

        # Newton iteration rarely finds the operating point from scratch, so a transient start
        # settles the circuit at the lightest load, and its node voltages seed the first load's
        # Newton point. Each later load is seeded by the point before it, which lies closer than
        # the lightest: seeded from the lightest, the 3 mA point at ss_cold spent 77 s in gmin and
        # source stepping before it failed, and the 10 mA point needed gmin stepping at each of
        # its five operating points. Where the seed is too far off, the load gets a transient
        # start of its own.
        def settle(load):
            simulate(folder, f"{title}\n{includes}{circuit}{SETTLE_CONTROL.format(source=source, load=load)}\n.end\n",
                     f"loop_settle_{load}", newton_only=False)
            return nodesets(folder / f"loop_settled_{load}.txt")

        previous = settle(settle_load)
        for load in loads:
            one_load = LOAD_LOOP.sub(f"foreach load {load}", control)
            failures = []
            for seeds in (lambda: previous, lambda: settle(load)):
                try:
                    simulate(folder, f"{title}\n{includes}{seeds()}{circuit}{one_load}\n\n.end\n", f"loop_{load}")
                    break
                except MeasureError as error:
                    failures.append(str(error))
            else:
                raise MeasureError(f"no Newton operating point at load {load}: {'; then '.join(failures)}")
            previous = nodesets(folder / f"loop_{load}_nodes.txt")
        figures(loads)
    except MeasureError as error:
        print(f"loop_{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
