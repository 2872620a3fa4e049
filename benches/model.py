"""model bench: fits the real-number model of VREF from block runs and compares it with the closed loop."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from spicerun import NUMBER, ROOT, BenchError, deck, read_rows, signoff_inputs, simulate

MODEL = ROOT / "model" / "bandgap_model.sv"
SWEEP = ROOT / "benches" / "model_sweep.sv"
BODIES = {name: ROOT / "benches" / f"model_{name}.sp"
          for name in ("rarray", "qarray", "mirror", "amp", "filter", "noise", "loop")}

# every deck sweeps -40 to 125 C in 15 C steps
START_C, STOP_C, STEP_C = -40.0, 125.0, 15.0
TEMPS = [START_C + STEP_C * step for step in range(12)]
T0_C = 27.0
KELVIN = 273.15
K_OVER_Q = 8.617333e-5
SUPPLY_STEP = 0.05
SUPPLY_SWEEP = (-SUPPLY_STEP, 0.0, SUPPLY_STEP)
CURRENT_SCALE = 1.1
LOOP_CODES = (4, 16, 28)
ICARUS_LIMIT_S = 120
# model parameters that no block run sets
UNFITTED = ("SEED",)


# least squares

def least_squares(columns, values):
    """Coefficients c that minimise |sum_k c_k columns[k] - values|, by modified Gram-Schmidt."""
    count = len(values)
    if not columns or any(len(column) != count for column in columns) or count < len(columns):
        raise BenchError(f"{count} points can't fit {len(columns)} coefficients")
    basis = [list(column) for column in columns]
    upper = [[0.0] * len(columns) for _ in columns]
    for k, column in enumerate(basis):
        for j in range(k):
            upper[j][k] = sum(a * b for a, b in zip(basis[j], column))
            column[:] = [a - upper[j][k] * b for a, b in zip(column, basis[j])]
        norm = math.sqrt(sum(a * a for a in column))
        scale = math.sqrt(sum(a * a for a in columns[k]))
        if scale == 0.0 or norm < 1e-12 * scale:
            raise BenchError("the fit is singular: two of its terms move together over the sweep")
        upper[k][k] = norm
        column[:] = [a / norm for a in column]
    projected = [sum(a * b for a, b in zip(column, values)) for column in basis]
    coefficients = [0.0] * len(columns)
    for k in reversed(range(len(columns))):
        rest = sum(upper[k][j] * coefficients[j] for j in range(k + 1, len(columns)))
        coefficients[k] = (projected[k] - rest) / upper[k][k]
    return coefficients


def polyfit(temps, values, degree):
    """Coefficients of values in powers of (T - 27 C), lowest first."""
    columns = [[(temp - T0_C) ** power for temp in temps] for power in range(degree + 1)]
    return least_squares(columns, values)


def polyval(coefficients, temp):
    return sum(c * (temp - T0_C) ** power for power, c in enumerate(coefficients))


def worst_residual(temps, values, predict):
    return max(abs(value - predict(temp)) for temp, value in zip(temps, values))


# block fits

def thermal_voltage(temp):
    return K_OVER_Q * (temp + KELVIN)


def fit_vbe(temps, vbe):
    """VG0, VBE0 and ETA of VBE = VG0 (1 - T/T0) + VBE0 T/T0 - (ETA - 1) VT ln(T/T0), and the worst residual."""
    t0 = T0_C + KELVIN
    ratios = [(temp + KELVIN) / t0 for temp in temps]
    columns = [[1.0 - r for r in ratios], ratios, [-thermal_voltage(t) * math.log(r) for t, r in zip(temps, ratios)]]
    vg0, vbe0, eta_less_one = least_squares(columns, vbe)
    fit = {"VG0": vg0, "VBE0": vbe0, "ETA": eta_less_one + 1.0}
    return fit, worst_residual(temps, vbe, lambda temp: vbe_at(fit, temp))


def vbe_at(fit, temp):
    t0 = T0_C + KELVIN
    ratio = (temp + KELVIN) / t0
    curvature = (fit["ETA"] - 1.0) * thermal_voltage(temp) * math.log(ratio)
    return fit["VG0"] - (fit["VG0"] - fit["VBE0"]) * ratio - curvature


def relative(coefficients, names):
    """A polynomial as its value at 27 C and coefficients relative to it."""
    if coefficients[0] == 0.0:
        raise BenchError(f"{names[0]} is zero at 27 C")
    return {name: (c if k == 0 else c / coefficients[0]) for k, (name, c) in enumerate(zip(names, coefficients))}


def fit_resistors(temps, r1, r2):
    """R2/R1 over the sweep, and R1 at 27 C with its relative temperature coefficients."""
    ratios = [b / a for a, b in zip(r1, r2)]
    fit = relative(polyfit(temps, r1, 2), ("R1", "R1_TC1", "R1_TC2"))
    fit["R21"] = sum(ratios) / len(ratios)
    return fit


def ln_n_values(temps, e1, e2):
    return [(a - b) / thermal_voltage(temp) for temp, a, b in zip(temps, e1, e2)]


def fit_ln_n(temps, e1, e2):
    """ln N as (VBE1 - VBE2) / VT, quadratic in temperature, relative coefficients."""
    return relative(polyfit(temps, ln_n_values(temps, e1, e2), 2), ("LN_N", "LN_N_TC1", "LN_N_TC2"))


def fit_nf(temps, vbe, scaled, scale):
    """NF, Q3's VBE slope with ln I over VT, from its runs at 1 and scale times the current."""
    step = math.log(scale)
    slopes = [(b - a) / (thermal_voltage(temp) * step) for temp, a, b in zip(temps, vbe, scaled)]
    return sum(slopes) / len(slopes)


