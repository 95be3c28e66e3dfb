import math
from pathlib import Path

import numpy as np
import pytest

from colrail.measure import (
    MeasureError,
    droop_peak,
    dropout_mv,
    gain_margin_db,
    overshoot_pct,
    phase_margin,
    read_table,
    settled_error_pct,
    settling_time,
    tian_loop_gain,
    time_above,
)

CASES = Path(__file__).parent / "cases"


# read_table

def test_read_table_transient_columns():
    table = read_table(CASES / "rc_tran.txt", ["time", "V(OUT)", "v(in)", "i(v1)"])
    assert table["time"][-1] == pytest.approx(1e-6)
    assert table["v(in)"][-1] == 1.0

    # the source current of the 1 kOhm RC is (v(out) - v(in)) / 1 kOhm
    expected = (table["V(OUT)"] - table["v(in)"]) / 1e3
    assert np.allclose(table["i(v1)"], expected, rtol=1e-6, atol=1e-12)


def test_read_table_complex_ac():
    table = read_table(CASES / "rc_ac.txt", ["frequency", "v(out)", "i(v1)"])
    assert np.isrealobj(table["frequency"])
    assert np.iscomplexobj(table["v(out)"])

    lowpass = 1 / (1 + 2j * np.pi * table["frequency"] * 1e3 * 1e-9)
    assert np.allclose(table["v(out)"], lowpass, rtol=1e-6)
    assert np.allclose(table["i(v1)"], (lowpass - 1) / 1e3, rtol=1e-6)


def test_read_table_missing_file():
    with pytest.raises(MeasureError, match="no such table"):
        read_table(CASES / "absent.txt", ["time"])


def test_read_table_missing_column():
    with pytest.raises(MeasureError, match=r"no column 'v\(fb\)'"):
        read_table(CASES / "rc_tran.txt", ["time", "v(fb)"])


def test_read_table_truncated_line():
    with pytest.raises(MeasureError, match="line 5: 3 fields"):
        read_table(CASES / "rc_tran_truncated.txt", ["time"])


def test_read_table_text_in_data(tmp_path):
    path = tmp_path / "text.txt"
    path.write_text(" time v(out)\n 0 1.2\n 1e-9 error\n")
    with pytest.raises(MeasureError, match="line 3: not a number"):
        read_table(path, ["time"])


def test_read_table_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(out)\n 0 1.2\n 1e-9 nan\n")
    with pytest.raises(MeasureError, match="NaN"):
        read_table(path, ["v(out)"])


@pytest.mark.parametrize("text", ["", " time v(out)\n"])
def test_read_table_no_data(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="empty|no data"):
        read_table(path, ["time"])


# settling_time

def test_settling_time_exponential():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 200001)
    step = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / tau))
    assert settling_time(t, step, 2e-6, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-4)


@pytest.mark.parametrize("v", [[0, 1.2, 0.9, 1.05, 1.0, 1.0], [2, 0.8, 1.1, 0.95, 1.0, 1.0]])
def test_settling_time_uses_the_edge_it_left(v):
    t = np.arange(6.0)
    assert settling_time(t, v, 0.0, 1.0, 0.02) == pytest.approx(3.6)
    assert settling_time(t, v, 1.0, 1.0, 0.02) == pytest.approx(2.6)


def test_settling_time_never_leaves():
    t = np.arange(5.0)
    v = [3.0, 1.0, 1.005, 0.995, 1.0]
    assert settling_time(t, v, 1.0, 1.0, 0.01) == 0.0


def test_settling_time_not_settled():
    t = np.arange(5.0)
    with pytest.raises(MeasureError, match="end of the record"):
        settling_time(t, [0, 1, 1, 1, 1.1], 0.0, 1.0, 0.01)


def test_settling_time_start_outside():
    t = np.arange(5.0)
    with pytest.raises(MeasureError, match="t_start"):
        settling_time(t, np.ones(5), 6.0, 1.0, 0.01)


# droop_peak

