import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from mc_pair import NAMES, UNCAL_NAMES, figures, without_mismatch  # noqa: E402
from spicerun import BenchError, read_figures  # noqa: E402

LOG = """Circuit: * mc
vdd_end             =  1.799980e+00
vref_cal = 1.23429
vref_uncal = 1.24281
code = 9
"""


def test_reads_echoed_figures():
    assert read_figures(LOG, NAMES + UNCAL_NAMES) == {"vref_cal": 1.23429, "vref_uncal": 1.24281, "code": 9.0}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="no value for code"):
        read_figures(LOG.replace("code = 9\n", ""), NAMES + UNCAL_NAMES)


def test_empty_echo_fails():
    # ngspice echoes an empty value when the vector behind it was never made
    with pytest.raises(BenchError, match="not a number"):
        read_figures(LOG.replace("vref_cal = 1.23429", "vref_cal = "), NAMES + UNCAL_NAMES)


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        read_figures(LOG.replace("1.24281", "1.2x4281"), NAMES + UNCAL_NAMES)


def test_error_is_magnitude_and_uncalibrated_is_signed_both_ways():
    low = {"vref_cal": 1.2300, "vref_uncal": 1.2000, "code": 14.0}
    high = {"vref_cal": 1.2350, "vref_uncal": 1.2100, "code": 17.0}
    up = figures(high, low)
    down = figures(low, high)
    assert up["vref_err_mv"] == pytest.approx(5.0) and down["vref_err_mv"] == pytest.approx(5.0)
    assert up["vref_uncal_mv"] == pytest.approx(10.0) and down["vref_uncal_mv"] == pytest.approx(-10.0)
    assert down["vref_nominal"] == 1.2350 and down["code_nominal"] == 17.0


def test_mismatch_switched_off_once():
    header = "* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
    assert without_mismatch(header) == "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"


def test_header_without_switch_fails():
    with pytest.raises(BenchError, match="found 0"):
        without_mismatch("* tt\n.param MC_PR_SWITCH=0\n")