def settling_ns(r1, params, capacitance):
    """VREF's time constant at 27 C: R2 plus Q3's emitter resistance NF VT / I3, on the node's capacitance."""
    if capacitance <= 0.0 or r1 <= 0.0:
        raise BenchError(f"R1 {r1} ohm and C {capacitance} F can't set a time constant")
    resistance = r1 * (params["R21"] + params["NF"] / (params["MIRROR"] * params["LN_N"]))
    return resistance * capacitance * 1e9


def decision_noise_lsb(params, noise_v, temp):
    """Input-referred rms noise of one decision in trim steps at temp."""
    step = params["LSB"] * (1.0 + params["LSB_TC"] * (temp - T0_C))
    if step <= 0.0 or noise_v < 0.0:
        raise BenchError(f"noise {noise_v} V over a step of {step} V")
    return noise_v / step


def fit_mirror(temps, ratios):
    return relative(polyfit(temps, ratios, 1), ("MIRROR", "MIRROR_TC"))


def fit_offset(temps, needed):
    """The amplifier's offset as a source at the + input: minus the input difference that the output needs."""
    coefficients = polyfit(temps, [-value for value in needed], 2)
    return dict(zip(("VOS_AMP", "VOS_AMP_TC1", "VOS_AMP_TC2"), coefficients))


def fit_step(temps, low, high, codes):
    """Trim step from the input differences at two codes, linear in temperature."""
    steps = [(b - a) / codes for a, b in zip(low, high)]
    return relative(polyfit(temps, steps, 1), ("LSB", "LSB_TC"))


def supply_sides(params, mirror, needed):
    """The parameters 50 mV below and above the supply, from the middle and ends of the supply sweeps."""
    sides = []
    for end in (0, 2):
        side = dict(params)
        side["MIRROR"] = params["MIRROR"] * mirror[end] / mirror[1]
        side["VOS_AMP"] = params["VOS_AMP"] - (needed[end] - needed[1])
        sides.append(side)
    return sides


# tables

def read_table(path, columns, scale=TEMPS):
    """Columns 2 to columns of a wrdata file, whose first column must be the sweep's scale."""
    rows = read_rows(path, columns)
    first = [row[0] for row in rows]
    if len(first) != len(scale) or any(abs(a - b) > 1e-6 for a, b in zip(first, scale)):
        raise BenchError(f"{path}: sweep {first} is not {list(scale)}")
    return [[row[k] for row in rows] for k in range(1, columns)]


def cubic_params(prefix, temps, values):
    return [(f"{prefix}_{power}", repr(c)) for power, c in enumerate(polyfit(temps, values, 3))]


# the model in Icarus

def model_parameters(path=MODEL):
    """The parameter names that the model declares."""
    names = re.findall(r"^\s*parameter\s+(?:real|int)\s+(\w+)\s*=", Path(path).read_text(), flags=re.M)
    if not names:
        raise BenchError(f"{path}: no parameters found")
    return names


def svh(params, declared, optional=UNFITTED):
    """The parameter overrides, one a line. Icarus takes an unknown override without a word, so names are checked."""
    unknown = sorted(set(params) - set(declared))
    missing = sorted(set(declared) - set(params) - set(optional))
    if unknown or missing:
        raise BenchError(f"model parameters: unknown {unknown}, not fitted {missing}")
    return ",\n".join(f"    .{name}({value!r})" for name, value in params.items()) + "\n"


