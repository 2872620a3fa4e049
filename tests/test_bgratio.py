import math
from pathlib import Path

import pytest

from bgratio import BOLTZMANN_OVER_Q, SlopeError, area_ratio, read_vbe, resistor_ratio, slope_ratio
from bgratio.cli import main

CASES = Path(__file__).parent / "cases"


def test_ratio_from_a_and_n():
    assert resistor_ratio(23.53, 8) == pytest.approx(11.32, abs=0.005)


def test_n_from_a_and_ratio():
    assert area_ratio(23.53, 10) == pytest.approx(10.52, abs=0.005)


def test_ratio_and_area_are_inverse():
    assert area_ratio(21.7, resistor_ratio(21.7, 8)) == pytest.approx(8)


def test_linear_slope_known_answer():
    # -2.000 mV/K gives A = 23.209; a factor of 2 or a lost sign is far outside 0.01
    a = slope_ratio(read_vbe(CASES / "vbe_linear.txt"))
    assert a == pytest.approx(2.0e-3 / BOLTZMANN_OVER_Q, abs=0.01)
    assert a == pytest.approx(23.209, abs=0.01)


def test_slope_taken_at_mid_range_not_mean():
    # curved VBE: slope -1.9 mV/K at 42.5 C; a straight-line fit over a range centred elsewhere would differ
    points = [(t, 0.65 - 1.9e-3 * (t - 42.5) - 2e-6 * (t - 42.5) ** 2) for t in range(-40, 126, 5)]
    assert slope_ratio(points, 42.5) == pytest.approx(1.9e-3 / BOLTZMANN_OVER_Q, rel=1e-6)
    assert slope_ratio(points, 0.0) == pytest.approx((1.9e-3 - 2 * 2e-6 * 42.5) / BOLTZMANN_OVER_Q, rel=1e-6)


def test_rising_vbe_is_refused():
    points = [(t, 0.5 + 2e-3 * t) for t in range(-40, 126, 5)]
    with pytest.raises(SlopeError, match="rises"):
        slope_ratio(points)


def test_missing_file_fails():
    with pytest.raises(SlopeError, match="no such file"):
        read_vbe(CASES / "no_such_sweep.txt")


def test_empty_file_fails():
    with pytest.raises(SlopeError, match="at least 3 points"):
        read_vbe(CASES / "vbe_empty.txt")


def test_garbled_file_fails():
    with pytest.raises(SlopeError, match="not a number"):
        read_vbe(CASES / "vbe_garbled.txt")


def test_point_outside_sweep_fails():
    with pytest.raises(SlopeError, match="outside"):
        slope_ratio(read_vbe(CASES / "vbe_linear.txt"), 150.0)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        resistor_ratio(23.53, 1)
    with pytest.raises(ValueError):
        area_ratio(-1, 10)


def test_command_line(capsys):
    assert main(["ratio", "--a", "23.53", "--n", "8"]) == 0
    assert capsys.readouterr().out.strip() == "r2_over_r1 = 11.3155"
    assert main(["area", "--a", "23.53", "--r2r1", "10"]) == 0
    assert capsys.readouterr().out.strip() == "n = 10.5171"
    assert main(["slope", str(CASES / "vbe_garbled.txt")]) == 2
    assert "not a number" in capsys.readouterr().err
