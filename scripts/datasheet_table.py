"""Writes the datasheet's table of characteristics from a signoff run's values.csv and the rows' limits."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bandgap.toml"

# rows in datasheet order, with the words the table shows
ROWS = (
    ("vref_typ", "VREF at 27 C"),
    ("vref_corners", "VREF after calibration"),
    ("tc", "Temperature coefficient, -40 to 125 C (box)"),
    ("line", "Line regulation, 1.62 to 1.98 V, at -40 and 125 C"),
    ("line_codes", "Line regulation at trim codes 0 and 31"),
    ("mismatch", "Calibrated error under mismatch, 20 samples"),
    ("mismatch_uncal", "Uncalibrated error under mismatch, 20 samples"),
    ("phase_margin", "Loop phase margin, 2 pF on VREF"),
    ("settle", "Power-up to VALID and VREF within 0.5 %, 10 us ramp"),
    ("settle_clock_slow", "Power-up to VALID and VREF within 0.5 %, clock 10 % slow (1.1 us)"),
    ("valid_error", "VREF at VALID against its final value"),
    ("supply_current", "Supply current, clock stopped"),
    ("reset_hold_current", "Supply current with rst_n held low"),
    ("reset_hold_vref_max", "Highest VREF through a held reset and recalibration"),
    ("psrr", "PSRR at 10 kHz"),
    ("output_resistance", "Output resistance at VREF"),
    ("load_shift", "VREF change under 100 nA of DC load"),
    ("noise_wideband", "Output noise, 10 Hz to 1 MHz"),
    ("trim_span", "Offset correction span about code 16"),
    ("trim_step_flatness", "Trim step change over temperature"),
    ("cal_offset_residual", "Residual offset after calibration"),
    ("cal_clock_fast", "Residual offset after calibration, clock 10 % fast (0.9 us)"),
    ("cal_clock_fast_valid", "VREF at VALID against its final value after a correction, clock 10 % fast"),
    ("caldrift_err", "VREF drift against an offset-free part, 12 steps of offset"),
    ("model_agreement", "Real-number model against the transistors"),
    ("tc_calibrated", "Temperature coefficient of calibrated parts, 20 samples"),
    ("drift_calibrated", "Drift of calibrated parts from -40 to 125 C, 20 samples"),
    ("tc_calibrated_err_m40", "Calibrated error under mismatch at -40 C, 20 samples"),
    ("tc_calibrated_err_27", "Calibrated error under mismatch at 27 C, 20 samples"),
    ("tc_calibrated_err_125", "Calibrated error under mismatch at 125 C, 20 samples"),
    ("dip_excursion", "Largest VREF excursion in a 10 us supply dip to 1.5 V and to 1.3 V"),
    ("dip_recovery", "Recovery within 0.5 % after the dip"),
    ("dropout_vmin", "Lowest supply with VREF within 0.5 % of its 1.62 V value"),
    ("viloop_pm", "Phase margin of the DAC's V-to-I loop"),
)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")

# figures that no row judges, read from each corner's run log: bench, figure, words, unit
FIGURES = (
    ("noise", "spot_1k_nv", "Output noise density at 1 kHz", "nV/rtHz"),
    ("noise", "noise_0p1_10_uv", "Output noise, 0.1 to 10 Hz", "uV rms"),
    ("loop", "ugf_hz", "Loop unity-gain frequency", "Hz"),
)


class TableError(RuntimeError):
    pass


def limits(config=CONFIG):
    """Each row's name mapped to its (min, max, stretch), from the configuration and what it includes."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
    return rows


def read_values(path):
    """Each row's list of (where, value, unit, netlist) from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not signoff's values table")
            for number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: not a number: {line['value']!r}") from None
                values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    return values


def read_figure(log, name):
    """The one 'name = number' line of a run log."""
    try:
        text = log.read_text()
    except OSError as error:
        raise TableError(f"{log}: {error}") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise TableError(f"{log}: {len(found)} lines of {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise TableError(f"{log}: {name} is not a number: {found[0]!r}") from None


def logged_values(run):
    """Entries like read_values' for the figures of FIGURES, one a corner."""
    values = {}
    for bench, name, _, unit in FIGURES:
        values[name] = [
            (corner, read_figure(run / bench / corner / "run.log", name), unit, "schematic")
            for corner in CORNERS
        ]
    return values


def limit_text(low, high, stretch):
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        return "none, printed"
    return f"{text} (stretch)" if stretch else text


def number(value):
    return f"{value:.5g}"


def summary(entries):
    """Least, typical (the tt values) and greatest of one row's entries."""
    all_values = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries if where.split()[0] == "tt"]
    if not typical:
        typical_text = ""
    elif min(typical) == max(typical):
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"
    return number(min(all_values)), typical_text, number(max(all_values))


def table(values, rows_limits, run_name, logged):
    lines = [
        f".. Generated by scripts/datasheet_table.py from {run_name}; edit the script, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Netlist",
    ]
    for name, words in ROWS:
        if name not in rows_limits:
            raise TableError(f"row {name} is not in the configuration")
        if name not in values:
            raise TableError(f"row {name} has no value in the run")
        entries = values[name]
        least, typical, greatest = summary(entries)
        netlists = sorted({netlist for *_, netlist in entries})
        lines += [
            f"   * - {words} (``{name}``)",
            f"     - {least}",
            f"     - {typical}",
            f"     - {greatest}",
            f"     - {entries[0][2]}",
            f"     - {limit_text(*rows_limits[name])}",
            f"     - {', '.join(netlists)}",
        ]
    for _, name, words, unit in FIGURES:
        least, typical, greatest = summary(logged[name])
        lines += [
            f"   * - {words} (``{name}``)",
            f"     - {least}",
            f"     - {typical}",
            f"     - {greatest}",
            f"     - {unit}",
            "     - none",
            "     - schematic",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff run of signoff/bandgap.toml")
    parser.add_argument("out", help="the .rst file to write")
    parser.add_argument("--run", required=True, help="the run's name as the datasheet cites it")
    args = parser.parse_args()
    try:
        values_path = Path(args.values)
        text = table(read_values(values_path), limits(), args.run, logged_values(values_path.parent))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
