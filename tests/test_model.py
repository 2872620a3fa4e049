import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from spicerun import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = model.TEMPS


def vt(temp):
    return model.K_OVER_Q * (temp + model.KELVIN)


# fits with known answers

def test_least_squares_recovers_a_line():
    xs = [0.0, 1.0, 2.0, 5.0]
    assert model.least_squares([[1.0] * 4, xs], [2.0 + 3.0 * x for x in xs]) == pytest.approx([2.0, 3.0], abs=1e-12)


def test_least_squares_refuses_terms_that_move_together():
    with pytest.raises(BenchError, match="singular"):
        model.least_squares([[1.0, 2.0, 3.0], [2.0, 4.0, 6.0]], [1.0, 2.0, 3.0])


def test_least_squares_refuses_too_few_points():
    with pytest.raises(BenchError, match="can't fit"):
        model.least_squares([[1.0], [2.0]], [1.0])


def test_vbe_fit_gives_back_its_parameters():
    truth = {"VG0": 1.12, "VBE0": 0.70, "ETA": 4.0}
    vbe = [model.vbe_at(truth, temp) for temp in TEMPS]
    fit, worst = model.fit_vbe(TEMPS, vbe)
    assert fit == pytest.approx(truth, abs=1e-9)
    assert worst < 1e-12


def test_ln_n_of_an_eight_unit_array_is_ln_8_and_keeps_its_sign():
    e2 = [0.6 - 2e-3 * (temp - 27.0) for temp in TEMPS]
    e1 = [b + vt(temp) * math.log(8) for temp, b in zip(TEMPS, e2)]
    fit = model.fit_ln_n(TEMPS, e1, e2)
    assert fit["LN_N"] == pytest.approx(math.log(8), rel=1e-9)
    assert fit["LN_N_TC1"] == pytest.approx(0.0, abs=1e-12)
    assert model.fit_ln_n(TEMPS, e2, e1)["LN_N"] == pytest.approx(-math.log(8), rel=1e-9)


def test_resistor_fit():
    r1 = [17.5e3 * (1 + 5e-4 * (temp - 27.0)) for temp in TEMPS]
    fit = model.fit_resistors(TEMPS, r1, [9.75 * r for r in r1])
    assert fit["R21"] == pytest.approx(9.75, rel=1e-12)
    assert fit["R1"] == pytest.approx(17.5e3, rel=1e-12)
    assert fit["R1_TC1"] == pytest.approx(5e-4, rel=1e-9)


def test_nf_from_a_ten_percent_current_step():
    vbe = [0.7 - 2e-3 * (temp - 27.0) for temp in TEMPS]
    scaled = [v + 1.02 * vt(temp) * math.log(1.1) for temp, v in zip(TEMPS, vbe)]
    assert model.fit_nf(TEMPS, vbe, scaled, 1.1) == pytest.approx(1.02, rel=1e-9)


def test_offset_is_minus_the_input_difference_needed():
    # an amplifier that needs inp - inn = -0.2 mV has +0.2 mV at its + input
    fit = model.fit_offset(TEMPS, [-0.2e-3] * len(TEMPS))
    assert fit["VOS_AMP"] == pytest.approx(0.2e-3, rel=1e-9)


def test_trim_step_from_two_codes_and_its_sign():
    low = [-8 * 0.29e-3] * len(TEMPS)
    high = [8 * 0.29e-3] * len(TEMPS)
    assert model.fit_step(TEMPS, low, high, 16)["LSB"] == pytest.approx(0.29e-3, rel=1e-9)
    assert model.fit_step(TEMPS, high, low, 16)["LSB"] == pytest.approx(-0.29e-3, rel=1e-9)


def test_settling_time_constant():
    params = {"R21": 9.75, "NF": 1.0, "MIRROR": 1.0, "LN_N": 2.0}
    # (9.75 + 0.5) x 17.5 kOhm on 32 pF
    assert model.settling_ns(17.5e3, params, 32e-12) == pytest.approx(5740.0, rel=1e-9)
    with pytest.raises(BenchError):
        model.settling_ns(17.5e3, params, 0.0)


# comparison

@pytest.mark.parametrize("order", [(4, 28), (28, 4)])
def test_agreement_takes_the_worst_code_in_either_order(order):
    transistors = {code: [1.2, 1.21, 1.22] for code in order}
    shifted = {order[0]: [1.2, 1.2103, 1.22], order[1]: [1.2, 1.21, 1.2188]}
    err, worst, errors = model.agreement(shifted, transistors)
    assert err == pytest.approx(1.2, rel=1e-6)
    assert worst == order[1]
    assert errors[order[0]] == pytest.approx(0.3, rel=1e-6)


def test_agreement_is_a_magnitude_whichever_side_is_high():
    low, high = {16: [1.200, 1.210]}, {16: [1.200, 1.2115]}
    assert model.agreement(low, high)[0] == pytest.approx(1.5, rel=1e-6)
    assert model.agreement(high, low)[0] == pytest.approx(1.5, rel=1e-6)


def test_agreement_refuses_missing_codes_and_points():
    with pytest.raises(BenchError, match="codes differ"):
        model.agreement({16: [1.2]}, {16: [1.2], 28: [1.2]})
    with pytest.raises(BenchError, match="codes differ"):
        model.agreement({}, {})
    with pytest.raises(BenchError, match="points"):
        model.agreement({16: [1.2, 1.2]}, {16: [1.2]})


