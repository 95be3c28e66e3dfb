"""Loop gain of the body-bias generator, with Tian's probes in the gate of its transfer device."""

import re
import sys
from pathlib import Path

from colrail import blocks
from colrail.measure import MeasureError
from colrail.spice import environment, simulate

CELL = "colrail_bbgen"
ROOT = Path(__file__).resolve().parent.parent

# the loop is broken at the gate of the one MOS from collector to pgate; extraction may swap
# a MOS's drain and source, so pgate may be either
GATE_NET = "collector"
DRAIN_NET = "pgate"
SPLIT_NET = "collector_loop"

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_")


# netlist reading

def logical_lines(text):
    """Physical lines joined at '+' continuations, with comments dropped and case folded."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$|;", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def element(line):
    """Name, nodes, model and parameters of an element line; two-terminal elements keep their value as model."""
    tokens = line.split()
    name = tokens[0]
    if name[0] in "crlvid":
        return name, tokens[1:3], " ".join(tokens[3:]), []
    if name[0] not in "xmq":
        raise MeasureError(f"unexpected element {name} in the netlist")
    plain = [i for i, token in enumerate(tokens) if "=" not in token]
    model_at = plain[-1]
    return name, tokens[1:model_at], tokens[model_at], tokens[model_at + 1:]


def subcircuit(text, cell):
    """Ports and element lines of one .subckt."""
    ports, body = None, []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == cell:
            if ports is not None:
                raise MeasureError(f"the netlist defines {cell} twice")
            ports = tokens[2:]
        elif ports is not None and tokens[0] == ".ends":
            return ports, body
        elif ports is not None:
            if tokens[0].startswith("."):
                raise MeasureError(f"unexpected {tokens[0]} inside {cell}")
            body.append(line)
    raise MeasureError(f"the netlist holds no complete subcircuit {cell}")


def nets(body):
    return {node for line in body for node in element(line)[1]}


# loop split

def transfer_devices(body):
    """Indices of the MOS lines whose gate is collector and whose drain or source is pgate."""
    found = []
    for index, line in enumerate(body):
        name, nodes, model, _ = element(line)
        if name[0] in "xm" and MOS_MODEL.match(model) and len(nodes) == 4:
            if nodes[1] == GATE_NET and DRAIN_NET in (nodes[0], nodes[2]):
                found.append(index)
    return found


def split(body):
    """The body with the transfer device's gate moved to SPLIT_NET."""
    if SPLIT_NET in nets(body):
        raise MeasureError(f"the netlist already holds a net {SPLIT_NET}")
    found = transfer_devices(body)
    if len(found) != 1:
        names = ", ".join(element(body[i])[0] for i in found) or "none"
        raise MeasureError(f"expected one MOS from {DRAIN_NET} with gate {GATE_NET}, found {names}")

    index = found[0]
    name, nodes, model, parameters = element(body[index])
    nodes[1] = SPLIT_NET
    moved = list(body)
    moved[index] = " ".join([name] + nodes + [model] + parameters)
    return moved


def check_split(before, after):
    """Raises unless exactly one terminal changed, the transfer device's gate, from collector to SPLIT_NET."""
    if len(before) != len(after):
        raise MeasureError(f"the split changed the element count from {len(before)} to {len(after)}")

    changes = []
    for old, new in zip(before, after):
        old_name, old_nodes, old_model, old_parameters = element(old)
        new_name, new_nodes, new_model, new_parameters = element(new)
        if (old_name, old_model, old_parameters) != (new_name, new_model, new_parameters):
            raise MeasureError(f"the split changed {old_name} beyond its nodes")
        if len(old_nodes) != len(new_nodes):
            raise MeasureError(f"the split changed the node count of {old_name}")
        changes += [(old_name, position, a, b)
                    for position, (a, b) in enumerate(zip(old_nodes, new_nodes)) if a != b]

    if len(changes) != 1:
        raise MeasureError(f"the split moved {len(changes)} terminals, not one: {changes}")
    name, position, old_net, new_net = changes[0]
    index = [element(line)[0] for line in before].index(name)
    if index not in transfer_devices(before) or position != 1 or (old_net, new_net) != (GATE_NET, SPLIT_NET):
        raise MeasureError(f"the split moved terminal {position} of {name} from {old_net} to {new_net}")

    users = [element(line)[0] for line in after if SPLIT_NET in element(line)[1]]
    if users != [name]:
        raise MeasureError(f"{SPLIT_NET} reaches {users}, not {name} alone")
    if GATE_NET not in nets(after):
        raise MeasureError(f"{GATE_NET} vanished in the split")
    return name


