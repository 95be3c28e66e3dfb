import pytest

from colrail import loop
from colrail.measure import MeasureError

DECK = """* title line
.include colrail_probe.spice
xdut vin 0 vout vref ibias en lp colrail_probe
.control
op
.endc
.end
"""


def listing(count, extra=""):
    lines = [f"xdut.node{i} = {0.1 * i:.4e}" for i in range(count)]
    return "\n".join(lines) + "\n" + extra


def test_deck_parts():
    title, circuit, control = loop.split_deck(DECK)
    assert title == "* title line"
    assert circuit.startswith(f".include {loop.ROOT / 'bench' / 'colrail_probe.spice'}\n")
    assert "xdut vin" in circuit and ".control" not in circuit
    assert control == ".control\nop\n.endc"


def test_deck_without_control():
    with pytest.raises(MeasureError, match="no .control block"):
        loop.split_deck("* title\nr1 a 0 1k\n.end\n")


def test_nodesets_keep_voltages_and_drop_branches(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text(listing(25, "v.xdut.vprobe#branch = 4.3e-07\nvin#branch = -1.0e-03\nvout = 1.2994259311e+00\n"))
    text = loop.nodesets(path)
    assert ".nodeset v(vout)=1.29942593\n" in text
    assert ".nodeset v(xdut.node3)=0.3\n" in text
    assert "branch" not in text
    assert text.count(".nodeset") == 26


def test_nodesets_of_a_garbled_listing(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text(listing(25, "vout = 1.2x\n"))
    with pytest.raises(MeasureError, match="unreadable value"):
        loop.nodesets(path)


def test_nodesets_of_a_short_or_missing_listing(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text(listing(5))
    with pytest.raises(MeasureError, match="only 5 node voltages"):
        loop.nodesets(path)
    with pytest.raises(MeasureError, match="wrote no"):
        loop.nodesets(tmp_path / "absent.txt")
