"""logic bench: the SAR's self-checking bench and its reset test in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHOWN_LINES = 40

# top module, sources from the project's root, the count it prints, and the line that lists each counted item
BENCHES = (
    ("cal_sar_tb", ("tb/cal_sar_tb.sv", "rtl/cal_sar.sv", "model/bandgap_model.sv"), "failures", "FAIL "),
    ("cal_sar_reset_tb", ("tb/cal_sar_reset_tb.sv", "rtl/cal_sar.sv"), "unknown_outputs", "UNKNOWN "),
)


class LogicError(RuntimeError):
    pass


def read_count(log, name, marker):
    """The single 'name = N' line of a bench's log; N must equal the number of lines that start with marker."""
    values = re.findall(rf"^{name}\s*=(.*)$", log, flags=re.M)
    if not values:
        raise LogicError(f"no '{name} =' line")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name} =' lines")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"{name}: not a count: {value!r}")
    count = int(value)
    listed = sum(1 for line in log.splitlines() if line.startswith(marker))
    if listed != count:
        raise LogicError(f"{name} = {count}, but {listed} lines start with '{marker.strip()}'")
    return count


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True)
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(top, sources, folder):
    """Compiles and runs one bench in folder, and returns its log."""
    compiled = folder / f"{top}.vvp"
    output = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled), *sources],
                 folder / f"{top}.compile.log")

    # Icarus compiles some constructs it does not support with only a "sorry" message
    if "sorry:" in output:
        raise LogicError(f"{top}: Icarus left part of it out, see {folder / f'{top}.compile.log'}")

    return run(["vvp", "-n", str(compiled)], folder / f"{top}.log")


def main(benches=BENCHES):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    figures = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for top, sources, name, marker in benches:
            log = run_bench(top, sources, folder)
            try:
                figures[name] = read_count(log, name, marker)
            except LogicError as error:
                raise LogicError(f"{top}: {error}, see {folder / f'{top}.log'}") from None

            listed = [line for line in log.splitlines() if line.startswith(marker)]
            summary = [line for line in log.splitlines() if line.startswith(f"{top}:")]
            print("\n".join(summary + listed[:SHOWN_LINES]))
            if len(listed) > SHOWN_LINES:
                print(f"{top}: {len(listed) - SHOWN_LINES} more in {folder / f'{top}.log'}")
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
