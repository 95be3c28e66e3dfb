import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from colrail import blocks, bbgen_loop
from colrail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


# table writing, in ngspice's wrdata layout

def write_table(path, columns):
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    rows = np.column_stack(fields)
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# body-bias generator loop: one pole at 10 Hz, a DC gain of 2e4 and a delay

POLE = 10.0
DC_GAIN = 2e4
UNITY = POLE * math.sqrt(DC_GAIN**2 - 1)
DELAY = math.radians(20) / (2 * np.pi * UNITY)


def delayed_pole(freq):
    return DC_GAIN / (1 + 1j * freq / POLE) * np.exp(-2j * np.pi * freq * DELAY)


def known_gain_margin():
    at_180 = brentq(lambda f: math.atan(f / POLE) + 2 * math.pi * f * DELAY - math.pi, UNITY, 100 * UNITY)
    return -20 * math.log10(abs(delayed_pole(at_180)))


def test_loop_figures_known_answer():
    freq = np.logspace(0, 8, 1601)
    margin, unity, gain_margin = blocks.loop_figures(freq, delayed_pole(freq))
    assert margin == pytest.approx(180 - math.degrees(math.atan(UNITY / POLE)) - 20, abs=0.02)
    assert unity == pytest.approx(UNITY, rel=1e-3)
    assert gain_margin == pytest.approx(known_gain_margin(), abs=0.02)
    assert 13.0 < gain_margin < 13.1


def test_loop_figures_positive_feedback():
    freq = np.logspace(0, 8, 1601)
    with pytest.raises(MeasureError, match="positive feedback"):
        blocks.loop_figures(freq, -delayed_pole(freq))


OPERATING_POINT = {"v(vin)": 1.8, "v(vbn)": 0.42, "v(vbp)": 1.37, "v(xdut.rtop)": 0.617,
                   "v(xdut.rbot)": 0.002, "i(vin)": -2.08e-6, "i(v.xdut.vloop)": 1e-17}


