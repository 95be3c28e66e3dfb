import pytest

from colrail import results


def test_figure_of_merit_known_answer():
    # 100 pF, 93.72 mV, 94.83 uA, 10 mA step: 8.888 ps
    assert results.figure_of_merit(93.72, 94.83) == pytest.approx(8.888, rel=1e-3)


def test_figure_of_merit_refuses_a_missing_sign():
    with pytest.raises(ValueError):
        results.figure_of_merit(-93.72, 94.83)
    with pytest.raises(ValueError):
        results.figure_of_merit(93.72, 0.0)


def test_merit_line_takes_each_corner_worst():
    values = {"step_full_droop": {"tt": [90.0, 100.0], "ss_cold": [100.0]},
              "iq_full_corners": {"tt": [100.0], "ss_cold": [50.0, 40.0]}}
    cells = results.merit_line(values).split("|")[3:7]
    assert [cell.strip() for cell in cells] == ["10", "5", "no value", "no value"]
