import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from logic import LogicError, main, read_count  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def bench(top, name="failures", marker="FAIL "):
    return ((top, (f"tests/cases/{top}.sv",), name, marker),)


def test_reads_a_clean_run():
    assert read_count(case("logic_bench_pass.log"), "failures", "FAIL ") == 0


def test_reads_a_known_count():
    assert read_count(case("logic_bench_three.log"), "failures", "FAIL ") == 3


def test_reads_the_reset_count():
    assert read_count(case("logic_reset_two.log"), "unknown_outputs", "UNKNOWN ") == 2


def test_count_must_agree_with_the_listed_lines():
    doubled = case("logic_bench_three.log").replace("failures = 3", "failures = 6")
    with pytest.raises(LogicError, match="but 3 lines"):
        read_count(doubled, "failures", "FAIL ")


def test_garbled_count_fails():
    with pytest.raises(LogicError, match="not a count"):
        read_count(case("logic_bench_garbled.log"), "failures", "FAIL ")


def test_missing_count_fails():
    with pytest.raises(LogicError, match="no 'failures =' line"):
        read_count(case("logic_bench_truncated.log"), "failures", "FAIL ")


def test_two_counts_fail():
    with pytest.raises(LogicError, match="2 'failures =' lines"):
        read_count(case("logic_bench_pass.log") * 2, "failures", "FAIL ")


def test_prints_the_count_of_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(bench("logic_count_tb")) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 2"


@pytest.mark.parametrize("top, says", [
    ("logic_broken_tb", "iverilog exited with"),
    ("logic_absent_tb", "iverilog exited with"),
    ("logic_fatal_tb", "vvp exited with 1"),
    ("logic_silent_tb", "logic_silent_tb: no 'failures =' line"),
])
def test_a_bench_that_fails_to_compile_run_or_count_fails(tmp_path, monkeypatch, capsys, top, says):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(bench(top)) == 1
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert says in output.err