def bbgen_folder(folder, gain, freq, **changes):
    point = dict(OPERATING_POINT, **changes)
    write_table(folder / "bbgen_op.txt", {"vin": [1.8], **{name: [value] for name, value in point.items()}})

    # an ideal unilateral loop: the gate draws no probe current
    zero = np.zeros_like(gain)
    write_table(folder / "bbgen_loop_v.txt", {"frequency": freq, "v(xdut.collector)": gain / (1 + gain),
                                              "i(v.xdut.vloop)": zero})
    write_table(folder / "bbgen_loop_i.txt", {"frequency": freq, "v(xdut.collector)": 1e5 / (1 + gain),
                                              "i(v.xdut.vloop)": zero})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bbgen_loop_figures(tmp_path, capsys):
    freq = np.logspace(0, 9, 361)
    bbgen_folder(tmp_path, delayed_pole(freq), freq)
    blocks.bbgen_loop(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["pm_deg"] == pytest.approx(70.0, abs=0.2)
    assert printed["ugf_khz"] == pytest.approx(1e-3 * UNITY, rel=5e-3)
    assert printed["gm_db"] == pytest.approx(known_gain_margin(), abs=0.1)
    assert printed["core_v"] == pytest.approx(0.615)
    assert printed["supply_ua"] == pytest.approx(2.08)


def test_bbgen_loop_no_phase_crossing(tmp_path, capsys):
    # a single pole never reaches -180 deg, so no gain margin may be printed
    freq = np.logspace(0, 9, 361)
    bbgen_folder(tmp_path, 1e3 / (1 + 1j * freq / 100), freq)
    blocks.bbgen_loop(tmp_path)
    text = capsys.readouterr().out
    assert "gm_db" not in figures(text)
    assert "stays above -180 deg" in text
    assert figures(text)["pm_deg"] == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("changes, message", [
    ({"v(xdut.rtop)": 0.001, "v(vbn)": 0.0, "v(vbp)": 1.8}, "not the running state"),
    ({"v(vbn)": 0.75}, "VBN"),
    ({"i(vin)": 1e-9}, "supply current"),
    ({"i(v.xdut.vloop)": 2e-9}, "not in a gate wire"),
])
def test_bbgen_loop_operating_point_faults(tmp_path, changes, message):
    freq = np.logspace(0, 9, 361)
    bbgen_folder(tmp_path, delayed_pole(freq), freq, **changes)
    with pytest.raises(MeasureError, match=message):
        blocks.bbgen_loop(tmp_path)


def test_bbgen_loop_missing_run(tmp_path):
    freq = np.logspace(0, 9, 361)
    bbgen_folder(tmp_path, delayed_pole(freq), freq)
    (tmp_path / "bbgen_loop_i.txt").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        blocks.bbgen_loop(tmp_path)


def test_bbgen_loop_garbled_run(tmp_path):
    freq = np.logspace(0, 9, 361)
    bbgen_folder(tmp_path, delayed_pole(freq), freq)
    path = tmp_path / "bbgen_loop_v.txt"
    path.write_text(path.read_text().replace("v(xdut.collector)", "v(xdut.pgate)"))
    with pytest.raises(MeasureError, match="no column"):
        blocks.bbgen_loop(tmp_path)


# body-bias generator loop: the split

SCHEMATIC = (ROOT / "netlist" / "colrail_bbgen.spice").read_text()

EXTRACTED = """\
* extracted
.subckt colrail_bbgen vin vss en_b enb_b vbn vbp
X3 vin pgate collector vin sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X6 sense collector vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X32 vss collector pgate vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58
+ as=0.145 ps=1.58 w=0.5 l=20
X9 collector rtop rbot vss sky130_fd_pr__npn_05v5_W1p00L2p00
Cw3 collector pgate 1.70684e-15
.ends colrail_bbgen
"""


def test_split_schematic():
    netlist, device = bbgen_loop.probed_netlist(SCHEMATIC)
    assert device == "xtransfer"
    ports, body = bbgen_loop.subcircuit(netlist, "colrail_bbgen")
    assert ports == ["vin", "vss", "en_b", "enb_b", "vbn", "vbp"]
    assert "xtransfer pgate collector_loop vss vss sky130_fd_pr__nfet_01v8" in netlist
    assert "vloop collector collector_loop dc 0 ac 0" in body
    assert "iloop vss collector dc 0 ac 0" in body

    # the sinks and sense devices keep collector on their gates
    gates = [bbgen_loop.element(line)[1][1] for line in body if line.startswith(("xsink", "xsense_n"))]
    assert gates == ["collector"] * 5


def test_split_extracted_with_swapped_terminals():
    netlist, device = bbgen_loop.probed_netlist(EXTRACTED)
    assert device == "x32"
    assert "x32 vss collector_loop pgate vss sky130_fd_pr__nfet_01v8" in netlist
    assert "cw3 collector pgate 1.70684e-15" in netlist


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("X32 vss collector pgate", "X32 vss collector rtop"), "found none"),
    (EXTRACTED.replace("Cw3 collector pgate 1.70684e-15",
                       "X33 pgate collector vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20"), "found x32, x33"),
    (EXTRACTED.replace("rbot vss", "collector_loop vss"), "already holds"),
    (EXTRACTED.replace(".ends colrail_bbgen", ""), "no complete subcircuit"),
])
def test_split_refuses(text, message):
    with pytest.raises(MeasureError, match=message):
        bbgen_loop.probed_netlist(text)


def test_check_split_catches_a_wrong_terminal():
    _, body = bbgen_loop.subcircuit(EXTRACTED, "colrail_bbgen")
    moved = bbgen_loop.split(body)
    assert bbgen_loop.check_split(body, moved) == "x32"

    # the same net moved onto a sense device's gate as well
    wrong = [line.replace("x6 sense collector", "x6 sense collector_loop") for line in moved]
    with pytest.raises(MeasureError, match="2 terminals"):
        bbgen_loop.check_split(body, wrong)

    # the drain moved in place of the gate
    wrong = [line.replace("x32 vss collector_loop pgate", "x32 vss collector collector_loop") for line in moved]
    with pytest.raises(MeasureError, match="terminal 2 of x32"):
        bbgen_loop.check_split(body, wrong)


# OTA tail boost: a synthetic FB triangle

HOLD = 50
RAMP = 1000
LOW_ON, LOW_OFF = -0.060, -0.058
HIGH_ON, HIGH_OFF = 0.023, 0.020


def triangle():
    fb = np.concatenate([
        np.zeros(HOLD),
        np.linspace(0, -0.1, RAMP + 1)[1:],
        np.linspace(-0.1, 0.1, 2 * RAMP + 1)[1:],
        np.linspace(0.1, -0.1, 2 * RAMP + 1)[1:],
        np.linspace(-0.1, 0, RAMP + 1)[1:],
        np.zeros(HOLD),
    ])
    return fb


