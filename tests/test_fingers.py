from pathlib import Path

import pytest

from colrail import fingers

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def test_fingers_of_one_device_become_one():
    merged, count, devices = fingers.merge(CASE.read_text().splitlines())
    assert (count, devices) == (5, 2)
    mos = [line for line in merged if "fet" in line]
    assert mos[0].startswith("X0 vout gate mid vbp sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=10 l=0.15 nf=2")
    assert mos[1].startswith("X2 mid gate vin vin sky130_fd_pr__pfet_01v8 ad=2.1 pd=15.84 as=2.1 ps=15.84 w=15 l=0.15 nf=3")


def test_other_lines_are_kept_in_place():
    merged, _, _ = fingers.merge(CASE.read_text().splitlines())
    assert "X5 rzc vout sky130_fd_pr__cap_mim_m3_1 l=45 w=45" in merged
    assert "Cw0 gate mid 1e-15" in merged
    assert merged[-1] == ".ends cell"


def test_a_multi_finger_device_is_refused():
    with pytest.raises(ValueError, match="not a single finger"):
        fingers.merge(["X0 d g s b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2", ".ends"])


def test_a_garbled_parameter_is_refused():
    with pytest.raises(ValueError, match="unreadable"):
        fingers.merge(["X0 d g s b sky130_fd_pr__pfet_01v8 w=10 l", ".ends"])