def run_model(params, folder, label, vdd, code, temps):
    """VREF of the model at each temperature, compiled with params."""
    work = Path(folder) / f"model_{label}"
    work.mkdir(exist_ok=True)
    (work / "model_params.svh").write_text(svh(params, model_parameters()))
    compiled = work / "sweep.vvp"
    commands = [
        ["iverilog", "-g2012", "-I", str(work), "-s", "model_sweep", "-o", str(compiled), str(MODEL), str(SWEEP)],
        ["vvp", "-n", str(compiled), f"+vdd={vdd!r}", f"+code={code}", f"+start={temps[0]!r}", f"+stop={temps[-1]!r}",
         f"+step={(temps[-1] - temps[0]) / (len(temps) - 1) if len(temps) > 1 else 1.0!r}"],
    ]
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                    timeout=ICARUS_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} still running after {ICARUS_LIMIT_S} s ({label})") from None
        (work / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode} ({label}): {result.stderr.strip()[-300:]}")
    return read_model_output(result.stdout, temps)


def read_model_output(text, temps):
    vrefs = []
    for line in text.splitlines():
        if line.startswith("vref"):
            match = re.fullmatch(rf"vref ({NUMBER}) ({NUMBER})", line.strip())
            if not match:
                raise BenchError(f"model output: not a temperature and a voltage: {line!r}")
            vrefs.append((float(match.group(1)), float(match.group(2))))
    if len(vrefs) != len(temps) or any(abs(t - temp) > 1e-3 for (t, _), temp in zip(vrefs, temps)):
        raise BenchError(f"model output: {len(vrefs)} points at {[t for t, _ in vrefs]}, expected {temps}")
    return [vref for _, vref in vrefs]


# comparison

def agreement(model, transistors):
    """The largest |VREF(model) - VREF(transistors)| in mV over every code and temperature, with its code."""
    if set(model) != set(transistors) or not model:
        raise BenchError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    errors = {}
    for code in model:
        if len(model[code]) != len(transistors[code]):
            raise BenchError(f"code {code}: {len(model[code])} model points against {len(transistors[code])}")
        errors[code] = max(abs(a - b) for a, b in zip(model[code], transistors[code])) * 1e3
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors


# the bench

def blocks(header, netlist, folder, vdd, temp):
    """The model's parameters from the block runs, with the figures that show how well they fit."""
    checks = {}
    simulate("rarray", deck(BODIES["rarray"], header, netlist), folder, ("points",))
    r1, r2 = read_table(folder / "rarray.txt", 3)
    resistors = fit_resistors(TEMPS, r1, r2)

    simulate("qarray", deck(BODIES["qarray"], header, netlist,
                            [(name.lower(), repr(resistors[name])) for name in ("R1", "R1_TC1", "R1_TC2")]
                            + [("scale", repr(CURRENT_SCALE))]),
             folder, ("points",))
    e1, e2, e3, _, _, s3 = read_table(folder / "qarray.txt", 7)
    vbe, fit_error = fit_vbe(TEMPS, e3)
    checks["vbe_fit_uv"] = fit_error * 1e6

    # the core's current and a first VREF bias the mirror's drains
    current = [(a - b) / (resistors["R1"] * polyval([1.0, resistors["R1_TC1"], resistors["R1_TC2"]], temp))
               for temp, a, b in zip(TEMPS, e1, e2)]
    vref_estimate = [a + resistors["R21"] * (a - b) for a, b in zip(e1, e2)]
    simulate("mirror", deck(BODIES["mirror"], header, netlist,
                            cubic_params("vbe1", TEMPS, e1) + cubic_params("i2", TEMPS, current)
                            + cubic_params("vref", TEMPS, vref_estimate)),
             folder, ("points",))
    mirror, vg = read_table(folder / "mirror.txt", 3)
    mirror_supply, vg_supply = read_table(folder / "mirror_supply.txt", 3, SUPPLY_SWEEP)

    simulate("amp", deck(BODIES["amp"], header, netlist,
                         cubic_params("vbe1", TEMPS, e1) + cubic_params("vg", TEMPS, vg)
                         + [("vg_supply", repr((vg_supply[2] - vg_supply[0]) / (2 * SUPPLY_STEP)))]),
             folder, ("points",))
    (d8,), (d16,), (d24,) = (read_table(folder / f"amp_code_{code}", 2) for code in (8, 16, 24))
    (d_supply,) = read_table(folder / "amp_supply.txt", 2, SUPPLY_SWEEP)
    offset = fit_offset(TEMPS, d16)
    coefficients = [offset[name] for name in ("VOS_AMP", "VOS_AMP_TC1", "VOS_AMP_TC2")]
    checks["vos_fit_uv"] = worst_residual(TEMPS, [-d for d in d16], lambda t: polyval(coefficients, t)) * 1e6

    params = {"VG0": vbe["VG0"], "VBE0": vbe["VBE0"], "ETA": vbe["ETA"], "T0": T0_C + KELVIN}
    params["NF"] = fit_nf(TEMPS, e3, s3, CURRENT_SCALE)
    params.update({"R21": resistors["R21"], "R1_TC1": resistors["R1_TC1"], "R1_TC2": resistors["R1_TC2"]})
    params.update(fit_ln_n(TEMPS, e1, e2))
    params.update(fit_mirror(TEMPS, mirror))
    params.update(offset)
    params.update(fit_step(TEMPS, d8, d24, 16))
    params.update({"S_LINE": 0.0, "VDD0": vdd})

    capacitance = simulate("filter", deck(BODIES["filter"], header, netlist), folder, ("cap",))["cap"]
    params["TAU_NS"] = settling_ns(resistors["R1"], params, capacitance)

    # decision noise of the search: ngspice devices are silent in transient, so this is an estimate from .noise
    vbe1 = (("vbe1", repr(polyval(polyfit(TEMPS, e1, 3), temp))),)
    noise = simulate("noise", deck(BODIES["noise"], header, netlist, vbe1), folder,
                     ("threshold_mv", "gain", "noise_uv"))
    if abs(noise["threshold_mv"]) > 1.0:
        raise BenchError(f"noise run: the output sits {noise['threshold_mv']} mV from the threshold")
    params["CMP_NOISE"] = noise["noise_uv"] * 1e-6
    checks["decision_noise_lsb"] = decision_noise_lsb(params, noise["noise_uv"] * 1e-6, temp)

    # the supply coefficient is the model's own at the corner's temperature, from the runs 50 mV either side
    ends = [run_model(side, folder, f"supply_{label}", vdd, 16, [temp])[0]
            for label, side in zip(("low", "high"), supply_sides(params, mirror_supply, d_supply))]
    params["S_LINE"] = (ends[1] - ends[0]) / (2 * SUPPLY_STEP)

    return params, checks