# inputs

def test_reads_a_table(tmp_path):
    path = tmp_path / "rarray.txt"
    path.write_text("".join(f" {temp:.8e}  {1e4 + temp:.8e}  {9e4:.8e}\n" for temp in TEMPS))
    r1, r2 = model.read_table(path, 3)
    assert r1[0] == pytest.approx(1e4 - 40.0) and r2[-1] == 9e4


def test_a_garbled_table_fails():
    with pytest.raises(BenchError, match="not 3 numbers"):
        model.read_table(CASES / "model_table_garbled.txt", 3)


def test_a_table_on_another_sweep_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" -4.0e+01  1.0\n 2.7e+01  1.0\n")
    with pytest.raises(BenchError, match="sweep"):
        model.read_table(path, 2)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_table(tmp_path / "absent.txt", 2)


def test_model_output_with_nan_fails():
    with pytest.raises(BenchError, match="not a temperature and a voltage"):
        model.read_model_output((CASES / "model_output_nan.txt").read_text(), [-40.0, -25.0])


def test_model_output_with_a_point_missing_fails():
    with pytest.raises(BenchError, match="1 points"):
        model.read_model_output("vref -40.000 1.228\n", [-40.0, -25.0])


def test_parameter_names_are_checked():
    declared = model.model_parameters()
    assert "R21" in declared and "TAU_NS" in declared
    fitted = {name: 1.0 for name in declared if name not in model.UNFITTED}
    assert ".R21(1.0)" in model.svh(fitted, declared)
    with pytest.raises(BenchError, match="unknown"):
        model.svh(dict(fitted, R2_R1=9.75), declared)
    with pytest.raises(BenchError, match="not fitted"):
        model.svh({name: v for name, v in fitted.items() if name != "LSB"}, declared)


# the model itself in Icarus

DESIGN = {
    "VG0": 1.17, "VBE0": 0.70, "ETA": 4.0, "T0": 300.15, "NF": 1.0, "R21": 10.0, "R1_TC1": 0.0, "R1_TC2": 0.0,
    "LN_N": math.log(8), "LN_N_TC1": 0.0, "LN_N_TC2": 0.0, "MIRROR": 1.0, "MIRROR_TC": 0.0,
    "VOS_AMP": 0.0, "VOS_AMP_TC1": 0.0, "VOS_AMP_TC2": 0.0, "LSB": 0.25e-3, "LSB_TC": 0.0,
    "S_LINE": -1e-3, "VDD0": 1.8, "TAU_NS": 5000.0, "CMP_NOISE": 0.0,
}

def test_model_vref_at_27_c_is_vbe_plus_the_ptat_drop(tmp_path):
    (vref,) = model.run_model(DESIGN, tmp_path, "tt", 1.8, 16, [27.0])
    assert vref == pytest.approx(0.70 + 10.0 * vt(27.0) * math.log(8), abs=1e-8)


def test_model_trim_moves_vref_up_by_the_offset_gain(tmp_path):
    (base,) = model.run_model(DESIGN, tmp_path, "base", 1.8, 16, [27.0])
    (trimmed,) = model.run_model(DESIGN, tmp_path, "trimmed", 1.8, 20, [27.0])
    assert trimmed - base == pytest.approx(4 * 0.25e-3 * (10.0 + 1.0 / math.log(8)), rel=1e-6)


def test_model_supply_coefficient(tmp_path):
    (base,) = model.run_model(DESIGN, tmp_path, "base", 1.8, 16, [27.0])
    (high,) = model.run_model(DESIGN, tmp_path, "high", 1.9, 16, [27.0])
    assert high - base == pytest.approx(-0.1e-3, rel=1e-6)


def test_model_holds_vref_while_open_and_settles_with_tau_once_closed(tmp_path):
    compiled = tmp_path / "settle.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_settle_tb", "-o", str(compiled), str(model.MODEL),
                    str(CASES / "model_settle_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    values = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    start, held, after_tau, final = (float(values[name]) for name in ("start", "held", "after_tau", "final"))
    assert held == start
    # code 20 from 16 at 0.25 mV: 1 mV at the input times 10 + 1/ln 8
    assert final - start == pytest.approx(1e-3 * (10.0 + 1.0 / math.log(8)), rel=1e-6)
    assert (after_tau - start) / (final - start) == pytest.approx(1.0 - math.exp(-1.0), abs=1e-6)


def test_decision_noise_in_steps_at_the_corner_temperature():
    params = {"LSB": 0.29e-3, "LSB_TC": 1e-3}
    assert model.decision_noise_lsb(params, 29e-6, 27.0) == pytest.approx(0.1, rel=1e-9)
    # the step is 10 % larger 100 C up
    assert model.decision_noise_lsb(params, 29e-6, 127.0) == pytest.approx(0.1 / 1.1, rel=1e-9)
    with pytest.raises(BenchError):
        model.decision_noise_lsb(params, -29e-6, 27.0)
    with pytest.raises(BenchError):
        model.decision_noise_lsb({"LSB": 0.0, "LSB_TC": 0.0}, 29e-6, 27.0)
