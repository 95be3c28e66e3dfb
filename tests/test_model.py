import json

import numpy as np
import pytest

from colrail import model, yields
from colrail.measure import MeasureError
from colrail.yields import bands

# square-law pass device with a triode region: I = K (2 Vov VSD - VSD^2), saturating at VSD = Vov
K, VT = 0.1, 0.4


def square_law(vsg, vsd):
    overdrive = np.maximum(vsg - VT, 0.0)
    vsd = np.minimum(vsd, overdrive)
    return K * (2 * overdrive * vsd - vsd ** 2)


def pass_table(supplies):
    vsg = np.linspace(0.1, 1.9, 181)
    vsd = np.linspace(0.005, 0.8, 160)
    surface = square_law(vsg[:, None], vsd[None, :]) + 1e-9
    return model.PassDevice(list(supplies), [list(vsg)] * len(supplies), [list(vsd)] * len(supplies),
                            [surface.tolist()] * len(supplies))


def ota(gain, offset=0.0, curvature=0.0, gate_ref=1.0, floor=0.25):
    supplies = [1.6, 1.95]
    return model.Ota(supplies, [offset] * 2, [gain] * 2, [curvature] * 2, [gate_ref] * 2, [1e-4] * 2,
                     0.0, floor, [0.0, 0.0])


def regulator(gain=400.0, offset=0.0, curvature=0.0):
    return model.Regulator(model.Divider(9 / 13, 1e15), {"full": ota(gain, offset, curvature)}, pass_table([1.6, 1.95]))


def expected_vout(vin, load, gain, ratio=9 / 13, ref=0.9, gate_ref=1.0):
    # saturated pass device: the gate follows from the load, VOUT from the OTA's input error
    gate = vin - VT - np.sqrt(load / K)
    return (ref + (gate - gate_ref) / gain) / ratio


# divider

def test_divider_fit_recovers_ratio_and_resistance():
    vout = np.array([1.2, 1.3, 1.4])
    divider = model.fit_divider(vout, 0.7 * vout, vout / 5e5)
    assert divider.ratio == pytest.approx(0.7)
    assert divider.resistance == pytest.approx(5e5)


@pytest.mark.parametrize("vout, fb, current", [([1.3], [0.9], [2e-6]), ([1.2, np.nan], [0.8, 0.9], [2e-6, 2e-6]),
                                               ([1.2, 1.3], [1.3, 1.4], [2e-6, 2e-6])])
def test_divider_fit_rejects_bad_sweeps(vout, fb, current):
    with pytest.raises(MeasureError):
        model.fit_divider(vout, fb, current)


# OTA

def test_zero_crossing_of_a_straight_current():
    fb = np.array([0.897, 0.9, 0.903])
    gm, crossing = 2.4e-4, np.array([-1e-3, 2e-3])
    current = gm * ((fb[:, None] - 0.9) - crossing[None, :])
    found, slope = model.zero_crossings(fb, current, 0.9)
    assert found == pytest.approx(crossing, abs=1e-9)
    assert slope == pytest.approx([gm, gm])


def test_zero_crossing_rejects_a_falling_current():
    fb = np.array([0.897, 0.9, 0.903])
    with pytest.raises(MeasureError):
        model.zero_crossings(fb, -(fb[:, None] - 0.9), 0.9)


def test_ota_fit_recovers_offset_gain_and_curvature():
    gate = np.linspace(0.5, 1.5, 41)
    error = -4e-4 + (gate - 1.0) / 350 + 7e-4 * (gate - 1.0) ** 2
    offset, gain, curvature, residual = model.fit_ota_terms(gate, error, (0.7, 1.3), 1.0)
    assert (offset, gain, curvature) == pytest.approx((-4e-4, 350, 7e-4), rel=1e-6)
    assert residual < 1e-12


def test_ota_fit_needs_points_in_its_window():
    gate = np.linspace(0.5, 1.5, 41)
    with pytest.raises(MeasureError):
        model.fit_ota_terms(gate, gate / 400, (1.6, 1.9), 1.7)


# pass device

def test_pass_surface_interpolates_between_supplies():
    vsg, vsd = np.linspace(0.1, 1.9, 181), np.linspace(0.005, 0.8, 160)
    low, high = square_law(vsg[:, None], vsd[None, :]) + 1e-9, 2 * square_law(vsg[:, None], vsd[None, :]) + 1e-9
    device = model.PassDevice([1.6, 1.8], [list(vsg)] * 2, [list(vsd)] * 2, [low.tolist(), high.tolist()])
    at_ends = device.drain_current([1.0, 1.0], [0.3, 0.3], [1.6, 1.8])
    assert at_ends == pytest.approx([square_law(1.0, 0.3), 2 * square_law(1.0, 0.3)], rel=1e-4)
    assert device.drain_current(1.0, 0.3, 1.7) == pytest.approx(1.5 * square_law(1.0, 0.3), rel=1e-3)