def figures(params, checks, err, errors):
    """The printed figures, in the units that their names give."""
    result = {
        "vg0": params["VG0"], "vbe0": params["VBE0"], "eta": params["ETA"], "nf": params["NF"], "r21": params["R21"],
        "r1_tc1_ppm": params["R1_TC1"] * 1e6, "r1_tc2_ppm": params["R1_TC2"] * 1e6,
        "ln_n": params["LN_N"], "ln_n_tc1_ppm": params["LN_N_TC1"] * 1e6, "ln_n_tc2_ppm": params["LN_N_TC2"] * 1e6,
        "mirror": params["MIRROR"], "mirror_tc_ppm": params["MIRROR_TC"] * 1e6,
        "vos_amp_uv": params["VOS_AMP"] * 1e6, "vos_amp_tc1_uv": params["VOS_AMP_TC1"] * 1e6,
        "vos_amp_tc2_uv": params["VOS_AMP_TC2"] * 1e6,
        "lsb_uv": params["LSB"] * 1e6, "lsb_tc_ppm": params["LSB_TC"] * 1e6,
        "s_line_mv": params["S_LINE"] * 1e3, "tau_us": params["TAU_NS"] * 1e-3,
        "cmp_noise_uv": params["CMP_NOISE"] * 1e6,
    }
    result.update(checks)
    result.update({f"err_code{code}_mv": value for code, value in sorted(errors.items())})
    result["err_mv"] = err
    return result


def main():
    try:
        header, netlist, folder = signoff_inputs()
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    except (KeyError, ValueError):
        print("model: SIGNOFF_VDD or SIGNOFF_TEMP is missing or not a number", file=sys.stderr)
        return 2

    try:
        params, checks = blocks(header, netlist, folder, vdd, temp)
        model, transistors = {}, {}
        for code in LOOP_CODES:
            simulate(f"loop_{code}", deck(BODIES["loop"], header, netlist, [("code", code)]), folder, ("points",))
            (folder / "loop.txt").rename(folder / f"loop_{code}.txt")
            (transistors[code],) = read_table(folder / f"loop_{code}.txt", 2)
            model[code] = run_model(params, folder, f"code{code}", vdd, code, TEMPS)
        err, _, errors = agreement(model, transistors)
    except (BenchError, OSError, ArithmeticError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures(params, checks, err, errors).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