def test_droop_peak_window():
    t = np.arange(10.0)
    v = np.array([0.5, 1.3, 1.2, 1.35, 1.25, 1.3, 1.3, 2.0, 0.0, 1.3])
    droop, peak = droop_peak(t, v, 1.0, 6.0, 1.3)
    assert droop == pytest.approx(0.10)
    assert peak == pytest.approx(0.05)


def test_droop_peak_negative():
    t = np.arange(4.0)
    droop, peak = droop_peak(t, [1.32, 1.35, 1.33, 1.32], 0.0, 3.0, 1.3)
    assert droop == pytest.approx(-0.02)
    assert peak == pytest.approx(0.05)


def test_droop_peak_empty_window():
    with pytest.raises(MeasureError, match="no sample"):
        droop_peak(np.arange(4.0), np.ones(4), 1.2, 1.8, 1.0)


# time_above

def test_time_above_triangle():
    # a triangle between 0 and 2 spends half of each slope above 1
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert time_above(t, v, 1.0, 0.0, 4.0) == pytest.approx(2.0)
    assert time_above(t, v, 1.0, 1.0, 3.0) == pytest.approx(1.0)
    assert time_above(t, v, 1.5, 0.0, 4.0) == pytest.approx(1.0)


def test_time_above_window_between_samples():
    t = np.array([0.0, 10.0])
    v = np.array([0.0, 10.0])
    assert time_above(t, v, 4.0, 2.0, 7.0) == pytest.approx(3.0)


def test_time_above_never_and_always():
    t = np.linspace(0, 1e-5, 101)
    v = np.sin(2 * np.pi * 1e5 * t)
    assert time_above(t, v, 1.5, 0.0, 1e-5) == 0.0
    assert time_above(t, v, -1.5, 2e-6, 1e-5) == pytest.approx(8e-6)


def test_time_above_outside_the_record():
    t = np.array([0.0, 1.0])
    with pytest.raises(MeasureError, match="outside the record"):
        time_above(t, t, 0.5, 0.0, 2.0)
    with pytest.raises(MeasureError, match="before"):
        time_above(t, t, 0.5, 0.8, 0.2)


# overshoot_pct

def test_overshoot_second_order():
    zeta = 0.5
    omega = 2 * np.pi * 1e6
    damped = omega * math.sqrt(1 - zeta**2)
    t = np.linspace(0, 5e-6, 500001)
    v = 1.3 * (1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * t)))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert overshoot_pct(t, v, 0.0, 1.3) == pytest.approx(expected, abs=1e-3)


def test_overshoot_ignores_before_start_and_keeps_sign():
    t = np.arange(5.0)
    v = [2.0, 0.5, 0.8, 0.9, 0.9]
    assert overshoot_pct(t, v, 1.0, 1.0) == pytest.approx(-10.0)
    assert overshoot_pct(t, v, 0.0, 1.0) == pytest.approx(100.0)


def test_overshoot_zero_final():
    with pytest.raises(MeasureError, match="final"):
        overshoot_pct(np.arange(3.0), np.ones(3), 0.0, 0.0)


# settled_error_pct

@pytest.mark.parametrize("order", [1, -1])
def test_settled_error_worst_window(order):
    t = np.arange(12.0)
    v = np.full(12, 1.3)
    v[2] = 1.313
    v[5] = 1.43
    v[8] = 1.274
    windows = [(1.0, 3.0), (7.0, 9.0)][::order]
    assert settled_error_pct(t, v, windows, 1.3) == pytest.approx(2.0)


def test_settled_error_empty_window():
    with pytest.raises(MeasureError, match="no sample"):
        settled_error_pct(np.arange(4.0), np.ones(4), [(0.0, 1.0), (1.2, 1.8)], 1.0)


# dropout_mv

def regulator(vin):
    # line slope 20 mV/V in regulation, VOUT falling at 2 V/V in dropout
    return np.minimum(1.3 + 0.02 * (vin - 1.8), 2 * vin - 1.7)


@pytest.mark.parametrize("direction", [1, -1])
def test_dropout_either_sweep_direction(direction):
    vin = np.linspace(1.3, 1.95, 131)[::direction]
    dropout, vin_drop = dropout_mv(vin, regulator(vin))
    assert vin_drop == pytest.approx(1.49350, abs=1e-6)
    assert dropout == pytest.approx(206.5, abs=1e-3)


