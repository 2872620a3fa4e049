"""Runs the command benches' decks on the header and netlist that signoff hands over, and reads their figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = "$ROOT/build/sim/cal_sar.vvp"
# a power-up takes about a minute; d_cosim can hang for good when its logic fails to start
TIME_LIMIT_S = 900
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAULTS = ("Error", "failed!", "mismatched XSPICE", "Unable to open")


class BenchError(RuntimeError):
    pass


def signoff_inputs():
    """The header text, the netlist path and the run folder that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
                Path(os.environ.get("SIGNOFF_DIR", ".")))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def run_command_bench(name, measure):
    """Runs measure(header, netlist, folder) on signoff's inputs and prints its figures; the exit status."""
    try:
        header, netlist, folder = signoff_inputs()
    except (BenchError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    try:
        results = measure(header, netlist, folder)
    except (BenchError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def read_figures(log, names):
    """The last 'name = number' line of each name in an ngspice log."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if match and match.group(1) in names:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise BenchError(f"{match.group(1)}: not a number: {match.group(2)!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return figures


def read_rows(path, count, count_words=None):
    """The rows of a wrdata file, each exactly count numbers."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != count or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"{path}:{number}: not {count_words or count} numbers: {line!r}")
        rows.append([float(field) for field in fields])
    return rows


def replace_once(text, pattern, line, what):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise BenchError(f"expected one {what} line in the header, found {count}")
    return text


def deck(body_file, header, netlist, params=()):
    """A deck from a bench body: its title, the header, the netlist, the body, then the .param lines.

    The .param lines go last because ngspice keeps the last value of a parameter, as signoff's own decks do.
    ngspice lowercases d_cosim's sim_args, so the compiled SAR is reached through a link in the run folder.
    """
    body = Path(body_file).read_text().replace(LOGIC, "./cal_sar.vvp").replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    rest, count = re.subn(r"^\.end\s*$", "", rest, flags=re.M)
    if count != 1:
        raise BenchError(f"{body_file}: expected one .end line, found {count}")
    settings = "".join(f".param {name} = {value}\n" for name, value in params)
    return f"{title}\n{header}\n.include {netlist}\n{rest.rstrip()}\n{settings}.end\n"


def simulate(label, text, folder, names):
    folder = Path(folder)
    link = folder / "cal_sar.vvp"
    if not link.exists():
        link.symlink_to(Path(LOGIC.replace("$ROOT", str(ROOT))))
    path = folder / f"{label}.sp"
    path.write_text(text)
    log = folder / f"{label}.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label}: ngspice still running after {TIME_LIMIT_S} s, see {log}") from None
    output = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {result.returncode}, see {log}")
    for fault in FAULTS:
        if fault in output:
            raise BenchError(f"{label}: '{fault}' in {log}")
    return read_figures(output, names)


# temperature sweeps

NOMINAL_C = 27.0


def read_sweep(path):
    """Temperatures and VREF from a wrdata file of the sweep (two columns)."""
    rows = read_rows(path, 2, "two")
    temps, vrefs = [row[0] for row in rows], [row[1] for row in rows]
    if len(temps) < 3:
        raise BenchError(f"{path}: {len(temps)} points, a sweep needs at least 3")
    return temps, vrefs


def at(temps, values, temp):
    """Linear interpolation of values at temp, inside the swept range."""
    for (t0, v0), (t1, v1) in zip(zip(temps, values), zip(temps[1:], values[1:])):
        if t0 <= temp <= t1:
            return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)
    raise BenchError(f"{temp} C is outside the sweep, {temps[0]} to {temps[-1]} C")


def box_tc_ppm(temps, vrefs):
    """Box-method TC: the whole VREF range over the temperature range, relative to VREF at 27 C."""
    span = max(temps) - min(temps)
    return (max(vrefs) - min(vrefs)) / (at(temps, vrefs, NOMINAL_C) * span) * 1e6


def sweep(label, text, folder):
    """Run a sweep deck that writes sweep.txt, keep the file under the run's label, and read it."""
    simulate(label, text, folder, ("points",))
    kept = Path(folder) / f"{label}.txt"
    (Path(folder) / "sweep.txt").rename(kept)
    return read_sweep(kept)


def without_mismatch(header):
    """The same header with the mismatch switched off, for the mismatch-free part of a sample."""
    return replace_once(header, r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0", "MC_MM_SWITCH")