def probed_netlist(text):
    ports, body = subcircuit(text, CELL)
    moved = split(body)
    device = check_split(body, moved)

    # Tian's probes: + of the voltage probe and the injected current on the driving side
    probes = [
        f"vloop {GATE_NET} {SPLIT_NET} dc 0 ac 0",
        f"iloop {ports[1]} {GATE_NET} dc 0 ac 0",
    ]
    lines = [f".subckt {CELL} {' '.join(ports)}"] + moved + probes + [".ends"]
    return "\n".join(lines) + "\n", device


# deck

DECK = """\
* Colrail body-bias generator loop gain, Tian probes at the transfer gate
.include {header}
.include {netlist}
.include {wells}

xdut vin 0 en_b enb_b vbn vbp colrail_bbgen
xwells vin 0 vbn vbp colrail_wells

* supply and enable
Vin vin 0 {{vdd}}
Ren vin en_b 1k
Renb enb_b 0 1k

* drain halves on VBN and VBP
* The next stage's drain halves load VBN and VBP through their bodies. The terminal levels
* are estimates of the regulator at light load, each held by an ideal source.
Vn_drain n_drain 0 0.6
Vn_source n_source 0 0.05
xmn1d n_drain n_drain n_source vbn sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=0 pd=10.58 ps=0
xmn2d n_drain n_drain n_source vbn sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=0 pd=10.58 ps=0
xmtand n_drain n_drain n_source vbn sky130_fd_pr__nfet_01v8 l=1 w=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
xmtbnd n_drain n_drain n_source vbn sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0 pd=2.58 ps=0
Vp_drain p_drain 0 {{vdd-0.75}}
Vp_source p_source 0 {{vdd-0.15}}
xmp1d p_drain p_drain p_source vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmp2d p_drain p_drain p_source vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmp3d p_drain p_drain p_source vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmp4d p_drain p_drain p_source vbp sky130_fd_pr__pfet_01v8 l=1 w=60 nf=6 ad=8.7 as=0 pd=61.74 ps=0
xmtad p_drain p_drain p_source vbp sky130_fd_pr__pfet_01v8 l=1 w=12 nf=2 ad=1.74 as=0 pd=12.58 ps=0
xmtbd p_drain p_drain p_source vbp sky130_fd_pr__pfet_01v8 l=1 w=6 nf=1 ad=1.74 as=0 pd=12.58 ps=0
Vpass_drain pass_drain 0 1.3
Vpass_gate pass_gate 0 {{vdd-0.6}}
Vpass_source pass_source 0 {{vdd-0.02}}
xmpd pass_drain pass_gate pass_source vbp sky130_fd_pr__pfet_01v8 l=0.15 w=800 nf=160 ad=116 as=0 pd=846.4 ps=0

* wire loads of the top level
Cw_vbn vbn 0 20f
Cw_vbp vbp 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save vin vbn vbp xdut.rtop xdut.rbot xdut.collector v.xdut.vloop#branch vin#branch
op
wrdata bbgen_op.txt v(vin) v(vbn) v(vbp) v(xdut.rtop) v(xdut.rbot) i(vin) i(v.xdut.vloop)

alter @v.xdut.vloop[acmag] = 1
ac dec 40 1 1g
wrdata bbgen_loop_v.txt v(xdut.collector) i(v.xdut.vloop)
alter @v.xdut.vloop[acmag] = 0

alter @i.xdut.iloop[acmag] = 1
ac dec 40 1 1g
wrdata bbgen_loop_i.txt v(xdut.collector) i(v.xdut.vloop)
.endc

.end
"""

def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        source = Path(environment("SIGNOFF_NETLIST"))
        if not source.is_file():
            raise MeasureError(f"no netlist at {source}")

        netlist, device = probed_netlist(source.read_text())
        print(f"loop broken at the gate of {device}")
        probed = folder / f"{CELL}_probed.spice"
        probed.write_text(netlist)

        deck = DECK.format(header=header, netlist=probed, wells=ROOT / "netlist" / "colrail_wells.spice")
        simulate(folder, deck, "bbgen_loop")
        blocks.bbgen_loop(folder)
    except MeasureError as error:
        print(f"bbgen_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
