import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tccal  # noqa: E402
from spicerun import BenchError, read_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = [-40.0 + 5 * step for step in range(34)]
HEADER = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n.temp 125\n.param vdd=1.8\n"


def line(offset, slope):
    return [offset + slope * (temp - 27.0) for temp in TEMPS]


def test_tc_and_errors_of_a_tilted_sample_on_a_flat_part():
    # 1 mV high at 27 C and 20 uV/C steeper than the flat mismatch-free part
    result = tccal.figures(9, TEMPS, line(1.201, 20e-6), 15, TEMPS, line(1.2, 0.0))
    assert result["tc_ppm"] == pytest.approx(20e-6 / 1.201 * 1e6, rel=1e-9)
    assert result["tc_free_ppm"] == pytest.approx(0.0, abs=1e-9)
    assert result["err_m40_mv"] == pytest.approx(1.0 - 67 * 0.02, rel=1e-9)
    assert result["err_27_mv"] == pytest.approx(1.0, rel=1e-9)
    assert result["err_125_mv"] == pytest.approx(1.0 + 98 * 0.02, rel=1e-9)
    assert result["drift_mv"] == pytest.approx(165 * 0.02, rel=1e-9)
    assert result["vref_27"] == pytest.approx(1.201) and result["vref_free_27"] == pytest.approx(1.2)
    assert (result["code"], result["code_free"]) == (9, 15)


def test_errors_change_sign_and_tcs_swap_when_the_parts_swap():
    tilted, flat = line(1.201, 20e-6), line(1.2, -6e-6)
    forward = tccal.figures(9, TEMPS, tilted, 15, TEMPS, flat)
    backward = tccal.figures(15, TEMPS, flat, 9, TEMPS, tilted)
    for name in ("err_m40_mv", "err_27_mv", "err_125_mv"):
        assert backward[name] == pytest.approx(-forward[name], rel=1e-9)
    assert backward["tc_ppm"] == pytest.approx(forward["tc_free_ppm"], rel=1e-9)
    assert backward["tc_free_ppm"] == pytest.approx(forward["tc_ppm"], rel=1e-9)
    assert forward["tc_ppm"] > forward["tc_free_ppm"]


def test_drift_is_the_spread_of_the_three_errors_whichever_is_largest():
    # a tent with its top at 25 C, so 27 C sits on its falling side: 1.98 mV there, 1.35 mV at -40 C, 1.0 mV at 125 C
    tent = [1.2 + 2e-3 - 10e-6 * abs(temp - 25.0) for temp in TEMPS]
    result = tccal.figures(16, TEMPS, tent, 16, TEMPS, line(1.2, 0.0))
    assert result["err_27_mv"] == pytest.approx(1.98, rel=1e-9)
    assert result["err_m40_mv"] == pytest.approx(1.35, rel=1e-9)
    assert result["err_125_mv"] == pytest.approx(1.0, rel=1e-9)
    assert result["drift_mv"] == pytest.approx(0.98, rel=1e-9)

    # the same tent upside down: the error at 27 C is now the smallest, and the drift is the same
    inverted = tccal.figures(16, TEMPS, line(1.2, 0.0), 16, TEMPS, tent)
    assert inverted["drift_mv"] == pytest.approx(0.98, rel=1e-9)


def test_error_at_27_c_is_interpolated_between_sweep_points():
    # 25 and 30 C are swept; a step of 0.5 mV between them puts 27 C at 0.2 mV
    vrefs = [1.2 + (0.5e-3 if temp >= 30 else 0.0) for temp in TEMPS]
    result = tccal.figures(16, TEMPS, vrefs, 16, TEMPS, line(1.2, 0.0))
    assert result["err_27_mv"] == pytest.approx(0.2, rel=1e-9)


def test_sweeps_on_different_temperatures_fail():
    with pytest.raises(BenchError, match="different temperatures"):
        tccal.figures(16, TEMPS, line(1.2, 0), 16, TEMPS[:-1] + [130.0], line(1.2, 0))


def test_sweep_that_stops_short_of_125_c_fails():
    with pytest.raises(BenchError, match="outside the sweep"):
        tccal.figures(16, TEMPS[:-1], line(1.2, 0)[:-1], 16, TEMPS[:-1], line(1.2, 0)[:-1])


def test_reads_a_simulated_sweep():
    temps, vrefs = read_sweep(CASES / "tccal_sweep_free.txt")
    assert temps == TEMPS
    assert 1.2 < min(vrefs) < max(vrefs) < 1.25


def test_truncated_sweep_fails():
    with pytest.raises(BenchError, match="not two numbers"):
        read_sweep(CASES / "tccal_sweep_truncated.txt")


class FakeRuns:
    """Stands in for ngspice: the sample's part is 2 mV high and tilted, the mismatch-free part flat."""

    def __init__(self):
        self.decks = {}

    def simulate(self, label, text, folder, names):
        self.decks[label] = text
        return {"code": 11.0 if "MC_MM_SWITCH=1" in text else 15.0}

    def sweep(self, label, text, folder):
        self.decks[label] = text
        return TEMPS, line(1.202, 12e-6) if "MC_MM_SWITCH=1" in text else line(1.2, 0.0)


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = FakeRuns()
    monkeypatch.setattr(tccal, "simulate", runs.simulate)
    monkeypatch.setattr(tccal, "sweep", runs.sweep)
    return runs


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_both_parts_calibrate_at_27_c_and_sweep_at_their_own_code(inputs, capsys):
    assert tccal.main() == 0
    decks = inputs.decks
    assert sorted(decks) == ["cal_free", "cal_sample", "sweep_free", "sweep_sample"]
    assert "\n.temp 27\n" in decks["cal_sample"] and "\n.temp 27\n" in decks["cal_free"]
    assert "MC_MM_SWITCH=1" in decks["sweep_sample"] and "MC_MM_SWITCH=0" in decks["sweep_free"]
    assert ".param code = 11\n" in decks["sweep_sample"] and ".param code = 15\n" in decks["sweep_free"]
    assert f".param temp_step = {tccal.STEP_C}\n" in decks["sweep_sample"]
    figures = printed(capsys.readouterr().out)
    assert figures["code"] == 11 and figures["code_free"] == 15
    assert figures["tc_ppm"] == pytest.approx(12e-6 / 1.202 * 1e6, rel=1e-5)
    assert figures["err_125_mv"] == pytest.approx(2.0 + 98 * 0.012, rel=1e-5)


def test_a_failed_simulation_fails_the_bench(inputs, monkeypatch, capsys):
    def broken(label, text, folder, names):
        raise BenchError(f"{label}: ngspice exited with 1")

    monkeypatch.setattr(tccal, "simulate", broken)
    assert tccal.main() == 1
    output = capsys.readouterr()
    assert output.out == "" and "ngspice exited with 1" in output.err


def test_a_garbled_sweep_fails_the_bench(inputs, monkeypatch, capsys):
    def garbled(label, text, folder):
        return read_sweep(CASES / "tccal_sweep_truncated.txt")

    monkeypatch.setattr(tccal, "sweep", garbled)
    assert tccal.main() == 1
    assert capsys.readouterr().out == ""


def test_header_without_a_mismatch_switch_fails_the_bench(inputs, tmp_path, capsys):
    (tmp_path / "header.spice").write_text(HEADER.replace(".param MC_MM_SWITCH=1\n", ""))
    assert tccal.main() == 1
    assert capsys.readouterr().out == ""


def test_missing_header_fails_the_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tccal.main() == 2
