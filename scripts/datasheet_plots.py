"""Draws the datasheet's curves from a signoff run of signoff/bandgap.toml (its spec folder)."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_powerup import WaveError, read_columns  # noqa: E402
from plot_powerup import plot as plot_powerup  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
SIZE = (6, 3.6)
DPI = 100


def column(rows, index):
    return [row[index] for row in rows]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# curves at every corner

def corner_curves(run, out, bench, wave, scale, xlabel, ylabel, png, mark_hz=None):
    """One curve a corner from a two-column wrdata file of the bench, on linear, semilog or log-log axes."""
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    draw = {"linear": axis.plot, "semilogx": axis.semilogx, "loglog": axis.loglog}[scale]
    for corner in CORNERS:
        rows = read_columns(run / bench / corner / wave, 2)
        draw(column(rows, 0), column(rows, 1), label=corner)
    if mark_hz is not None:
        axis.axvline(mark_hz, color="0.6", linewidth=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    save(figure, out / png)


def vref_over_temperature(run, out):
    corner_curves(run, out, "tc", "vref_temp.txt", "linear", "temperature (C)", "VREF (V)", "vref_temp.png")


def supply_rejection(run, out):
    corner_curves(run, out, "psrr", "psrr.txt", "semilogx", "frequency (Hz)", "PSRR (dB)", "psrr.png", mark_hz=10e3)


def noise_density(run, out):
    corner_curves(run, out, "noise", "noise_density.txt", "loglog", "frequency (Hz)", "VREF noise (nV/rtHz)",
                  "noise.png")


def loop_gain(run, out):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=DPI)
    for corner in CORNERS:
        rows = read_columns(run / "loop" / corner / "loop_gain.txt", 4)
        gain.semilogx(column(rows, 0), column(rows, 1), label=corner)
        phase.semilogx(column(rows, 2), column(rows, 3), label=corner)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8, ncol=2)
    save(figure, out / "loop_gain.png")


# mismatch samples, from the run's table of values

def mismatch_values(run, row):
    path = run / "values.csv"
    if not path.is_file():
        raise WaveError(f"{path}: missing")
    with path.open(newline="") as handle:
        values = [float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row]
    if not values:
        raise WaveError(f"{path}: no values of row {row}")
    return values


def mismatch(run, out):
    calibrated = mismatch_values(run, "mismatch")
    uncalibrated = mismatch_values(run, "mismatch_uncal")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.hist(uncalibrated, bins=10, color="tab:gray")
    left.set_title(f"uncalibrated ({len(uncalibrated)} samples)", fontsize=9)
    left.set_xlabel("VREF - nominal (mV)")
    right.hist(calibrated, bins=10, color="tab:blue")
    right.set_title(f"calibrated ({len(calibrated)} samples)", fontsize=9)
    right.set_xlabel("|VREF - nominal| (mV)")
    left.set_ylabel("samples")
    save(figure, out / "mismatch.png")


# calibrated parts over temperature, from the tccal bench's sweeps

def calibrated_parts(run, out):
    folders = sorted((run / "tccal").glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise WaveError(f"{run / 'tccal'}: no samples")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for folder in folders:
        sample = read_columns(folder / "sweep_sample.txt", 2)
        free = read_columns(folder / "sweep_free.txt", 2)
        if column(sample, 0) != column(free, 0):
            raise WaveError(f"{folder}: the sample's and the free part's sweeps differ in temperature")
        error = [(a - b) * 1e3 for a, b in zip(column(sample, 1), column(free, 1))]
        axis.plot(column(sample, 0), error, color="tab:blue", alpha=0.6, linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF - mismatch-free VREF (mV)")
    axis.set_title(f"{len(folders)} samples at tt, each calibrated at 27 C and held", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, out / "calibrated_parts.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a signoff run, for example build/signoff/bandgap/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)

    try:
        for plot in (vref_over_temperature, loop_gain, supply_rejection, noise_density, mismatch, calibrated_parts):
            plot(run, out)
    except WaveError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    plot_powerup(run / "startup" / "tt" / "powerup.txt", out / "powerup_tt.png")
    print(f"wrote {out / 'powerup_tt.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
