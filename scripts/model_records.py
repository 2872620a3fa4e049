"""Calibration records on the real-number model: runs model/calibration_records.sv and sums up what it prints."""
import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("model/calibration_records.sv", "model/bandgap_model.sv", "rtl/cal_sar.sv")
FIELDS = {"cal": 4, "drift": 6, "dist": 3}
T_SPAN_C = 165.0


class RecordError(RuntimeError):
    pass


def parse(text):
    """The record lines by kind, as tuples of numbers; the run must end with its done line."""
    records = {kind: [] for kind in FIELDS}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if line.strip() == "calibration_records: done":
            done = True
            continue
        if fields[0] not in FIELDS:
            continue
        if len(fields) != FIELDS[fields[0]] + 1:
            raise RecordError(f"line {number}: {len(fields) - 1} values in {line!r}")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise RecordError(f"line {number}: not a number in {line!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise RecordError(f"line {number}: not a finite number in {line!r}")
        records[fields[0]].append(values)
    if not done:
        raise RecordError("the run did not finish")
    for kind, rows in records.items():
        if not rows:
            raise RecordError(f"no {kind} lines")
    return records


def calibration_summary(rows):
    """Worst |VREF error| where the search did not end at code 0 or 31, and the codes at the extremes."""
    inside = [abs(err) for _, code, _, err in rows if 0 < code < 31]
    if not inside:
        raise RecordError("no calibration inside the DAC range")
    codes = [code for _, code, _, _ in rows]
    return {"worst_inside_mv": max(inside), "code_min": min(codes), "code_max": max(codes)}


def drift_summary(rows):
    """For each (offset, calibration temperature): box TC of VREF and spread of VREF - offset-free VREF."""
    groups = {}
    for vos, cal_temp, _, _, vref, vref_free in rows:
        groups.setdefault((vos, cal_temp), []).append((vref, vref_free))
    summary = {}
    for key, points in groups.items():
        vrefs = [vref for vref, _ in points]
        errors = [vref - free for vref, free in points]
        mean = sum(vrefs) / len(vrefs)
        summary[key] = {
            "tc_ppm": (max(vrefs) - min(vrefs)) / (mean * T_SPAN_C) * 1e6,
            "err_spread_mv": (max(errors) - min(errors)) * 1e3,
        }
    return summary


def distribution_summary(rows):
    errors = [err for _, _, err in rows]
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((err - mean) ** 2 for err in errors) / len(errors))
    clipped = sum(1 for _, code, _ in rows if code in (0, 31))
    return {"count": len(errors), "mean_mv": mean, "sigma_mv": sigma,
            "worst_mv": max(abs(err) for err in errors), "clipped": clipped}


def run(params_dir, folder, sigma_mv, trials):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "calibration_records.vvp"
    sources = [str(ROOT / source) for source in SOURCES]
    steps = (
        ["iverilog", "-g2012", "-I", str(params_dir), "-s", "calibration_records", "-o", str(compiled), *sources],
        ["vvp", "-n", str(compiled), f"+vos_sigma_mv={sigma_mv}", f"+trials={trials}"],
    )
    for command in steps:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode != 0 or "sorry:" in result.stdout:
            raise RecordError(f"{command[0]} failed:\n{result.stdout[-2000:]}")
    (folder / "calibration_records.log").write_text(result.stdout)
    return result.stdout


def plot(records, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100)
    left.plot([row[0] for row in records["cal"]], [row[3] for row in records["cal"]], ".", markersize=3)
    left.set_xlabel("planted offset (mV)")
    left.set_ylabel("VREF - ideal (mV)")
    for vos, cal_temp in sorted({(row[0], row[1]) for row in records["drift"]}):
        if cal_temp != 27.0:
            continue
        points = [row for row in records["drift"] if row[0] == vos and row[1] == cal_temp]
        mean = sum(row[4] - row[5] for row in points) / len(points)
        middle.plot([row[2] for row in points], [(row[4] - row[5] - mean) * 1e3 for row in points],
                    label=f"{vos:+.2f} mV")
    middle.set_xlabel("temperature (C)")
    middle.set_ylabel("VREF - offset-free, less mean (mV)", fontsize=8)
    middle.legend(fontsize=6)
    right.hist([row[2] for row in records["dist"]], bins=20, color="tab:blue")
    right.set_xlabel("VREF - ideal (mV)")
    right.set_ylabel("trials")
    for axis in (left, middle, right):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="folder with the model_params.svh that the model bench wrote")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--sigma-mv", type=float, default=1.15)
    parser.add_argument("--trials", type=int, default=500)
    parser.add_argument("--png", help="plot to write")
    args = parser.parse_args()

    try:
        records = parse(run(Path(args.params), Path(args.folder), args.sigma_mv, args.trials))
        calibration = calibration_summary(records["cal"])
        drift = drift_summary(records["drift"])
        distribution = distribution_summary(records["dist"])
    except (RecordError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    print(f"offsets over 1.5 times the DAC range: worst |VREF error| inside the range "
          f"{calibration['worst_inside_mv']:.3f} mV, codes {calibration['code_min']:.0f} to {calibration['code_max']:.0f}")
    for (vos, cal_temp), figures in sorted(drift.items()):
        print(f"offset {vos:+.3f} mV calibrated at {cal_temp:+.0f} C: box TC {figures['tc_ppm']:.1f} ppm/C, "
              f"error spread {figures['err_spread_mv']:.3f} mV")
    worst_tc = max(figures["tc_ppm"] for figures in drift.values())
    worst_spread = max(figures["err_spread_mv"] for figures in drift.values())
    print(f"worst box TC {worst_tc:.1f} ppm/C, worst error spread {worst_spread:.3f} mV")
    print(f"{distribution['count']} Gaussian offsets of sigma {args.sigma_mv} mV: error mean "
          f"{distribution['mean_mv']:.3f} mV, sigma {distribution['sigma_mv']:.3f} mV, worst "
          f"{distribution['worst_mv']:.3f} mV, {distribution['clipped']} at code 0 or 31")
    if args.png:
        plot(records, args.png)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