def test_one_pass_surface_serves_every_supply():
    vsg, vsd = np.linspace(0.1, 1.9, 181), np.linspace(0.005, 0.8, 160)
    device = model.PassDevice([1.6], [list(vsg)], [list(vsd)], [(square_law(vsg[:, None], vsd[None, :]) + 1e-9).tolist()])
    current = device.drain_current([1.0, 0.8], [0.3, 0.3], [1.6, 1.95])
    assert current == pytest.approx([square_law(1.0, 0.3), square_law(0.8, 0.3)], rel=1e-4)
    assert current[0] / current[1] == pytest.approx(0.27 / 0.15, rel=1e-3)


def test_one_range_regulates_on_one_surface():
    one = model.Regulator(model.Divider(9 / 13, 1e15), {"full": ota(400.0)}, pass_table([1.8]))
    vout, _ = one.regulate("full", 1.8, np.array([1e-3, 1e-2]))
    assert vout == pytest.approx(expected_vout(1.8, np.array([1e-3, 1e-2]), 400.0), abs=2e-6)


def test_pass_table_must_match_its_grid():
    with pytest.raises(MeasureError):
        model.PassDevice([1.6, 1.8], [[0.1, 0.2, 0.3, 0.4]] * 2, [[0.1, 0.2, 0.3, 0.4]] * 2, [[[1e-3] * 3] * 4] * 2)


# closed loop

def test_load_regulation_follows_the_ota_gain():
    vin, loads = 1.8, np.array([1e-3, 1e-2])
    vout, _ = regulator(gain=400.0).regulate("full", vin, loads)
    assert vout == pytest.approx(expected_vout(vin, loads, 400.0), abs=2e-6)
    # the light load sits higher, by the gate swing over gain and ratio
    assert vout[0] - vout[1] == pytest.approx((np.sqrt(1e-2 / K) - np.sqrt(1e-3 / K)) / 400 * 13 / 9, rel=1e-3)


def test_infinite_gain_gives_a_flat_curve():
    vout, _ = regulator(gain=1e12).regulate("full", 1.8, np.array([1e-4, 1e-3, 1e-2]))
    assert np.ptp(vout) < 1e-6
    assert vout[0] == pytest.approx(0.9 * 13 / 9, abs=1e-6)


def test_offset_and_ratio_error_move_vout():
    plain, _ = regulator().regulate("full", 1.8, 1e-3)
    shifted, _ = regulator().regulate("full", 1.8, 1e-3, offset=2e-3)
    scaled, _ = regulator().regulate("full", 1.8, 1e-3, ratio_error=0.01)
    assert shifted - plain == pytest.approx(2e-3 * 13 / 9, rel=1e-4)
    assert scaled / plain == pytest.approx(1 / 1.01, rel=1e-5)


def test_dropout_comes_from_the_pass_device_at_the_floor():
    vin, load = 1.35, 1e-2
    vout, gate = regulator().regulate("full", vin, load)
    overdrive = vin - 0.25 - VT
    drop = overdrive - np.sqrt(overdrive ** 2 - load / K)
    assert gate == pytest.approx(0.25)
    assert vout == pytest.approx(vin - drop, abs=1e-5)


def test_parameters_survive_a_round_trip():
    plain = regulator()
    rebuilt, mismatch = model.from_dict(model.to_dict(plain, {"ratio_sigma": 1e-3}))
    assert mismatch == {"ratio_sigma": 1e-3}
    assert rebuilt.regulate("full", 1.8, 1e-3)[0] == pytest.approx(plain.regulate("full", 1.8, 1e-3)[0], abs=1e-9)


def test_incomplete_parameters_fail():
    data = model.to_dict(regulator(), {})
    del data["divider"]
    with pytest.raises(MeasureError):
        model.from_dict(data)


# yield bands

def test_bands_bracket_a_known_sample():
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0] * 6)
    (mean_low, mean_high), (sigma_low, sigma_high) = bands(values)
    sigma = values.std(ddof=1)
    assert (mean_low + mean_high) / 2 == pytest.approx(3.0)
    assert mean_high - 3.0 == pytest.approx(2.045 * sigma / np.sqrt(30), rel=1e-3)
    assert sigma_low < sigma < sigma_high
    assert sigma_high / sigma == pytest.approx(1.344, rel=2e-3)


def yield_run(tmp_path, mismatch):
    """A signoff run with the model_curves fit, and a separate run of the model_mismatch bench."""
    for run, bench, name, text in (
            ("run", "model_curves", "model_parameters.json", json.dumps(model.to_dict(regulator(), {}))),
            ("yield", "model_mismatch", "model_mismatch.json", json.dumps(mismatch))):
        folder = tmp_path / run / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    return tmp_path / "run", tmp_path / "yield"


