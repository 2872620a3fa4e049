"""Plots VREF, VALID and the trim code of a power-up run from the startup bench's powerup.txt."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("vdd", "vref", "valid", "trim0", "trim1", "trim2", "trim3", "trim4")


class WaveError(RuntimeError):
    pass


def read_columns(path, count):
    """The rows of a wrdata file as lists of floats, each with exactly count columns."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != count:
            raise WaveError(f"{path}:{number}: expected {count} columns, got {len(values)}")
        rows.append(values)
    if not rows:
        raise WaveError(f"{path}: no points")
    return rows


def plot(wave, png):
    rows = read_columns(wave, len(COLUMNS) + 1)
    time_us = [row[0] * 1e6 for row in rows]
    signals = {name: [row[index + 1] for row in rows] for index, name in enumerate(COLUMNS)}
    code = [
        sum(2**bit for bit in range(5) if signals[f"trim{bit}"][i] > 0.5 * signals["vdd"][i] > 0.1)
        for i in range(len(rows))
    ]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    top.plot(time_us, signals["vdd"], label="VDD", color="0.6")
    top.plot(time_us, signals["vref"], label="VREF")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    middle.plot(time_us, signals["valid"], color="tab:green")
    middle.set_ylabel("VALID (V)")
    bottom.step(time_us, code, where="post", color="tab:red")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        plot(args.wave, args.png)
    except WaveError as error:
        print(f"plot_powerup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