def diode_node(fb, outward, on, off, rest=0.14, high=0.68):
    """A boost side's node that turns on past on and off before off, with a hysteresis band."""
    v = np.full(fb.size, rest)
    state = False
    for i, x in enumerate(fb):
        if not state and outward * x >= outward * on:
            state = True
        elif state and outward * x <= outward * off:
            state = False
        v[i] = high if state else rest

    # soften the edges so that crossings interpolate
    return np.convolve(np.pad(v, 1, mode="edge"), [0.25, 0.5, 0.25], mode="valid")


def boost_data(low=(LOW_ON, LOW_OFF), high=(HIGH_ON, HIGH_OFF), supply_after=54e-6, lag=0.0, boosted=0.0):
    fb = triangle()
    time = np.arange(fb.size) * 1e-4
    direction = np.sign(np.gradient(fb))
    out = np.where(fb + lag * direction > 0, 1.78, 0.04)
    supply = np.full(fb.size, 54e-6)
    supply[fb <= -0.09] += boosted
    supply[-HOLD:] = supply_after
    return {
        "time": time, "v(fb)": 0.9 + fb, "v(ref)": np.full(fb.size, 0.9), "v(out)": out,
        "v(vin)": np.full(fb.size, 1.8), "v(xdut.ya)": diode_node(fb, -1, *low),
        "v(xdut.xb)": diode_node(fb, 1, *high), "i(vin)": -supply,
    }


def test_ramps_of_the_triangle():
    fb = triangle()
    runs = blocks.ramps(fb)
    assert [direction for _, _, direction in runs] == [-1, 1, -1, 1]
    assert [fb[end] for _, end, _ in runs] == pytest.approx([-0.1, 0.1, -0.1, 0.0])
    assert HOLD - 1 <= runs[0][0] <= HOLD
    assert fb.size - HOLD - 1 <= runs[-1][1] <= fb.size - HOLD


def test_ramps_ignore_a_kick():
    fb = triangle()
    kick = HOLD + 3 * RAMP + 500
    fb[kick:kick + 3] += 0.002
    fb[kick + 3:kick + 6] -= 0.002
    assert [direction for _, _, direction in blocks.ramps(fb)] == [-1, 1, -1, 1]


def test_ramps_never_moving():
    with pytest.raises(MeasureError, match="never leaves"):
        blocks.ramps(np.zeros(10))


@pytest.mark.parametrize("rising, at_one, at_half", [(True, 0.25, 0.125), (False, 0.75, 0.875)])
def test_crossings_interpolate(rising, at_one, at_half):
    x = np.linspace(0, 1, 5)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert blocks.crossings(x, v, 1.0, rising) == pytest.approx([at_one])
    assert blocks.crossings(x, v, 0.5, rising) == pytest.approx([at_half])


@pytest.mark.parametrize("outward, on, off", [(-1, LOW_ON, LOW_OFF), (1, HIGH_ON, HIGH_OFF)])
def test_boost_side_known_hysteresis(outward, on, off):
    fb = triangle()
    v = diode_node(fb, outward, on, off)
    rise, points = blocks.boost_side(fb, v, blocks.ramps(fb), outward, 0.14)
    assert rise == pytest.approx(0.54)
    assert len(points) == (2 if outward < 0 else 1)
    for found_on, found_off, hysteresis in points:
        assert found_on == pytest.approx(on, abs=1e-4)
        assert found_off == pytest.approx(off, abs=1e-4)
        assert hysteresis == pytest.approx(abs(off - on), abs=2e-4)


def test_boost_side_turns_off_beyond_turn_on():
    # off farther from balance than on reads as negative hysteresis
    fb = triangle()
    rising = np.gradient(fb) > 0
    v = np.where((rising & (fb >= 0.023)) | (~rising & (fb >= 0.025)), 0.68, 0.14)
    _, points = blocks.boost_side(fb, v, blocks.ramps(fb), 1, 0.14)
    assert points[0][:2] == pytest.approx((0.023, 0.025), abs=1e-4)
    assert points[0][2] == pytest.approx(-0.002, abs=1e-4)