def test_dropout_reference_and_fraction():
    vin = np.linspace(1.3, 1.95, 131)
    vout = regulator(vin)

    reference = 1.3 + 0.02 * (1.9 - 1.8)
    dropout, vin_drop = dropout_mv(vin, vout, vin_ref=1.9, fraction=0.02)
    target = 0.98 * reference
    assert vin_drop == pytest.approx((target + 1.7) / 2, abs=1e-6)
    assert dropout == pytest.approx(1000 * (vin_drop - target), abs=1e-3)


def test_dropout_highest_point():
    vin = np.array([1.2, 1.3, 1.4, 1.5, 1.6, 1.8])
    vout = np.array([1.0, 1.29, 1.1, 1.25, 1.3, 1.3])
    dropout, vin_drop = dropout_mv(vin, vout)
    assert vin_drop == pytest.approx(1.5 + 0.037 / 0.05 * 0.1)
    assert dropout == pytest.approx(1000 * (vin_drop - 1.287))


def test_dropout_never_falls():
    vin = np.linspace(1.5, 1.95, 10)
    with pytest.raises(MeasureError, match="never falls"):
        dropout_mv(vin, np.full(10, 1.3))


def test_dropout_reference_outside_sweep():
    vin = np.linspace(1.2, 1.7, 10)
    with pytest.raises(MeasureError, match="vin_ref"):
        dropout_mv(vin, regulator(vin))


def test_dropout_unsorted_vin():
    with pytest.raises(MeasureError, match="increasing"):
        dropout_mv([1.5, 1.9, 1.7, 2.0], [1.2, 1.3, 1.3, 1.3])


# tian_loop_gain

FREQ = np.logspace(0, 9, 901)


def two_sided_loop(freq):
    # inverting amplifier (-A) with output impedance Zo, loaded at its input by Zi
    s = 2j * np.pi * freq
    gain = 300 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6)))
    output = 20e3 / (1 + s * 20e3 * 2e-12)
    load = 100e3 / (1 + s * 100e3 * 1e-12)
    return gain, output, load


def probe_runs(freq, probe_side):
    # closed-form node solutions with Vprobe + on node x and Iinj 0 x
    gain, output, load = two_sided_loop(freq)
    admittance = (1 + gain) / output + 1 / load
    runs = []
    for source, injected in [(1, 0), (0, 1)]:
        if probe_side == "input":
            v_input = (injected + source / output) / admittance
            v_output = v_input - source
            runs += [v_input, (v_output + gain * v_input) / output]
        else:
            v_input = (injected - source / output) / admittance
            v_output = v_input + source
            runs += [v_output, v_input / load]
    return runs


@pytest.mark.parametrize("probe_side", ["input", "output"])
def test_tian_matches_known_loop(probe_side):
    gain, output, load = two_sided_loop(FREQ)
    expected = gain * load / (load + output)
    loop_gain = tian_loop_gain(*probe_runs(FREQ, probe_side))
    assert np.allclose(loop_gain, expected, rtol=1e-9)
    assert loop_gain[0].real == pytest.approx(300 * 100 / 120, rel=1e-3)


def test_tian_length_mismatch():
    vx1, ip1, vx2, ip2 = probe_runs(FREQ, "input")
    with pytest.raises(MeasureError, match="lengths"):
        tian_loop_gain(vx1, ip1[:-1], vx2, ip2)


