import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from colrail import measure, post
from colrail.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PROBE_NETS = {"gate_ota": "gate", "gate_ff": "gate", "fb_div": "fb", "gate_lim": "gate"}
PROBE_SOURCES = {
    "vprobe": ["vprobe", "gate_ota", "gate", "dc", "0", "ac", "0"],
    "iprobe": ["iprobe", "vss", "gate_ota", "dc", "0", "ac", "0"],
    "vfbprobe": ["vfbprobe", "fb_div", "fb", "dc", "0", "ac", "0"],
    "ifbprobe": ["ifbprobe", "vss", "fb_div", "dc", "0", "ac", "0"],
    "vffprobe": ["vffprobe", "gate_ff", "gate_ota", "dc", "0"],
    "vlimprobe": ["vlimprobe", "gate_lim", "gate", "dc", "0", "ac", "0"],
    "ilimprobe": ["ilimprobe", "vss", "gate_lim", "dc", "0", "ac", "0"],
}


# netlist reading

def subcircuit(path, name):
    """Ports and element lines, as lower-case token lists, of one .subckt in a file."""
    if not path.is_file():
        raise AssertionError(f"{path} is missing")

    lines = []
    for raw in path.read_text().lower().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    ports, body = None, []
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            ports = tokens[2:]
        elif ports is not None and tokens[0] == ".ends":
            return ports, body
        elif ports is not None:
            body.append(tokens)
    raise AssertionError(f"{path} holds no complete subcircuit {name}")


def top_level():
    return subcircuit(ROOT / "netlist" / "colrail.spice", "colrail")


def probe_level():
    return subcircuit(ROOT / "bench" / "colrail_probe.spice", "colrail_probe")


# loop probe against the top level

def test_probe_has_the_top_level_ports():
    assert probe_level()[0] == top_level()[0]


def test_probe_keeps_every_top_level_line():
    _, top = top_level()
    _, probe = probe_level()
    kept = [[PROBE_NETS.get(token, token) for token in line] for line in probe if line[0] not in PROBE_SOURCES]
    assert sorted(kept) == sorted(top)


def test_probe_sources():
    _, probe = probe_level()
    sources = {line[0]: line for line in probe if line[0] in PROBE_SOURCES}
    assert sources == PROBE_SOURCES


def test_probe_nets_sit_on_the_broken_wires():
    # renaming back cannot tell which side of the break each instance is on, so check it here
    _, probe = probe_level()
    users = {net: [line for line in probe if net in line and line[0] not in PROBE_SOURCES] for net in PROBE_NETS}

    # colrail_ota ports: vin vss ref fb out ...; colrail_ff: vin vss ibias gate ...;
    # colrail_divider ports: vout fb vss
    drivers = {line[-1]: line for line in users["gate_ota"]}
    assert sorted(drivers) == ["colrail_ota"]
    assert drivers["colrail_ota"].index("gate_ota") == 5

    # the feedforward reaches the OTA's side only through its current probe
    assert [line[-1] for line in users["gate_ff"]] == ["colrail_ff"]
    assert users["gate_ff"][0].index("gate_ff") == 4
    assert len(users["fb_div"]) == 1
    assert users["fb_div"][0][-1] == "colrail_divider"
    assert users["fb_div"][0].index("fb_div") == 2

    # colrail_ilim ports: vin vss ibias isense gate en_b
    assert len(users["gate_lim"]) == 1
    assert users["gate_lim"][0][-1] == "colrail_ilim"
    assert users["gate_lim"][0].index("gate_lim") == 5


