import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_records as records  # noqa: E402

CASES = Path(__file__).parent / "cases" / "records"


def short():
    return records.parse((CASES / "short.log").read_text())


def test_calibration_worst_inside_the_range():
    summary = records.calibration_summary(short()["cal"])
    assert summary["worst_inside_mv"] == pytest.approx(0.2)
    assert (summary["code_min"], summary["code_max"]) == (15, 31)


def test_calibration_worst_in_either_order():
    rows = short()["cal"]
    assert records.calibration_summary(rows[::-1]) == records.calibration_summary(rows)


def test_drift_known_answer():
    summary = records.drift_summary(short()["drift"])
    figures = summary[(0.87, 27.0)]
    # 3.3 mV over a mean of 1.24165 V and 165 C
    assert figures["tc_ppm"] == pytest.approx(3.3e-3 / (1.24165 * 165) * 1e6)
    assert figures["err_spread_mv"] == pytest.approx(2.3)


def test_distribution_known_answer():
    summary = records.distribution_summary(short()["dist"])
    assert summary["mean_mv"] == pytest.approx(0.1)
    assert summary["sigma_mv"] == pytest.approx(0.2)
    assert summary["worst_mv"] == pytest.approx(0.3)
    assert summary["clipped"] == 0


def test_unfinished_run_fails():
    text = (CASES / "short.log").read_text().replace("calibration_records: done\n", "")
    with pytest.raises(records.RecordError, match="did not finish"):
        records.parse(text)


def test_garbled_line_fails():
    with pytest.raises(records.RecordError, match="not a number"):
        records.parse("cal 0.1 x 16 0.2\ncalibration_records: done\n")
    with pytest.raises(records.RecordError, match="values"):
        records.parse("cal 0.1 16 0.2\ncalibration_records: done\n")
    with pytest.raises(records.RecordError, match="finite"):
        records.parse("cal nan 16 16 0.2\ncalibration_records: done\n")


def test_missing_kind_fails():
    text = "\n".join(line for line in (CASES / "short.log").read_text().splitlines() if not line.startswith("dist"))
    with pytest.raises(records.RecordError, match="no dist"):
        records.parse(text)
