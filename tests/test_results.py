import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_least_typical_greatest():
    values = results.read_values(CASES / "results_values.csv")
    # trip_fall: tt samples 1.598 and 1.600 average to 1.599; the extremes lie at ss_cold and ff_hot
    assert results.summary(values["trip_fall"]) == pytest.approx((1.596, 1.599, 1.603, 4))
    # trim_step: the nominal tt figure is typical, not the mean of the three corners
    assert results.summary(values["trim_step"]) == pytest.approx((2.99, 3.04, 3.07, 3))
    # untrimmed: the 3 sigma bounds at tt average to the mean
    assert results.summary(values["untrimmed"]) == pytest.approx((1.589, 1.601, 1.613, 2))


def test_row_without_figures_is_not_measured():
    rows = [{"name": "model_trip", "about": "model against transistors", "unit": "mV", "max": 5}]
    _, lines = results.table(rows, {})
    assert lines[0][4] == "not measured"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrip_fall,tt sample 1,1.59x,V,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_least_and_greatest_at_each_corner():
    header, lines = results.by_corner(results.read_values(CASES / "results_values.csv"))
    assert header == ["Row", "tt", "ss_cold", "ff_hot"]
    # trip_fall has two tt samples in both orders of size, one figure elsewhere
    assert lines[0] == ["trip_fall", "1.598 to 1.6 (2)", "1.603 to 1.603 (1)", "1.596 to 1.596 (1)"]
    # untrimmed was run at tt alone
    assert lines[2] == ["untrimmed", "1.589 to 1.613 (2)", "", ""]


def test_own_rows_follow_the_specification(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "trip_fall"\nfigure = "trip.fall_v"\n')
    own = tmp_path / "own.toml"
    own.write_text('include = "limits.toml"\n[[spec]]\nname = "drop_hold"\nfigure = "drop.errors"\n')
    assert [row["name"] for row in results.read_rows(limits, own)] == ["trip_fall", "drop_hold"]
    own.write_text('include = "limits.toml"\n')
    assert [row["name"] for row in results.read_rows(limits, own)] == ["trip_fall"]


def test_limits_without_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(results.ResultsError):
        results.read_rows(limits, tmp_path / "own.toml")
