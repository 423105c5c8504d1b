"""The checker: a figure just inside a limit passes, just outside fails, for max, min and range rows."""
import json
import math

import pytest

from blockade import checker
from blockade.report import Check, Measurement
from blockade.spec import load_spec

SPEC = load_spec()


def judge_one(row_id: str, value: float) -> dict:
    row = SPEC.rows[row_id]
    return checker.judge(SPEC, [Measurement(row.block, row_id, "tt/27C", "schematic", value)])[0]


@pytest.mark.parametrize("row_id", [r.id for r in SPEC.rows.values() if r.kind == "max"])
def test_max_rows_edges(row_id):
    limit = SPEC.rows[row_id].limit
    assert judge_one(row_id, limit * 0.999)["pass"] is True
    assert judge_one(row_id, limit * 1.001)["pass"] is False


@pytest.mark.parametrize("row_id", [r.id for r in SPEC.rows.values() if r.kind == "min" and r.limit])
def test_min_rows_edges(row_id):
    limit = SPEC.rows[row_id].limit
    assert judge_one(row_id, limit * 1.001)["pass"] is True
    assert judge_one(row_id, limit * 0.999)["pass"] is False


def test_min_row_at_zero():
    assert judge_one("trim_monotonic", 1e-4)["pass"] is True
    assert judge_one("trim_monotonic", -1e-4)["pass"] is False


def test_margin_sign_and_brief_printed():
    r = judge_one("clamp_leakage", 40e-9)
    assert r["margin"] == pytest.approx(60e-9)
    assert r["brief"] == "<= 100 nA" and r["limit"] == "<= 1e-07"
    assert judge_one("clamp_leakage", 140e-9)["margin"] == pytest.approx(-40e-9)


def test_never_recovered_fails_and_serialises():
    r = judge_one("eft_recovery", math.inf)
    assert r["pass"] is False and r["measured"] is None
    json.dumps(r, allow_nan=False)


def test_unknown_row_is_an_error():
    with pytest.raises(KeyError):
        checker.judge(SPEC, [Measurement("clamp", "no_such_row", "tt", "schematic", 1.0)])


def test_condition_row_needs_both_ends():
    ms = [Measurement("tile", "supply_3v3", "tt", "schematic", 3.0)]
    rows = checker.judge(SPEC, ms)
    assert checker.coverage_rows(SPEC, rows)[0]["pass"] is False
    rows = checker.judge(SPEC, ms + [Measurement("tile", "supply_3v3", "tt", "schematic", 3.6)])
    assert checker.coverage_rows(SPEC, rows)[0]["pass"] is True


def test_unmeasured_rows_reported_missing_and_fail():
    rows = checker.judge(SPEC, [Measurement("clamp", "clamp_leakage", "tt", "schematic", 1e-9)])
    missing = checker.missing_rows(SPEC, rows, ["clamp"])
    assert missing and all(not r["pass"] for r in missing)
    assert "clamp_leakage" not in {r["row"] for r in missing}


def test_failed_check_and_report_cli(tmp_path, capsys):
    rows = checker.judge(SPEC, [Measurement("clamp", "clamp_leakage", "tt/27C", "schematic", 50e-9)])
    good = {"rows": rows, "checks": [Check("c", "magic", "drc", 0, "pass").to_dict()]}
    (tmp_path / "good.json").write_text(json.dumps(good))
    assert checker.main([str(tmp_path / "good.json")]) == 0
    bad = dict(good, checks=[Check("c", "netgen", "lvs", 3, "fail", log="x.log").to_dict()])
    (tmp_path / "bad.json").write_text(json.dumps(bad))
    assert checker.main([str(tmp_path / "bad.json")]) == 1
    assert "netgen lvs fail" in capsys.readouterr().out
