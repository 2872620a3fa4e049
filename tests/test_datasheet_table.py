import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table as table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_least_typical_greatest():
    values = table.read_values(CASES / "values.csv")
    assert table.summary(values["tc"]) == ("21", "22.5", "25.25")
    assert table.summary(values["mismatch"]) == ("0.37", "0.37 to 0.74", "0.74")


def test_order_does_not_matter():
    values = table.read_values(CASES / "values.csv")
    assert table.summary(list(reversed(values["tc"]))) == table.summary(values["tc"])


def test_limit_words():
    assert table.limit_text(1.17, 1.27, False) == "1.17 to 1.27"
    assert table.limit_text(None, 80, False) == "≤ 80"
    assert table.limit_text(55, None, True) == "≥ 55 (stretch)"


def test_limits_come_from_the_configuration():
    rows = table.limits()
    assert rows["tc"] == (None, 80, False)
    assert rows["psrr"] == (55, None, True)


def test_garbled_value_fails():
    with pytest.raises(table.TableError, match="not a number"):
        table.read_values(CASES / "garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "values.csv")


def test_row_without_value_fails():
    values = table.read_values(CASES / "values.csv")
    with pytest.raises(table.TableError, match="has no value"):
        table.table(values, table.limits(), "a run", {})


def test_figure_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\nrout_kohm = 185.5\n")
    assert table.read_figure(log, "rout_kohm") == 185.5


def test_figure_missing_or_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rout_kohm = 185\nrout_kohm = 186\n")
    with pytest.raises(table.TableError, match="2 lines"):
        table.read_figure(log, "rout_kohm")
    with pytest.raises(table.TableError, match="0 lines"):
        table.read_figure(log, "load_100na_mv")