def test_yield_takes_the_model_and_its_mismatch_from_two_benches(tmp_path, monkeypatch):
    run, mismatch_run = yield_run(tmp_path, {"offset_sigma_full": 0.0, "ratio_sigma": 0.0})
    monkeypatch.setattr(yields, "RUN", run)
    monkeypatch.setattr(yields, "MISMATCH_RUN", mismatch_run)
    monkeypatch.setattr(yields, "sample_errors", lambda regulator, mismatch, span, rng: (regulator, mismatch, span))
    found, mismatch, span = yields.corner_errors(("tt", "full", 1))
    assert found.ota["full"].gain == [400.0, 400.0] and mismatch["ratio_sigma"] == 0.0 and span == "full"
    with pytest.raises(MeasureError, match="no mismatch terms of the lp range"):
        yields.corner_errors(("tt", "lp", 1))
    (mismatch_run / "spec" / "model_mismatch" / "tt" / "model_mismatch.json").unlink()
    with pytest.raises(MeasureError, match="no model_mismatch.json"):
        yields.corner_errors(("tt", "full", 1))


# model bench

from colrail import model_bench  # noqa: E402


class Shifted:
    """Stands in for the regulator: the transistors' VOUT moved by a chosen error for each load."""

    ota = {"full": None}

    def __init__(self, points, error):
        self.points, self.error = points, error

    def regulate(self, span, vin, load, ref):
        return np.array([p["vout"] + self.error(p) for p in self.points if p["span"] == span]), None


def bench_points(corner_vin=1.8):
    points = []
    for vin, ref, load, _, _ in model_bench.levels("full", model_bench.segments(corner_vin)):
        points.append({"span": "full", "vin": vin, "ref": ref, "load": load * 1e-3, "vout": 1.3 + 0.2 * ref - 0.18})
    return points


def test_compare_separates_level_from_shape():
    points = bench_points()
    figures = model_bench.compare(Shifted(points, lambda p: 1e-3), points, 1.8)
    assert figures["loadreg_err_mv"] == pytest.approx(1.0)
    assert figures["shape_err_mv"] == pytest.approx(0.0, abs=1e-9)


def test_compare_finds_each_kind_of_miss():
    points = bench_points()
    light = lambda p: 0.4e-3 if p["load"] < 0.15e-3 else 0.0
    assert model_bench.compare(Shifted(points, light), points, 1.8)["shape_err_mv"] == pytest.approx(0.4)
    ends = lambda p: -0.7e-3 if p["vin"] == 1.95 else 0.0
    figures = model_bench.compare(Shifted(points, ends), points, 1.8)
    assert figures["vin_err_mv"] == pytest.approx(0.7)
    assert figures["loadreg_err_mv"] == pytest.approx(0.0, abs=1e-9)
    moved = lambda p: 0.3e-3 if p["ref"] > 0.91 else 0.0
    figures = model_bench.compare(Shifted(points, moved), points, 1.8)
    assert (figures["vref_err_mv"], figures["vin_err_mv"]) == pytest.approx((0.3, 0.0), abs=1e-9)


def test_compare_needs_a_1_ma_point():
    points = [p for p in bench_points() if abs(p["load"] - 1e-3) > 1e-9]
    with pytest.raises(MeasureError):
        model_bench.compare(Shifted(points, lambda p: 0.0), points, 1.8)


def test_staircase_visits_every_supply_and_reference():
    levels = model_bench.levels("lp", model_bench.segments(1.8))
    assert {(vin, ref) for vin, ref, *_ in levels} == {(1.8, 0.9), (1.6, 0.9), (1.95, 0.9), (1.8, 0.92)}
    assert [load for *_, load, _, _ in levels[:5]] == [1, 0.5, 0.2, 0.1, 0.05]
    starts = [start for *_, start, _ in levels]
    assert starts == sorted(starts) and levels[0][4] - levels[0][3] == pytest.approx(150e-6)
    assert levels[1][4] - levels[1][3] == pytest.approx(50e-6)
    passes = model_bench.segments(1.6)
    supply, _, pattern, end = model_bench.staircase("lp", passes)
    for source in (supply, pattern):
        times = [float(token[:-1]) for token in source[source.index("(") + 1:-1].split()[::2]]
        assert times == sorted(set(times))
    assert end == pytest.approx(model_bench.levels("lp", passes)[-1][4])


def test_full_range_levels_are_shorter_after_the_first():
    levels = model_bench.levels("full", [(1.6, 0.9), (1.95, 0.9)])
    lengths = [end - start for *_, start, end in levels]
    assert [lengths[0], lengths[7]] == pytest.approx([60e-6, 60e-6])
    assert lengths[1:7] == pytest.approx([30e-6] * 6)
    assert levels[7][:3] == (1.95, 0.9, 10) and levels[7][3] == pytest.approx(levels[6][4])