def test_boost_side_latched():
    fb = triangle()
    v = diode_node(fb, -1, LOW_ON, 1.0)
    with pytest.raises(MeasureError, match="latched"):
        blocks.boost_side(fb, v, blocks.ramps(fb), -1, 0.14)


def test_boost_side_never_on_ignores_a_kick():
    fb = triangle()
    v = np.full(fb.size, 0.14)
    v[HOLD + 120:HOLD + 200] = 0.30
    rise, points = blocks.boost_side(fb, v, blocks.ramps(fb), -1, 0.14)
    assert rise == pytest.approx(0.0)
    assert points == []


def run_boost(tmp_path, monkeypatch, capsys, full, lp):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "ota_boost_full.txt", full)
    write_table(tmp_path / "ota_boost_lp.txt", lp)
    blocks.ota_boost()
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("order", [1, -1])
def test_ota_boost_worst_of_sides_and_ranges(tmp_path, monkeypatch, capsys, order):
    wide = boost_data(low=(-0.060, -0.055))
    narrow = boost_data(high=(0.023, 0.022), supply_after=54.27e-6)
    full, lp = [wide, narrow][::order]
    printed = run_boost(tmp_path, monkeypatch, capsys, full, lp)
    assert printed["hysteresis_mv"] == pytest.approx(5.0, abs=0.2)
    assert printed["shift_pct"] == pytest.approx(0.5, rel=1e-3)
    label = "full" if order == 1 else "lp"
    assert printed[f"{label}_low_hysteresis_mv"] == pytest.approx(5.0, abs=0.2)
    assert printed[f"{label}_high_hysteresis_mv"] == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_ota_boost_peak_current(tmp_path, monkeypatch, capsys, order):
    full, lp = [boost_data(boosted=40e-6), boost_data(boosted=108e-6)][::order]
    printed = run_boost(tmp_path, monkeypatch, capsys, full, lp)
    assert printed["peak_ratio"] == pytest.approx(3.0, rel=1e-3)
    assert printed["full_peak_ratio"] == pytest.approx(94 / 54 if order == 1 else 3.0, rel=1e-3)


def test_ota_boost_low_shift_reads_positive(tmp_path, monkeypatch, capsys):
    printed = run_boost(tmp_path, monkeypatch, capsys, boost_data(supply_after=53.46e-6), boost_data())
    assert printed["full_shift_pct"] == pytest.approx(1.0, rel=1e-3)


def test_ota_boost_balance_is_taken_at_balance(tmp_path, monkeypatch, capsys):
    # OUT already moves a tenth of a mV off balance, and the current with it
    moved = boost_data()
    moved["i(vin)"][HOLD:HOLD + 5] = -60e-6
    moved["i(vin)"][-HOLD - 5:-HOLD] = -60e-6
    printed = run_boost(tmp_path, monkeypatch, capsys, moved, boost_data())
    assert printed["full_balance_ua"] == pytest.approx(54.0)
    assert printed["full_shift_pct"] == pytest.approx(0.0)


def test_ota_boost_too_fast(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="too fast"):
        run_boost(tmp_path, monkeypatch, capsys, boost_data(lag=0.002), boost_data())


def test_ota_boost_no_side_on(tmp_path, monkeypatch, capsys):
    dead = boost_data()
    dead["v(xdut.ya)"] = np.full(dead["time"].size, 0.14)
    dead["v(xdut.xb)"] = np.full(dead["time"].size, 0.11)
    with pytest.raises(MeasureError, match="neither side"):
        run_boost(tmp_path, monkeypatch, capsys, boost_data(), dead)


def test_ota_boost_short_excursion(tmp_path, monkeypatch, capsys):
    short = boost_data()
    short["v(fb)"] = 0.9 + 0.5 * (short["v(fb)"] - 0.9)
    with pytest.raises(MeasureError, match="short of"):
        run_boost(tmp_path, monkeypatch, capsys, short, boost_data())


def test_ota_boost_missing_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "ota_boost_full.txt", boost_data())
    with pytest.raises(MeasureError, match="no such table"):
        blocks.ota_boost()


def test_ota_boost_garbled_column(tmp_path, monkeypatch, capsys):
    garbled = boost_data()
    garbled["v(xdut.xa)"] = garbled.pop("v(xdut.xb)")
    with pytest.raises(MeasureError, match="no column"):
        run_boost(tmp_path, monkeypatch, capsys, garbled, boost_data())