def test_probe_of_a_missing_file(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        subcircuit(tmp_path / "absent.spice", "colrail")


def test_every_post_command_names_a_bench():
    config = tomllib.loads((ROOT / "signoff" / "colrail.toml").read_text())
    commands = [bench["post"] for bench in config["bench"] if "post" in bench]
    assert commands
    for command in commands:
        match = re.fullmatch(r"python3 -m colrail\.post (\w+)", command)
        assert match and match.group(1) in post.BENCHES, command


# run folders written as ngspice wrdata would

def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """Runs one bench's post on files written into a fresh run folder; returns name -> list of values."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def call(bench):
        capsys.readouterr()
        post.BENCHES[bench]()
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            if re.fullmatch(r"\w+ = \S+", line):
                name, value = line.split(" = ")
                figures.setdefault(name, []).append(float(value))
        return figures

    call.folder = tmp_path
    return call


def running_bias(vin, vbn=0.42):
    """Body-bias generator columns of a running generator, for each VIN sample."""
    vin = np.asarray(vin, dtype=float)
    return {
        "v(vin)": vin,
        "v(xdut.vbn)": np.full_like(vin, vbn),
        "v(xdut.vbp)": vin - 0.42,
        "v(xdut.xbbgen.rtop)": np.full_like(vin, 0.62),
        "v(xdut.xbbgen.rbot)": np.zeros_like(vin),
    }


def write_operating_point(path, vout=1.30, vbn=0.42, gate_current=20e-12, fb=0.9003, feedforward=50e-9):
    write_table(path, {"v(vout)": [vout]} | running_bias([1.8], vbn)
                | {"i(v.xdut.vprobe)": [gate_current], "v(vref)": [0.9], "v(xdut.fb_div)": [fb],
                   "i(v.xdut.vffprobe)": [feedforward], "v(xdut.gate_ota)": [0.9]})


# helpers

def test_mean_of_a_ramp():
    t = np.linspace(0, 10, 11)
    assert post.mean(t, t, 2, 6) == pytest.approx(4)
    assert post.mean(t, t, 2.5, 6.5) == pytest.approx(4.5)
    assert post.mean(t, 3 * t, 0, 10) == pytest.approx(15)


def test_mean_outside_the_record():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="outside the record"):
        post.mean(t, t, 5, 12)


def test_crossing():
    t = np.linspace(0, 4, 5)
    v = np.array([0, 1, 0, 1, 2])
    assert post.crossing(t, v, 0.5) == pytest.approx(0.5)
    assert post.crossing(t, v, 1.5) == pytest.approx(3.5)
    with pytest.raises(MeasureError, match="never rises through 3"):
        post.crossing(t, v, 3)


def test_load_labels():
    assert [post.load_label(load) for load in post.LOADS_FULL] == ["0ua", "100ua", "300ua", "1000ua", "3000ua", "10000ua"]
    assert [post.load_label(load) for load in post.LOADS_LP] == ["0ua", "50ua", "100ua", "300ua", "1000ua"]


# benches

def test_function(run):
    t = np.arange(0, 200.05e-6, 0.1e-6)
    vout = np.full_like(t, 1.30)
    vout[(t >= 75e-6) & (t <= 90e-6)] = 1.287
    # between the last load change and the range change nothing is judged
    vout[(t > 121e-6) & (t < 125e-6)] = 1.0
    write_table(run.folder / "function.txt", {"time": t, "v(vout)": vout})

    figures = run("function")
    assert figures["vout_err_pct"] == [pytest.approx(1.0)]
    assert figures["vout_5ma_v"] == [pytest.approx(1.287)]
    assert figures["vout_lp_v"] == [pytest.approx(1.30)]


def staircase(span, fault=None):
    """An accuracy record on the staircase of post; fault = (step, level, column, value)."""
    loads = post.STAIRCASES[span][0]
    ends = np.array([end for *_, end in post.staircase_ends(span)])
    t = np.arange(0, ends[-1] + 1e-9, 0.5e-6)
    index = np.clip(np.searchsorted(ends, t, side="right"), 0, len(ends) - 1)
    step, level = index // len(loads), index % len(loads)
    columns = {"time": t, "v(vout)": np.full_like(t, 1.30)} | running_bias(post.SUPPLIES[0] + 0.05 * step)
    if fault:
        where = (step == fault[0]) & (level == fault[1]) & (t > 20e-6)
        columns[fault[2]] = np.where(where, fault[3], columns[fault[2]])
    return columns


def pwl_corners(deck, source):
    """(time, value) corners of a pwl source in a deck, with {vdd} left out."""
    text = (ROOT / "bench" / deck).read_text().replace("\n+", " ")
    body = re.search(rf"^{source} .*?pwl\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    return [(float(time.rstrip("u")) * 1e-6, value) for time, value in zip(body[::2], body[1::2])]


@pytest.mark.parametrize("span", ["full", "lp"])
def test_accuracy_decks_step_vin_where_post_expects(span):
    loads, first, later = post.STAIRCASES[span]
    length = first + (len(loads) - 1) * later
    rises = pwl_corners(f"accuracy_{span}.sp", "Vin")[4::2]
    assert [float(value) for _, value in rises] == post.SUPPLIES[1:]
    assert [time for time, _ in rises] == pytest.approx([20e-6 + step * length + 1e-6 for step in range(1, 8)])
    pattern = pwl_corners(f"accuracy_{span}.sp", "Vpattern")
    assert pattern[-1][0] == pytest.approx(length)
    starts = [time for time, _ in pattern[1:-2:2]]
    assert starts == pytest.approx([first + level * later for level in range(len(loads) - 1)])


def test_accuracy_full(run):
    write_table(run.folder / "accuracy.txt", staircase("full", (7, 6, "v(vout)", 1.274)))
    figures = run("accuracy_full")
    assert figures["err_pct"] == [pytest.approx(2.0)]
    assert figures["vout_min_v"] == [pytest.approx(1.274)]
    assert figures["vout_max_v"] == [pytest.approx(1.30)]


def test_accuracy_worst_level_is_named(run, capsys):
    write_table(run.folder / "accuracy.txt", staircase("lp", (2, 0, "v(vout)", 1.313)))
    capsys.readouterr()
    post.accuracy_lp()
    assert "worst error at 1.70 V and 0.05 mA" in capsys.readouterr().out


def test_accuracy_with_the_generator_off(run):
    # the zero-current state regulates too, so only the generator's levels show it
    write_table(run.folder / "accuracy.txt", staircase("lp", (3, 4, "v(xdut.vbn)", 0.01)))
    with pytest.raises(MeasureError, match=r"off at 2\d point\(s\), first at 10\d\d us: VBN = 0.01 V"):
        run("accuracy_lp")


def test_accuracy_on_another_staircase(run):
    columns = staircase("lp")
    columns["v(vin)"] = columns["v(vin)"] + 0.01
    write_table(run.folder / "accuracy.txt", columns)
    with pytest.raises(MeasureError, match="VIN is 1.610 V where the staircase expects 1.60 V"):
        run("accuracy_lp")


def dropout_record(fall=1.40):
    """VOUT 200 mV under VIN below 1.50 V; the lockout trips as VIN falls through fall."""
    t = np.arange(0, 1540.01e-6, 1e-6)
    vin = np.interp(t, [0, 40e-6, 1540e-6], [1.95, 1.95, 1.2])
    vout = np.minimum(1.30, vin - 0.2)
    enok = np.where(vin >= fall, vin, 0.0)
    return {"time": t, "v(vout)": vout, "v(xdut.gate)": vin - 1.0, "v(xdut.enok)": enok} | running_bias(vin)


def test_dropout(run):
    write_table(run.folder / "dropout.txt", dropout_record())
    figures = run("dropout")
    assert figures["dropout_mv"] == [pytest.approx(200, abs=0.1)]
    assert figures["vin_dropout_v"] == [pytest.approx(1.487, abs=1e-4)]
    assert figures["gate_v"] == [pytest.approx(0.487, abs=1e-4)]
    assert figures["enok_at_dropout_v"] == [pytest.approx(1.487, abs=1e-4)]


def test_dropout_with_the_lockout_tripped(run):
    write_table(run.folder / "dropout.txt", dropout_record(fall=1.55))
    with pytest.raises(MeasureError, match=r"lockout trips at VIN = 1.5\d\d V, above the dropout point"):
        run("dropout")


@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_step(run, rise_tau, fall_tau):
    # 100 mV droop recovering to 1.29 V, then 80 mV above 1.29 V decaying to 1.30 V
    t = np.arange(0, 70.001e-6, 10e-9)
    vout = np.where(t <= 20e-6, 1.30, 1.29 - 0.09 * np.exp(-(t - 20e-6) / rise_tau))
    vout = np.where(t <= 45e-6, vout, 1.30 + 0.07 * np.exp(-(t - 45e-6) / fall_tau))
    write_table(run.folder / "step.txt", {"time": t, "v(vout)": vout} | running_bias(np.full_like(t, 1.8)))

    figures = run("step_full")
    settle_rise = rise_tau * math.log(0.09 / 0.013)
    settle_fall = fall_tau * math.log(0.07 / 0.013)
    assert figures["droop_mv"] == [pytest.approx(100, abs=1.0)]
    assert figures["peak_mv"] == [pytest.approx(80, abs=1.0)]
    assert figures["settle_rise_us"] == [pytest.approx(1e6 * settle_rise, rel=0.01)]
    assert figures["settle_fall_us"] == [pytest.approx(1e6 * settle_fall, rel=0.01)]
    assert figures["settle_us"] == [pytest.approx(1e6 * max(settle_rise, settle_fall), rel=0.01)]


def startup_record(rise_time, overshoot, tau, end=70e-6):
    """EN at 5 us; VOUT rises linearly to 1.30 V plus the overshoot, then decays to 1.30 V."""
    t = np.arange(0, end + 1e-9, 10e-9)
    en = np.interp(t, [0, 5e-6, 5.01e-6, 1], [0, 0, 1.8, 1.8])
    peak_time = 5e-6 + rise_time
    vout = np.where(t <= peak_time, np.interp(t, [0, 5e-6, peak_time], [0, 0, 1.30 * (1 + overshoot)]),
                    1.30 + 1.30 * overshoot * np.exp(-(t - peak_time) / tau))
    settle = peak_time + tau * math.log(100 * overshoot) - 5.005e-6
    return {"time": t, "v(vin)": np.full_like(t, 1.8), "v(en)": en, "v(vout)": vout}, settle


def ramp_record(peak, tau):
    t = np.arange(0, 160.001e-6, 50e-9)
    vin = np.interp(t, [0, 100e-6, 1], [0, 1.8, 1.8])
    vout = np.where(t <= 100e-6, np.minimum(vin, peak), 1.30 + (peak - 1.30) * np.exp(-(t - 100e-6) / tau))
    return {"time": t, "v(vin)": vin, "v(en)": vin, "v(vout)": vout}


def test_step_from_a_dead_generator(run):
    t = np.arange(0, 70.001e-6, 10e-9)
    bias = running_bias(np.full_like(t, 1.8))
    bias["v(xdut.xbbgen.rtop)"] = np.where(t < 10e-6, 0.05, 0.62)
    write_table(run.folder / "step.txt", {"time": t, "v(vout)": np.full_like(t, 1.3)} | bias)
    with pytest.raises(MeasureError, match=r"off at 1 point\(s\), first at 0 us: core = 0.05 V, below 0.3 V"):
        run("step_full")


@pytest.mark.parametrize("slow", ["light", "heavy"])
def test_startup(run, slow):
    # one load settles later, the other overshoots more
    fast = {"light": "heavy", "heavy": "light"}[slow]
    late, late_settle = startup_record(3e-6, 0.02, 2e-6)
    high, high_settle = startup_record(1e-6, 0.04, 0.5e-6)
    write_table(run.folder / f"enable_{slow}.txt", late)
    write_table(run.folder / f"enable_{fast}.txt", high)
    write_table(run.folder / f"ramp_{slow}.txt", ramp_record(1.35, 2e-6))
    write_table(run.folder / f"ramp_{fast}.txt", ramp_record(1.32, 1e-6))

    figures = run("startup_full")
    assert late_settle > high_settle
    assert figures[f"{slow}_settle_us"] == [pytest.approx(1e6 * late_settle, rel=0.01)]
    assert figures["settle_us"] == [pytest.approx(1e6 * late_settle, rel=0.01)]
    assert figures["overshoot_pct"] == [pytest.approx(4.0, rel=1e-3)]
    assert figures["ramp_overshoot_pct"] == [pytest.approx(100 * 0.05 / 1.30, rel=1e-3)]
    # timed from VIN reaching 99.9% of its end, 0.1 us before the ramp ends
    assert figures["ramp_settle_us"] == [pytest.approx(0.1 + 2 * math.log(0.05 / 0.013), rel=0.01)]


def reenable_record(first, second, tau=0.5e-6):
    """EN at 5 us, low from 165 to 165.5 us; VOUT falls to 1.0 V meanwhile and overshoots again on the return."""
    t = np.arange(0, 195.001e-6, 10e-9)
    en = np.interp(t, [0, 5e-6, 5.01e-6, 165e-6, 165.01e-6, 165.5e-6, 165.51e-6, 1],
                   [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    first_peak, second_peak = 6e-6, 165.8e-6
    vout = np.interp(t, [0, 5e-6, first_peak], [0, 0, 1.30 * (1 + first)])
    vout = np.where(t > first_peak, 1.30 + 1.30 * first * np.exp(-(t - first_peak) / tau), vout)
    vout = np.where(t > 165e-6, np.interp(t, [165e-6, 165.5e-6, second_peak], [1.30, 1.0, 1.30 * (1 + second)]), vout)
    vout = np.where(t > second_peak, 1.30 + 1.30 * second * np.exp(-(t - second_peak) / tau), vout)
    settle = second_peak + tau * math.log(100 * second) - 165.505e-6
    return {"time": t, "v(vin)": np.full_like(t, 1.8), "v(en)": en, "v(vout)": vout}, settle


def write_startup_lp(folder, light):
    heavy, _ = startup_record(1e-6, 0.03, 0.5e-6, end=165e-6)
    write_table(folder / "enable_light.txt", light)
    write_table(folder / "enable_heavy.txt", heavy)
    for load in ("light", "heavy"):
        write_table(folder / f"ramp_{load}.txt", ramp_record(1.32, 1e-6))


@pytest.mark.parametrize("first, second", [(0.04, 0.02), (0.02, 0.05)])
def test_startup_reenable(run, first, second):
    light, settle = reenable_record(first, second)
    write_startup_lp(run.folder, light)

    figures = run("startup_lp")
    assert figures["light_overshoot_pct"] == [pytest.approx(100 * first, rel=1e-3)]
    assert figures["reenable_overshoot_pct"] == [pytest.approx(100 * second, rel=1e-3)]
    assert figures["reenable_settle_us"] == [pytest.approx(1e6 * settle, rel=0.01)]
    assert figures["overshoot_pct"] == [pytest.approx(100 * max(first, second, 0.03), rel=1e-3)]


def creeping_record(start, creep, tau):
    """reenable_record(0.02, 0.02) with a creep of VOUT from start on: creep times 1.30 V, falling with tau."""
    record, _ = reenable_record(0.02, 0.02)
    t = record["time"]
    record["v(vout)"] = record["v(vout)"] + np.where(t > start, 1.30 * creep * np.exp(-(t - start) / tau), 0)
    return record


def test_startup_lp_reenable_returns_to_the_settled_level(run):
    # After the re-enable VOUT creeps down from 0.8 % over with a 20 us time constant and is still
    # 2.4 mV over 1.30 V when the record ends. Judged against its own last 5 us it would settle
    # 1.1 us after EN returns; against the first start's level it settles where the sum of both
    # tails falls under 1 %, 1.4 us after.
    write_startup_lp(run.folder, creeping_record(165.8e-6, 0.008, 20e-6))
    figures = run("startup_lp")
    after_peak = np.arange(0, 29e-6, 1e-9)
    excess = 0.02 * np.exp(-after_peak / 0.5e-6) + 0.008 * np.exp(-after_peak / 20e-6)
    expected = 165.8e-6 + after_peak[np.flatnonzero(excess > 0.01)[-1]] - 165.505e-6
    assert figures["reenable_settle_us"] == [pytest.approx(1e6 * expected, abs=0.01)]


def test_startup_lp_refuses_a_moving_level(run):
    # VOUT creeping 5 % down with a 100 us time constant still falls 1.5 mV between the 10 us
    # before the settled window and the window itself, more than a tenth of the band
    write_startup_lp(run.folder, creeping_record(5e-6, 0.05, 100e-6))
    with pytest.raises(MeasureError, match="has not settled"):
        run("startup_lp")


def test_startup_lp_needs_the_reenable(run):
    # a record whose EN never falls again cannot give the re-enable figures
    record, _ = startup_record(1e-6, 0.03, 0.5e-6, end=165e-6)
    for load in ("light", "heavy"):
        write_table(run.folder / f"enable_{load}.txt", record)
        write_table(run.folder / f"ramp_{load}.txt", ramp_record(1.32, 1e-6))
    with pytest.raises(MeasureError, match="never rises through"):
        run("startup_lp")


def bias_record(t, vin, t_start, taus, finals=(0.6, 0.4, 0.4)):
    rise = [np.where(t <= t_start, 0, 1 - np.exp(-(t - t_start) / tau)) for tau in taus]
    return {
        "time": t,
        "v(vin)": vin,
        "v(en)": vin if t_start > 50e-6 else np.interp(t, [0, 5e-6, 5.01e-6, 1], [0, 0, 1.8, 1.8]),
        "v(xdut.vbn)": finals[1] * rise[1],
        "v(xdut.vbp)": vin - finals[2] * rise[2],
        "v(xdut.xbbgen.rtop)": 0.1 + finals[0] * rise[0],
        "v(xdut.xbbgen.rbot)": np.full_like(t, 0.1),
    }


def enable_bias(taus, finals=(0.6, 0.4, 0.4)):
    t = np.arange(0, 80.001e-6, 10e-9)
    return bias_record(t, np.full_like(t, 1.8), 5.005e-6, taus, finals)


def ramp_bias(taus):
    t = np.arange(0, 160.001e-6, 10e-9)
    vin = np.interp(t, [0, 100e-6, 1], [0, 1.8, 1.8])
    return bias_record(t, vin, 100e-6 * 1.6 / 1.8, taus)


@pytest.mark.parametrize("enable_tau, ramp_tau", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_bbgen_startup(run, enable_tau, ramp_tau):
    write_table(run.folder / "enable.txt", enable_bias((0.5e-6, enable_tau, 0.5e-6)))
    write_table(run.folder / "ramp.txt", ramp_bias((0.5e-6, 0.5e-6, ramp_tau)))

    figures = run("bbgen_startup")
    assert figures["core_v"] == [pytest.approx(0.6, rel=1e-3)]
    assert figures["vbn_v"] == [pytest.approx(0.4, rel=1e-3)]
    assert figures["vbp_drop_v"] == [pytest.approx(0.4, rel=1e-3)]
    assert figures["enable_settle_us"] == [pytest.approx(1e6 * enable_tau * math.log(20), rel=0.01)]
    assert figures["ramp_settle_us"] == [pytest.approx(1e6 * ramp_tau * math.log(20), rel=0.01)]
    assert figures["settle_us"] == [pytest.approx(3 * math.log(20), rel=0.01)]


def test_bbgen_that_never_starts(run):
    write_table(run.folder / "enable.txt", enable_bias((0.5e-6, 1e-6, 0.5e-6), finals=(0.6, 0.0, 0.4)))
    write_table(run.folder / "ramp.txt", ramp_bias((0.5e-6, 0.5e-6, 1e-6)))
    with pytest.raises(MeasureError, match="did not start: VBN = 0.00 V, outside 0.2 to 0.7 V"):
        run("bbgen_startup")


def test_bbgen_core_at_zero_current(run):
    write_table(run.folder / "enable.txt", enable_bias((0.5e-6, 1e-6, 0.5e-6), finals=(0.02, 0.4, 0.4)))
    write_table(run.folder / "ramp.txt", ramp_bias((0.5e-6, 0.5e-6, 1e-6)))
    with pytest.raises(MeasureError, match="did not start: core = 0.02 V, below 0.3 V"):
        run("bbgen_startup")


def test_iq(run):
    t = np.arange(0, 100.001e-6, 50e-9)
    supply = 76e-6 + 2e-6 * np.sin(2 * np.pi * t / 10e-6)
    write_table(run.folder / "iq.txt", {"time": t, "i(vin)": -supply, "v(vout)": np.full_like(t, 1.30)})

    figures = run("iq_full")
    assert figures["iq_ua"] == [pytest.approx(76, abs=0.01)]
    assert figures["iq_ripple_ua"] == [pytest.approx(4, rel=0.01)]


def test_iq_of_a_regulator_that_is_off(run):
    t = np.arange(0, 100.001e-6, 50e-9)
    write_table(run.folder / "iq.txt", {"time": t, "i(vin)": np.full_like(t, -1e-9), "v(vout)": np.zeros_like(t)})
    with pytest.raises(MeasureError, match="not running"):
        run("iq_lp")


def probe_runs(freq, gm, third_pole=None):
    """Both injection runs of a probe between a driver (node x) and its load (node y).

    The driver is a transconductance gm(f) from y into x with its own second pole, x and y each
    have a resistor and a capacitor to ground, so the loop gain is gm(f) / (Yx + Yy).
    """
    s = 2j * np.pi * freq
    admittance_x = 1 / 1e6 + s * 5e-12
    admittance_y = 1 / 2e6 + s * 1e-12
    transconductance = gm / (1 + s / (2 * np.pi * 2e6))
    if third_pole:
        transconductance = transconductance / (1 + s / (2 * np.pi * third_pole))

    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        vx, ip = [], []
        for yx, yy, g in zip(admittance_x, admittance_y, transconductance):
            # unknowns vx, vy, ip; ip flows from x through the series source to y
            matrix = np.array([[yx, g, 1], [0, yy, -1], [1, -1, 0]])
            solution = np.linalg.solve(matrix, np.array([current, 0, voltage], dtype=complex))
            vx.append(solution[0])
            ip.append(solution[2])
        runs.append((np.array(vx), np.array(ip)))
    return runs, transconductance / (admittance_x + admittance_y)


def write_loop(folder, loads, gains, third_pole=None):
    freq = np.logspace(1, 9, 321)
    loop_gains = []
    for load, gm in zip(loads, gains):
        for probe, node, source in (("gate", "v(xdut.gate_ota)", "i(v.xdut.vprobe)"),
                                    ("fb", "v(xdut.fb_div)", "i(v.xdut.vfbprobe)")):
            runs, loop_gain = probe_runs(freq, gm, third_pole)
            for suffix, (vx, ip) in zip(("v", "i"), runs):
                write_table(folder / f"loop_{load}_{probe}_{suffix}.txt", {"frequency": freq, node: vx, source: ip})
        write_operating_point(folder / f"loop_{load}_op.txt")
        loop_gains.append(loop_gain)
    return freq, loop_gains


def test_loop_lp(run):
    gains = [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3]
    freq, loop_gains = write_loop(run.folder, post.LOADS_LP, gains)
    expected = [measure.phase_margin(freq, loop_gain) for loop_gain in loop_gains]
    margins = [margin for margin, _ in expected]
    assert len(set(np.round(margins, 1))) == len(margins)

    figures = run("loop_lp")
    assert figures["pm_noload_deg"] == [pytest.approx(margins[0], abs=0.01)]
    assert figures["pm_deg"] == pytest.approx(margins[1:], abs=0.01)
    assert figures["ugf_50ua_mhz"] == [pytest.approx(1e-6 * expected[1][1], rel=1e-4)]
    assert figures["pm_fb_1000ua_deg"] == [pytest.approx(margins[-1], abs=0.01)]

    # two poles never reach -180 deg, so no gain margin is printed
    assert "gm_db" not in figures and "gm_noload_db" not in figures


def test_loop_gain_margin(run):
    gains = [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3]
    freq, loop_gains = write_loop(run.folder, post.LOADS_LP, gains, third_pole=20e6)
    margins = [measure.gain_margin_db(freq, loop_gain) for loop_gain in loop_gains]
    assert all(math.isfinite(margin) for margin in margins)
    assert len(set(np.round(margins, 1))) == len(margins)

    figures = run("loop_lp")
    assert figures["gm_noload_db"] == [pytest.approx(margins[0], abs=0.01)]
    assert figures["gm_db"] == pytest.approx(margins[1:], abs=0.01)


def test_loop_feedforward_current(run):
    write_loop(run.folder, post.LOADS_FULL, [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3, 9e-3])
    write_operating_point(run.folder / "loop_3m_op.txt", feedforward=-240e-9, fb=0.8982)
    write_operating_point(run.folder / "loop_10m_op.txt", feedforward=180e-9)

    figures = run("loop_full")
    assert figures["ff_gate_3000ua_na"] == [pytest.approx(-240)]
    assert figures["ff_gate_10000ua_na"] == [pytest.approx(180)]
    assert figures["fb_err_3000ua_mv"] == [pytest.approx(-1.8)]
    # the largest of either sign keeps its sign
    assert figures["ff_gate_na"] == [pytest.approx(-240)]


def test_loop_from_a_dead_generator(run):
    write_loop(run.folder, post.LOADS_LP, [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3])
    write_operating_point(run.folder / "loop_0.3m_op.txt", vbn=0.0)
    with pytest.raises(MeasureError, match="first at load 300ua: VBN = 0.00 V"):
        run("loop_lp")


def test_loop_without_regulation(run):
    write_loop(run.folder, post.LOADS_LP, [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3])
    write_operating_point(run.folder / "loop_0_op.txt", vout=1.75)
    with pytest.raises(MeasureError, match=r"VOUT is 1.750 V at the operating point \(load 0ua\)"):
        run("loop_lp")


def test_loop_from_a_point_not_at_rest(run):
    write_loop(run.folder, post.LOADS_FULL, [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3, 9e-3])
    write_operating_point(run.folder / "loop_3m_op.txt", gate_current=-434e-9)
    with pytest.raises(MeasureError, match=r"drives -434 nA into the pass gate .*load 3000ua"):
        run("loop_full")


def test_loop_out_of_regulation(run):
    write_loop(run.folder, post.LOADS_LP, [2e-3, 0.5e-3, 1e-3, 4e-3, 8e-3])
    write_operating_point(run.folder / "loop_1m_op.txt", fb=0.8931)
    with pytest.raises(MeasureError, match=r"FB sits -6.90 mV from VREF .*load 1000ua"):
        run("loop_lp")


def test_loop_with_positive_feedback(run):
    write_loop(run.folder, post.LOADS_LP, [2e-3, -1e-3, 1e-3, 4e-3, 8e-3])
    with pytest.raises(MeasureError, match="positive feedback"):
        run("loop_lp")


def test_psrr(run):
    freq = np.logspace(3.02, 7.02, 81)
    write_table(run.folder / "psrr.txt", {"frequency": freq, "v(vout)": 0.01j * freq / 1e5})
    write_table(run.folder / "psrr_lp.txt", {"frequency": freq, "v(vout)": 0.1j * freq / 1e5})
    write_operating_point(run.folder / "psrr_op.txt")
    write_operating_point(run.folder / "psrr_lp_op.txt")
    figures = run("psrr")
    assert figures["psrr_db"] == [pytest.approx(40, abs=1e-6)]
    assert figures["psrr_lp_db"] == [pytest.approx(20, abs=1e-6)]


def test_psrr_without_the_low_power_sweep(run):
    freq = np.logspace(3.02, 7.02, 81)
    write_table(run.folder / "psrr.txt", {"frequency": freq, "v(vout)": 0.01j * freq / 1e5})
    write_operating_point(run.folder / "psrr_op.txt")
    write_operating_point(run.folder / "psrr_lp_op.txt")
    with pytest.raises(MeasureError):
        run("psrr")


def test_noise_operating_point(run):
    write_operating_point(run.folder / "noise_op.txt", vbn=0.8)
    with pytest.raises(MeasureError, match="VBN = 0.80 V, outside 0.2 to 0.7 V"):
        run("noise")


# failures

def test_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "step_full"]) == 1
    assert "no such table" in capsys.readouterr().err


def test_garbled_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "step.txt").write_text("time v(vout)\n0 1.3\n1e-6 garbled\n")
    assert post.main(["post", "step_full"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "iq_full"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_unknown_bench(capsys):
    assert post.main(["post", "ripple"]) == 2
    assert "usage" in capsys.readouterr().err


def range_record(steps):
    """Range-change record: after each LP edge, a jump decaying with tau onto the old level plus a shift."""
    # a sample just after each edge carries the whole jump
    t = np.union1d(np.arange(0, 240.001e-6, 20e-9), [edge + 1e-12 for edge in steps])
    vout = np.full_like(t, 1.30)
    for edge, (jump, tau, shift) in steps.items():
        after = t > edge
        level = vout[np.flatnonzero(after)[0] - 1]
        vout = np.where(after, level + shift + jump * np.exp(-(t - edge) / tau), vout)
    return {"time": t, "v(vout)": vout} | running_bias(np.full_like(t, 1.8))


def test_range_change(run):
    # into low power: a 10 mV dip, then 1.5 mV lower; back to full: a rise of 40 mV at 1 mA
    steps = {10e-6: (-0.010, 1e-6, -0.0015), 60e-6: (0.020, 2e-6, 0.0015),
             140e-6: (-0.006, 3e-6, -0.0015), 190e-6: (0.040, 1e-6, 0.0015)}
    write_table(run.folder / "range.txt", range_record(steps))

    figures = run("range_change")
    assert figures["to_lp_excursion_100ua_mv"] == [pytest.approx(11.5, abs=0.05)]
    assert figures["to_lp_excursion_1000ua_mv"] == [pytest.approx(7.5, abs=0.05)]
    assert figures["to_full_excursion_100ua_mv"] == [pytest.approx(21.5, abs=0.05)]
    assert figures["to_full_excursion_1000ua_mv"] == [pytest.approx(41.5, abs=0.05)]
    assert figures["to_lp_excursion_mv"] == [pytest.approx(11.5, abs=0.05)]
    assert figures["to_full_excursion_mv"] == [pytest.approx(41.5, abs=0.05)]

    # settled within 2 mV of the new level: tau ln(jump / 2 mV)
    assert figures["to_lp_settle_100ua_us"] == [pytest.approx(math.log(5), rel=0.01)]
    assert figures["to_lp_settle_1000ua_us"] == [pytest.approx(3 * math.log(3), rel=0.01)]
    assert figures["to_full_settle_100ua_us"] == [pytest.approx(2 * math.log(10), rel=0.01)]
    assert figures["to_full_settle_1000ua_us"] == [pytest.approx(math.log(20), rel=0.01)]
    assert figures["to_lp_settle_us"] == [pytest.approx(3 * math.log(3), rel=0.01)]
    assert figures["to_full_settle_us"] == [pytest.approx(2 * math.log(10), rel=0.01)]


def test_range_change_excursion_either_way(run):
    # a rise on entering low power counts as much as a dip
    write_table(run.folder / "range.txt", range_record({10e-6: (0.012, 1e-6, 0.0), 140e-6: (-0.008, 1e-6, 0.0)}))
    figures = run("range_change")
    assert figures["to_lp_excursion_mv"] == [pytest.approx(12, abs=0.05)]
    assert figures["to_lp_excursion_1000ua_mv"] == [pytest.approx(8, abs=0.05)]


def test_range_change_that_never_settles(run):
    columns = range_record({})
    columns["v(vout)"] = columns["v(vout)"] + 0.005 * (columns["time"] > 60e-6) * np.sin(2 * np.pi * 1e5 * columns["time"])
    write_table(run.folder / "range.txt", columns)
    with pytest.raises(MeasureError, match="outside"):
        run("range_change")


def test_range_change_short_record(run):
    columns = range_record({})
    keep = columns["time"] <= 200e-6
    write_table(run.folder / "range.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="outside the record"):
        run("range_change")


def supply_record(steps, end=120e-6):
    """Supply-step record: after each VIN edge, a jump decaying with tau onto the old level plus a shift."""
    t = np.union1d(np.arange(0, end + 1e-12, 20e-9), [edge + 1e-12 for edge in steps])
    vout = np.full_like(t, 1.30)
    for edge, (jump, tau, shift) in steps.items():
        # a sample that rounding puts a hair past the edge still belongs before it
        after = t > edge + 1e-13
        level = vout[np.flatnonzero(after)[0] - 1]
        vout = np.where(after, level + shift + jump * np.exp(-(t - edge) / tau), vout)
    vin = np.interp(t, [0, 20e-6, 21e-6, 70e-6, 71e-6, end], [1.6, 1.6, 1.95, 1.95, 1.6, 1.6])
    return {"time": t, "v(vout)": vout} | running_bias(vin)


SUPPLY_FILES = ["full_10000ua", "full_100ua", "lp_1000ua", "lp_50ua"]
RIPPLE_LEVELS = {"ripple_1600mv": 1.6, "ripple_1950mv": 1.95}


def ripple_record(level, on=(), end=60e-6):
    """Ripple record: 100 mV at 100 kHz from 10 us, full_on high over each (start, stop) in on."""
    t = np.arange(0, end + 1e-12, 20e-9)
    vin = level + 0.1 * np.sin(2 * np.pi * 1e5 * (t - 10e-6)) * (t > 10e-6)
    high = np.zeros_like(t, dtype=bool)
    for start, stop in on:
        high |= (t >= start) & (t <= stop)
    return {"time": t, "v(vout)": np.full_like(t, 1.30), "v(xdut.full_on)": np.where(high, vin, 0.0)} | running_bias(vin)


def write_supply(folder, records, ripple=None):
    for name in SUPPLY_FILES:
        write_table(folder / f"{name}.txt", supply_record(records.get(name, {})))
    for name, level in RIPPLE_LEVELS.items():
        write_table(folder / f"{name}.txt", ripple_record(level, (ripple or {}).get(name, ())))


def test_supply_step(run):
    # full range: 20 mV up on the rise and 30 mV down on the fall at 10 mA; low power: 80 mV dip at 50 uA
    write_supply(run.folder, {
        "full_10000ua": {20e-6: (0.020, 1e-6, 0.002), 70e-6: (-0.030, 2e-6, -0.002)},
        "lp_1000ua": {20e-6: (0.040, 3e-6, 0.001)},
        "lp_50ua": {70e-6: (-0.080, 4e-6, 0.0)},
    })
    figures = run("supply_step")
    assert figures["full_10000ua_rise_move_mv"] == [pytest.approx(22, abs=0.05)]
    assert figures["full_10000ua_fall_move_mv"] == [pytest.approx(32, abs=0.05)]
    assert figures["full_move_mv"] == [pytest.approx(32, abs=0.05)]
    assert figures["lp_move_mv"] == [pytest.approx(80, abs=0.05)]
    assert figures["lp_1000ua_rise_move_mv"] == [pytest.approx(41, abs=0.05)]

    # settled within 13 mV of the new level: tau ln(jump / 13 mV)
    assert figures["full_10000ua_rise_settle_us"] == [pytest.approx(math.log(20 / 13), rel=0.02)]
    assert figures["full_10000ua_fall_settle_us"] == [pytest.approx(2 * math.log(30 / 13), rel=0.02)]
    assert figures["full_settle_us"] == [pytest.approx(2 * math.log(30 / 13), rel=0.02)]
    assert figures["lp_settle_us"] == [pytest.approx(4 * math.log(80 / 13), rel=0.02)]
    assert figures["full_100ua_rise_settle_us"] == [0.0]


def test_supply_step_worst_edge_either_order(run):
    # the same two edges swapped between the loads must give the same worst figures
    write_supply(run.folder, {"lp_1000ua": {20e-6: (0.050, 1e-6, 0.0)}, "lp_50ua": {70e-6: (-0.030, 5e-6, 0.0)}})
    first = run("supply_step")
    write_supply(run.folder, {"lp_50ua": {20e-6: (0.050, 1e-6, 0.0)}, "lp_1000ua": {70e-6: (-0.030, 5e-6, 0.0)}})
    second = run("supply_step")
    for name in ("lp_move_mv", "lp_settle_us"):
        assert first[name] == pytest.approx(second[name])
    assert first["lp_move_mv"] == [pytest.approx(50, abs=0.05)]
    assert first["lp_settle_us"] == [pytest.approx(5 * math.log(30 / 13), rel=0.02)]


def test_supply_step_ripple(run):
    # full range on for 2 us at 1.95 V, once before the ripple starts, which does not count
    write_supply(run.folder, {}, {"ripple_1950mv": [(2e-6, 4e-6), (30e-6, 32e-6)]})
    figures = run("supply_step")
    assert figures["ripple_1600mv_full_on_us"] == [0.0]
    assert figures["ripple_1950mv_full_on_us"] == [pytest.approx(2.0, abs=0.03)]
    assert figures["ripple_full_on_us"] == [pytest.approx(2.0, abs=0.03)]


def test_full_range_time_against_a_rippling_supply():
    # full_on follows VIN while high, so it is judged against half of VIN, not a fixed level
    t = np.linspace(0, 20e-6, 2001)
    vin = 1.6 + 0.1 * np.sin(2 * np.pi * 1e5 * t)
    full_on = np.where((t > 5e-6) & (t < 8e-6), vin, 0.0)
    assert post.full_range_time(t, full_on, vin, 1e-6) == pytest.approx(3e-6, abs=2e-8)
    assert post.full_range_time(t, full_on, vin, 6e-6) == pytest.approx(2e-6, abs=2e-8)


def test_supply_step_missing_ripple_record(run):
    write_supply(run.folder, {})
    (run.folder / "ripple_1600mv.txt").unlink()
    with pytest.raises(MeasureError):
        run("supply_step")


def test_supply_step_that_never_settles(run):
    write_supply(run.folder, {})
    columns = supply_record({})
    columns["v(vout)"] = columns["v(vout)"] + 0.02 * (columns["time"] > 70e-6) * np.sin(2 * np.pi * 1e5 * columns["time"])
    write_table(run.folder / "lp_50ua.txt", columns)
    # a ringing of 20 mV leaves the 13 mV band until the last period of the record
    assert run("supply_step")["lp_settle_us"][0] > 40


def test_supply_step_missing_record(run):
    write_supply(run.folder, {})
    (run.folder / "full_100ua.txt").unlink()
    with pytest.raises(MeasureError):
        run("supply_step")


def test_supply_step_short_record(run):
    write_supply(run.folder, {})
    columns = supply_record({}, end=110e-6)
    write_table(run.folder / "full_10000ua.txt", columns)
    with pytest.raises(MeasureError, match="outside the record"):
        run("supply_step")


def short_record(peak_ma=25.0, settled_ma=20.0, overshoot=0.030, tau=3e-6, final=1.30, shorted=0.02):
    """Short record: VIN current jumps to peak_ma and relaxes to settled_ma; VOUT recovers with an overshoot."""
    t = np.arange(0, 60.001e-6, 10e-9)
    during = (t >= 20e-6) & (t <= 30e-6)
    supply = np.where(during, 1e-3 * (settled_ma + (peak_ma - settled_ma) * np.exp(-(t - 20e-6) / 0.5e-6)), 10.1e-3)
    after = t > 30e-6
    vout = np.where(during, shorted, final)
    vout = np.where(after, final + overshoot * final * np.exp(-(t - 30e-6) / tau), vout)
    return {"time": t, "v(vout)": vout, "i(vin)": -supply} | running_bias(np.full_like(t, 1.8))


def test_short(run):
    write_table(run.folder / "short_full.txt", short_record(peak_ma=60, settled_ma=22, overshoot=0.04, tau=2e-6))
    write_table(run.folder / "short_lp.txt", short_record(peak_ma=30, settled_ma=18, overshoot=0.03, tau=4e-6))
    figures = run("short")

    # from 2 us in, the current has relaxed to settled + (peak - settled) e^-4
    assert figures["full_short_ma"] == [pytest.approx(22 + 38 * math.exp(-4), rel=0.01)]
    assert figures["lp_short_ma"] == [pytest.approx(18 + 12 * math.exp(-4), rel=0.01)]
    assert figures["short_ma"] == figures["full_short_ma"]
    assert figures["full_release_overshoot_pct"] == [pytest.approx(4, rel=0.01)]
    assert figures["release_overshoot_pct"] == [pytest.approx(4, rel=0.01)]

    # back within 1 %: tau ln(overshoot / 1 %)
    assert figures["full_release_settle_us"] == [pytest.approx(2 * math.log(4), rel=0.02)]
    assert figures["lp_release_settle_us"] == [pytest.approx(4 * math.log(3), rel=0.02)]
    assert figures["release_settle_us"] == [pytest.approx(4 * math.log(3), rel=0.02)]


def test_short_worst_in_either_order(run):
    write_table(run.folder / "short_full.txt", short_record(settled_ma=28))
    write_table(run.folder / "short_lp.txt", short_record(settled_ma=14))
    first = run("short")["short_ma"]
    write_table(run.folder / "short_full.txt", short_record(settled_ma=14))
    write_table(run.folder / "short_lp.txt", short_record(settled_ma=28))
    assert run("short")["short_ma"] == first
    assert first[0] == pytest.approx(28 + (25 - 28) * math.exp(-4), rel=0.01)


def test_short_that_does_not_short(run):
    write_table(run.folder / "short_full.txt", short_record(shorted=0.5))
    write_table(run.folder / "short_lp.txt", short_record())
    with pytest.raises(MeasureError, match="not held"):
        run("short")


def test_short_without_a_limit(run):
    # 1 ohm at 104 mA leaves VOUT at about 0.1 V, which must still give a figure
    write_table(run.folder / "short_full.txt", short_record(shorted=0.104))
    write_table(run.folder / "short_lp.txt", short_record())
    assert "short_ma" in run("short")


def test_short_that_never_recovers(run):
    write_table(run.folder / "short_full.txt", short_record())
    write_table(run.folder / "short_lp.txt", short_record(final=0.9))
    with pytest.raises(MeasureError, match="did not recover"):
        run("short")


def limit_record(knee_ma, slope_mv_per_ma=20.0):
    """Limit record: VOUT flat at 1.30 V up to the knee, then falling linearly with the load."""
    t = np.arange(0, 370.001e-6, 0.5e-6)
    load = np.interp(t, [0, 20e-6, 370e-6], [10e-3, 10e-3, 45e-3])
    vout = 1.30 - 1e-3 * slope_mv_per_ma * np.clip(1e3 * load - knee_ma, 0, None)
    return {"time": t, "v(vout)": vout, "i(vin)": -(load + 0.1e-3)} | running_bias(np.full_like(t, 1.8))


@pytest.mark.parametrize("knee_ma, slope", [(18.0, 20.0), (25.0, 5.0)])
def test_limit(run, knee_ma, slope):
    write_table(run.folder / "limit.txt", limit_record(knee_ma, slope))
    figures = run("limit")
    # 65 mV under 1.30 V at slope mV per mA past the knee
    assert figures["limit_ma"] == [pytest.approx(knee_ma + 65 / slope, abs=0.02)]
    assert figures["limit_supply_ma"] == [pytest.approx(knee_ma + 65 / slope + 0.1, abs=0.02)]


def test_limit_never_reached(run):
    write_table(run.folder / "limit.txt", limit_record(60.0))
    with pytest.raises(MeasureError, match="never falls"):
        run("limit")


def uvlo_record(rise, fall):
    t = np.arange(0, 605.001e-6, 0.5e-6)
    vin = np.interp(t, [0, 10e-6, 297.5e-6, 317.5e-6, 605e-6], [0.6, 0.6, 1.75, 1.75, 0.6])
    up = t <= 317.5e-6
    released = np.where(up, vin >= rise, vin >= fall)
    return {"time": t, "v(vin)": vin, "v(vout)": np.zeros_like(t), "v(xdut.enok)": np.where(released, vin, 0.0)}


def test_uvlo(run):
    write_table(run.folder / "uvlo.txt", uvlo_record(1.50, 1.41))
    figures = run("uvlo")
    # 0.5 us samples at 4 mV/us: within one sample
    assert figures["rise_v"] == [pytest.approx(1.50, abs=0.0021)]
    assert figures["fall_v"] == [pytest.approx(1.41, abs=0.0021)]
    assert figures["hysteresis_mv"] == [pytest.approx(90, abs=4.2)]


@pytest.mark.parametrize("rise, fall, message", [(0.5, 0.4, "already released"), (1.8, 1.4, "never releases"),
                                                 (1.5, 0.5, "never trips")])
def test_uvlo_out_of_the_sweep(run, rise, fall, message):
    write_table(run.folder / "uvlo.txt", uvlo_record(rise, fall))
    with pytest.raises(MeasureError, match=message):
        run("uvlo")
