"""Run time of a finished signoff run, per bench, from the files in its run folders."""
import argparse
import os
import sys
from pathlib import Path


class TimeError(RuntimeError):
    pass


def run_seconds(folder):
    """First to last file of one run folder, by lstat.

    A link's own time is taken, never its target's: each run links the compiled SAR, whose time is the build's.
    """
    times = [os.lstat(Path(top) / name).st_mtime for top, _, names in os.walk(folder) for name in names]
    if not times:
        raise TimeError(f"{folder}: no files, so no run time")
    return max(times) - min(times)


def bench_times(tree):
    """{bench: {run: seconds}} for tree/BENCH/RUN."""
    tree = Path(tree)
    if not tree.is_dir():
        raise TimeError(f"{tree}: not a folder")
    benches = {}
    for bench in sorted(path for path in tree.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir() and not path.is_symlink())
        if not runs:
            raise TimeError(f"{bench}: no run folders")
        benches[bench.name] = {run.name: run_seconds(run) for run in runs}
    if not benches:
        raise TimeError(f"{tree}: no bench folders")
    return benches


def summary(benches):
    """Rows of (bench, runs, summed s, longest s, longest run), then the totals."""
    rows = []
    for bench, runs in benches.items():
        longest = max(runs, key=lambda run: (runs[run], run))
        rows.append((bench, len(runs), sum(runs.values()), runs[longest], longest))
    longest = max(rows, key=lambda row: (row[3], row[0]))
    total = ("total", sum(row[1] for row in rows), sum(row[2] for row in rows), longest[3], f"{longest[0]}/{longest[4]}")
    return rows + [total]


def table(rows):
    lines = ["| bench | runs | summed (s) | longest (s) | longest run |", "|---|---:|---:|---:|---|"]
    lines += [f"| {bench} | {count} | {summed:.0f} | {longest:.0f} | {run} |" for bench, count, summed, longest, run in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tree", help="a run's spec folder, e.g. build/signoff/bandgap/spec")
    args = parser.parse_args(argv)
    try:
        print(table(summary(bench_times(args.tree))))
    except (TimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