def test_tian_nan():
    vx1, ip1, vx2, ip2 = probe_runs(FREQ, "input")
    vx2[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tian_loop_gain(vx1, ip1, vx2, ip2)


# phase_margin and gain_margin_db

def two_pole(freq, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def shaped(freq, corners, gain_db, phase_deg):
    # gain and phase piecewise linear in log f, so interpolation is exact
    log_freq = np.log10(freq)
    gain = np.interp(log_freq, np.log10(corners), gain_db)
    phase = np.interp(log_freq, np.log10(corners), phase_deg)
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_two_pole():
    # second pole at the unity crossing: 45 deg from it, atan(1000) from the first
    dc_gain = math.sqrt((1 + 1e6) * 2)
    margin, unity = phase_margin(FREQ, two_pole(FREQ, dc_gain, 1e3, 1e6))
    assert margin == pytest.approx(180 - 45 - math.degrees(math.atan(1000)), abs=0.02)
    assert unity == pytest.approx(1e6, rel=2e-3)


@pytest.mark.parametrize("phases, worst", [([-120, -100, -150], (30, 1e5)), ([-150, -100, -120], (30, 1e3))])
def test_phase_margin_worst_of_three_crossings(phases, worst):
    corners = [1, 1e3, 3e3, 1e4, 3e4, 1e5, 1e9]
    gain_db = [40, 0, -6, 0, 6, 0, -80]
    phase_deg = [-5, phases[0], -100, phases[1], -100, phases[2], -170]
    margin, unity = phase_margin(FREQ, shaped(FREQ, corners, gain_db, phase_deg))
    assert margin == pytest.approx(worst[0], abs=1e-6)
    assert unity == pytest.approx(worst[1], rel=1e-6)


def test_phase_margin_past_180():
    corners = [1, 1e5, 1e9]
    loop_gain = shaped(FREQ, corners, [40, 0, -80], [-10, -200, -300])
    margin, unity = phase_margin(FREQ, loop_gain)
    assert margin == pytest.approx(-20, abs=1e-6)
    assert unity == pytest.approx(1e5, rel=1e-6)


def test_phase_margin_positive_feedback():
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQ, -two_pole(FREQ, 100, 1e3, 1e6))


def test_phase_margin_no_crossing():
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))


def test_phase_margin_zero_frequency():
    freq = np.linspace(0, 1e6, 11)
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(freq, np.ones(11, complex))


def test_gain_margin_three_poles():
    # three equal poles reach -180 deg at sqrt(3) times the pole, where |T| = T(0) / 8
    loop_gain = 4 / (1 + 1j * FREQ / 1e5) ** 3
    assert gain_margin_db(FREQ, loop_gain) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_gain_margin_never_180():
    assert gain_margin_db(FREQ, two_pole(FREQ, 1e3, 1e3, 1e6)) == math.inf


@pytest.mark.parametrize("gains, first", [([-10, -20], 9), ([-20, -10], 18)])
def test_gain_margin_first_crossing(gains, first):
    # phase passes -180 deg at 10**3.9 Hz, where the gain is 0.9 of its value at 1e4 Hz
    corners = [1, 1e3, 1e4, 1e5, 1e6, 1e9]
    loop_gain = shaped(FREQ, corners, [40, 0, gains[0], -15, gains[1], -60], [-10, -90, -190, -150, -190, -170])
    assert gain_margin_db(FREQ, loop_gain) == pytest.approx(first, abs=1e-6)


# malformed arrays

@pytest.mark.parametrize(
    "call",
    [
        lambda t, v: settling_time(t, v, 0.0, 1.0, 0.01),
        lambda t, v: droop_peak(t, v, 0.0, 3.0, 1.0),
        lambda t, v: overshoot_pct(t, v, 0.0, 1.0),
        lambda t, v: settled_error_pct(t, v, [(0.0, 3.0)], 1.0),
        lambda t, v: dropout_mv(t, v, vin_ref=2.0),
        lambda t, v: phase_margin(t + 1, v),
        lambda t, v: gain_margin_db(t + 1, v),
    ],
    ids=["settling", "droop", "overshoot", "settled_error", "dropout", "phase_margin", "gain_margin"],
)
@pytest.mark.parametrize(
    "t, v, message",
    [
        ([], [], "non-empty"),
        ([0.0, 1.0, 2.0, 3.0], [1.0, np.nan, 1.0, 1.0], "NaN"),
        ([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0], "samples"),
        ([0.0, 2.0, 1.0, 3.0], [1.0, 1.0, 1.0, 1.0], "increasing"),
    ],
    ids=["empty", "nan", "length", "order"],
)
def test_malformed_input(call, t, v, message):
    with pytest.raises(MeasureError, match=message):
        call(np.asarray(t), np.asarray(v))
