import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ci_time  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ci_time"
START = 1_700_000_000.0


def build_tree(root, lines):
    """The spec folder of tree.txt under root, with the compiled SAR built a day before the first run."""
    sar = root / "build" / "cal_sar.vvp"
    sar.parent.mkdir(parents=True)
    sar.write_text("")
    os.utime(sar, (START - 86400, START - 86400))
    spec = root / "spec"
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        name, seconds, *link = line.split()
        path = spec / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if link:
            path.symlink_to(sar)
        else:
            path.write_text("")
        os.utime(path, (START + float(seconds),) * 2, follow_symlinks=False)
    return spec


def tree_lines():
    return (CASES / "tree.txt").read_text().splitlines()


def test_table_of_a_finished_tree(tmp_path, capsys):
    spec = build_tree(tmp_path, tree_lines())
    assert ci_time.main([str(spec)]) == 0
    assert capsys.readouterr().out == (CASES / "answer.txt").read_text()


def test_linked_sar_keeps_its_own_time_not_the_build(tmp_path):
    spec = build_tree(tmp_path, tree_lines())
    assert ci_time.run_seconds(spec / "caldrift" / "tt_cal_temp=125") == pytest.approx(90)


@pytest.mark.parametrize("first, second", [(30, 70), (70, 30)])
def test_longest_run_whichever_comes_first(tmp_path, first, second):
    lines = ["tc/a/run.sp 0", f"tc/a/run.log {first}", "tc/b/run.sp 0", f"tc/b/run.log {second}"]
    rows = ci_time.summary(ci_time.bench_times(build_tree(tmp_path, lines)))
    longest = "a" if first > second else "b"
    assert rows[0] == ("tc", 2, pytest.approx(100), pytest.approx(70), longest)
    assert rows[-1] == ("total", 2, pytest.approx(100), pytest.approx(70), f"tc/{longest}")


def test_missing_tree_fails(tmp_path, capsys):
    assert ci_time.main([str(tmp_path / "spec")]) == 1
    assert "not a folder" in capsys.readouterr().err


def test_empty_tree_fails(tmp_path):
    with pytest.raises(ci_time.TimeError, match="no bench folders"):
        ci_time.bench_times(tmp_path)


def test_empty_run_folder_fails(tmp_path):
    spec = build_tree(tmp_path, ["tc/tt/run.log 0"])
    (spec / "tc" / "ss_cold").mkdir()
    with pytest.raises(ci_time.TimeError, match="no files"):
        ci_time.bench_times(spec)
