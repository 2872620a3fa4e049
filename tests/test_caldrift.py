import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from caldrift import box_tc_ppm, drift_mv, figures, piece  # noqa: E402
from spicerun import read_sweep  # noqa: E402
from spicerun import BenchError  # noqa: E402

TEMPS = [-40.0 + 5 * step for step in range(34)]


def line(offset, slope):
    return [offset + slope * (temp - 27.0) for temp in TEMPS]


def test_box_tc_of_a_straight_line():
    # 12 uV/C on 1.2 V is 10 ppm/C
    assert box_tc_ppm(TEMPS, line(1.2, 12e-6)) == pytest.approx(10.0, rel=1e-9)


def test_box_tc_is_a_magnitude_for_either_slope():
    assert box_tc_ppm(TEMPS, line(1.2, -24e-6)) == pytest.approx(20.0, rel=1e-9)


def test_drift_is_the_spread_of_the_difference_either_way():
    offset_part = line(1.23, 20e-6)
    free_part = line(1.20, 0.0)
    # 20 uV/C over 165 C is 3.3 mV; the 30 mV constant difference does not count
    assert drift_mv(TEMPS, offset_part, TEMPS, free_part) == pytest.approx(3.3, rel=1e-9)
    assert drift_mv(TEMPS, free_part, TEMPS, offset_part) == pytest.approx(3.3, rel=1e-9)


def test_sweeps_on_different_temperatures_fail():
    with pytest.raises(BenchError, match="different temperatures"):
        drift_mv(TEMPS, line(1.2, 0), TEMPS[:-1] + [130.0], line(1.2, 0))


def test_figures_of_one_piece():
    # the offset part 24 uV/C steep against a 6 uV/C free part
    result = figures((TEMPS, line(1.2, 24e-6)), (TEMPS, line(1.2, 6e-6)))
    assert result["tc_ppm"] == pytest.approx(20.0, rel=1e-9)
    assert result["err_mv"] == pytest.approx(18e-6 * 165 * 1e3, rel=1e-9)


@pytest.mark.parametrize("cal_temp, offset", [("-40", "12"), ("125", "-12"), ("125.0", "12.0")])
def test_piece_from_the_environment(monkeypatch, cal_temp, offset):
    monkeypatch.setenv("SIGNOFF_CAL_TEMP", cal_temp)
    monkeypatch.setenv("SIGNOFF_OFFSET_LSB", offset)
    assert piece() == (int(float(cal_temp)), int(float(offset)))


@pytest.mark.parametrize("cal_temp, offset, message", [
    (None, "12", "SIGNOFF_CAL_TEMP is not set"),
    ("-40", None, "SIGNOFF_OFFSET_LSB is not set"),
    ("27", "12", "not one of"),
    ("-40", "0", "not one of"),
    ("-40", "twelve", "not a number"),
])
def test_piece_outside_the_bench_fails(monkeypatch, cal_temp, offset, message):
    for name, value in (("SIGNOFF_CAL_TEMP", cal_temp), ("SIGNOFF_OFFSET_LSB", offset)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(BenchError, match=message):
        piece()


def test_reads_a_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -4.0e+01  1.2300e+00\n 2.7e+01  1.2400e+00\n 1.25e+02  1.2350e+00\n")
    assert read_sweep(path) == ([-40.0, 27.0, 125.0], [1.23, 1.24, 1.235])


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -4.0e+01  1.2300e+00\n 2.7e+01  nan\n 1.25e+02  1.2350e+00\n")
    with pytest.raises(BenchError, match="not two numbers"):
        read_sweep(path)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(BenchError, match="0 points"):
        read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "sweep.txt")


def test_sweep_that_misses_27_c_fails():
    with pytest.raises(BenchError, match="outside the sweep"):
        box_tc_ppm([30.0, 40.0, 50.0], [1.2, 1.2, 1.2])