def test_corner_points_give_the_corner_figure_alone():
    points = [p for p in bench_points() if p["vin"] == 1.8 and p["ref"] == 0.9]
    figures = model_bench.compare(Shifted(points, lambda p: 0.6e-3 if p["load"] > 5e-3 else -0.2e-3), points, 1.8)
    assert set(figures) == {"loadreg_err_mv", "shape_err_mv"}
    assert (figures["loadreg_err_mv"], figures["shape_err_mv"]) == pytest.approx((0.6, 0.8))


# pass-device grid

def test_pass_drains_cover_the_band_and_both_ends():
    for supply in (1.6, 1.8, 1.95):
        drains = model_bench.pass_drains(supply)
        assert drains[0] == pytest.approx(supply - 0.76) and drains[-1] == pytest.approx(supply - 0.0099)
        assert np.all(np.diff(drains) > 0.02) and np.all(np.diff(drains) <= 0.25 + 1e-9)
        assert {1.25, 1.3, 1.35, 1.4, 1.45} <= set(drains)
    assert model_bench.pass_drains(1.6) == [0.84, 1.02, 1.2, 1.25, 1.3, 1.35, 1.4, 1.45, 1.5901]


def write_pass(folder, supply, gates, vout, current, bias=True):
    head = "v(gate) v(vout) i(vdrain) v(vin) v(vbn) v(vbp) v(xbbgen.rtop) v(xbbgen.rbot)"
    rows = [f"{g} {vout} {current(g, vout)} {supply} 0.4 {supply - 0.4} {0.9 if bias else 0.1} 0.2" for g in gates]
    name = f"pass_{vout}.txt"
    (folder / name).write_text(head + "\n" + "\n".join(rows) + "\n")
    return name


def test_read_pass_orients_the_grid(tmp_path):
    supply, gates = 1.8, [0.25, 0.5, 0.75, 1.0, 1.25]
    current = lambda gate, vout: 1e-3 * (supply - gate) + 1e-4 * (supply - vout)
    names = [write_pass(tmp_path, supply, gates, vout, current) for vout in (1.0, 1.2, 1.3, 1.7)]
    source_gate, source_drain, table = model_bench.read_pass(tmp_path, supply, names)
    assert source_gate == pytest.approx([0.55, 0.8, 1.05, 1.3, 1.55])
    assert source_drain == pytest.approx([0.1, 0.5, 0.6, 0.8])
    assert table[0][0] == pytest.approx(current(1.25, 1.7)) and table[-1][-1] == pytest.approx(current(0.25, 1.0))
    assert table[1][2] == pytest.approx(current(1.0, 1.2))


def test_read_pass_refuses_a_ragged_or_dead_sweep(tmp_path):
    supply, current = 1.8, lambda gate, vout: 1e-3
    names = [write_pass(tmp_path, supply, [0.25, 0.5, 0.75], vout, current) for vout in (1.0, 1.2, 1.3)]
    names.append(write_pass(tmp_path, supply, [0.25, 0.5], 1.7, current))
    with pytest.raises(MeasureError):
        model_bench.read_pass(tmp_path, supply, names)
    names[-1] = write_pass(tmp_path, supply, [0.25, 0.5, 0.75], 1.7, current, bias=False)
    with pytest.raises(MeasureError):
        model_bench.read_pass(tmp_path, supply, names)
    with pytest.raises(MeasureError):
        model_bench.read_pass(tmp_path, supply, names[:3] + ["missing.txt"])


def test_mismatch_header_needs_its_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    text = model_bench.mismatch_header(header, 7005)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7005 reltol=1e-4" in text
    header.write_text(".option seed=1\n")
    with pytest.raises(MeasureError):
        model_bench.mismatch_header(header, 7005)


def test_rename_gives_each_copy_its_own_nets():
    text = "xota vin 0 ref fb gate colrail_ota\nVin vin 0 1.8\nRref vref_source ref 10k\n.option itl1=500\n"
    lines = model_bench.rename(text, "lp").splitlines()
    assert lines[0] == "xota_lp vin_lp 0 ref_lp fb_lp gate_lp colrail_ota"
    assert lines[1] == "Vin_lp vin_lp 0 1.8"
    assert lines[2] == "Rref_lp vref_source_lp ref_lp 10k"
    assert lines[3] == ".option itl1=500"



def test_model_bench_names_its_three_benches(monkeypatch, capsys):
    assert model_bench.main(["model_bench"]) == 2
    assert model_bench.main(["model_bench", "every"]) == 2
    assert "one of model, curves, nominal" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["model_bench", "nominal"]) == 1
    assert "model nominal: SIGNOFF_DIR is not set" in capsys.readouterr().err
