import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run


def write_metrics(folder, drc=0, antenna=0, placement=0):
    (folder / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }))
    (folder / "5_3_fillcell.json").write_text(json.dumps({"design__violations": placement}))


def test_violations_add_up(tmp_path):
    write_metrics(tmp_path, drc=5, antenna=2, placement=1)
    assert run.count_violations(tmp_path) == 8


def test_clean_flow_has_none(tmp_path):
    write_metrics(tmp_path)
    assert run.count_violations(tmp_path) == 0


def test_missing_report_fails(tmp_path):
    write_metrics(tmp_path)
    (tmp_path / "5_3_fillcell.json").unlink()
    with pytest.raises(run.FlowError):
        run.count_violations(tmp_path)


def test_missing_count_fails(tmp_path):
    write_metrics(tmp_path)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(run.FlowError):
        run.count_violations(tmp_path)


def test_garbled_report_fails(tmp_path):
    write_metrics(tmp_path)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(run.FlowError):
        run.count_violations(tmp_path)


def test_count_that_is_not_a_number_fails(tmp_path):
    write_metrics(tmp_path, drc="none")
    with pytest.raises(run.FlowError):
        run.count_violations(tmp_path)
