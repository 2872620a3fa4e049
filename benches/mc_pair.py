"""mc bench: one mismatch sample's power-up calibration against the same part without mismatch.

The SAR runs in Icarus through d_cosim, which cannot start a second time in one ngspice process, so the
mismatch-free run is a second ngspice process on the same header with MC_MM_SWITCH set to 0.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "mc_body.sp"
LOGIC = "$ROOT/build/sim/cal_sar.vvp"
NAMES = ("vref_cal", "vref_uncal", "code")
# a run takes about a minute; d_cosim can hang for good when its logic fails to start
TIME_LIMIT_S = 900
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def read_figures(log, names=NAMES):
    """The last 'name = number' line of each name in an ngspice log."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if match and match.group(1) in names:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise BenchError(f"{match.group(1)}: not a number: {match.group(2)!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return figures


def without_mismatch(header):
    header, count = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0", header)
    if count != 1:
        raise BenchError(f"expected one MC_MM_SWITCH line in the header, found {count}")
    return header


def simulate(label, header, netlist, folder):
    # ngspice lowercases d_cosim's sim_args, so the compiled SAR is reached through a link in the run folder
    link = folder / "cal_sar.vvp"
    if not link.exists():
        link.symlink_to(Path(LOGIC.replace("$ROOT", str(ROOT))))
    body = BODY.read_text()
    if LOGIC not in body:
        raise BenchError(f"{BODY} does not name {LOGIC}")
    body = body.replace(LOGIC, "./cal_sar.vvp").replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    deck = folder / f"{label}.sp"
    deck.write_text(f"{title}\n{header}\n.include {netlist}\n{rest}")
    log = folder / f"{label}.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label}: ngspice still running after {TIME_LIMIT_S} s, see {log}") from None
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {result.returncode}, see {log}")
    for fault in ("Error", "failed!", "mismatched XSPICE", "Unable to open"):
        if fault in text:
            raise BenchError(f"{label}: '{fault}' in {log}")
    return read_figures(text)


def figures(sample, nominal):
    """The mc bench's figures from the two runs: the calibrated error is a magnitude, the uncalibrated one signed."""
    return {
        "vref_err_mv": abs(sample["vref_cal"] - nominal["vref_cal"]) * 1e3,
        "vref_uncal_mv": (sample["vref_uncal"] - nominal["vref_uncal"]) * 1e3,
        "vref_nominal": nominal["vref_cal"],
        "code_sample": sample["code"],
        "code_nominal": nominal["code"],
    }


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"mc_pair: {missing} is not set", file=sys.stderr)
        return 2
    try:
        sample = simulate("sample", header, netlist, folder)
        nominal = simulate("nominal", without_mismatch(header), netlist, folder)
    except (BenchError, OSError) as error:
        print(f"mc_pair: {error}", file=sys.stderr)
        return 1

    for name, value in figures(sample, nominal).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
