"""build and signoff through the command line, as a designer runs them."""
import json
from pathlib import Path

import pytest

from blockade import cli
from blockade.spec import load_spec

DEFAULT = str(Path(__file__).parent.parent / "params" / "default.toml")


def test_build_writes_every_view_of_blocks_and_tile(tmp_path):
    out = tmp_path / "views"
    assert cli.main(["build", DEFAULT, "-o", str(out)]) == 0
    names = {p.name for p in out.iterdir()}
    for cell in ("clamp_3v3", "clamp_1v8", "blockade_tile"):
        assert {f"{cell}.spice", f"{cell}.gds", f"{cell}.lef"} <= names
    tile = (out / "blockade_tile.spice").read_text()
    assert ".subckt blockade_tile VDDA VSSA VDDD VSSD" in tile
    lef = (out / "blockade_tile.lef").read_text()
    assert all(f"PIN {p}" in lef for p in ("VDDA", "VSSA", "VDDD", "VSSD"))


def test_failed_build_leaves_nothing_half_written(tmp_path, monkeypatch):
    from blockade.clamp import layout

    def broken(p, *a, **k):
        raise RuntimeError("layout writer failed")

    monkeypatch.setattr(layout, "build_clamp", broken)
    out = tmp_path / "views"
    out.mkdir()
    (out / "old.txt").write_text("previous complete build")
    with pytest.raises(RuntimeError):
        cli.main(["build", DEFAULT, "-o", str(out)])
    assert [p.name for p in out.iterdir()] == ["old.txt"]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["views"]


@pytest.mark.tools
def test_clamp_signoff_quick(tmp_path, capsys):
    """The CI short form of the clamp block: DRC, LVS, extraction and every clamp row, schematic and
    extracted, at tt and two extreme corners, for both domain instances."""
    out = tmp_path / "signoff"
    code = cli.main(["signoff", DEFAULT, "-o", str(out), "--block", "clamp", "--quick"])
    printed = capsys.readouterr().out
    print(printed)
    report = json.loads((out / "report.json").read_text())
    assert (out / "datasheet.md").is_file()
    clamp_rows = {r.id for r in load_spec().for_block("clamp")}
    for cell in ("clamp_3v3", "clamp_1v8"):
        rows = [r for r in report["rows"] if r["cell"] == cell]
        for view in ("schematic", "extracted"):
            measured = {r["row"] for r in rows if r["view"] == view}
            assert measured == clamp_rows, f"{cell} {view}: missing {clamp_rows - measured}"
            corners = {r["corner"].split("/")[0] for r in rows if r["view"] == view}
            assert len(corners) >= 3, f"{cell} {view}: corners {corners}"
        kinds = {(c["tool"], c["kind"]): c["result"] for c in report["checks"] if c["cell"] == cell}
        assert kinds == {("magic", "drc"): "pass", ("klayout", "drc"): "pass", ("klayout", "latchup"): "pass",
                         ("netgen", "lvs"): "pass"}
    # datasheet: current capability per corner and view, the feedback fault latched, its plot
    facts = report["characterization"]
    for cell in ("clamp_3v3", "clamp_1v8"):
        cap = [f for f in facts if f["cell"] == cell and f["section"] == "Current capability"]
        assert {f["view"] for f in cap} == {"extracted"} and all(f["value"] > 0 for f in cap)
        assert {f["corner"].split("/")[0] for f in cap} == {"tt", "fastN_slowP", "ss"}
        fault = [f for f in facts if f["cell"] == cell and f["section"].startswith("Planted fault")]
        assert fault and all(f["latched"] for f in fault), fault
        assert all((out / f["plot"]).is_file() for f in fault if "plot" in f)
    sheet = (out / "datasheet.md").read_text()
    assert "## Current capability" in sheet and "LATCHED" in sheet
    failed = [r for r in report["rows"] if not r["pass"]]
    assert failed == [], "\n".join(f"{r['cell']} {r['row']} {r['corner']} {r['view']}: {r['measured_text']}"
                                   for r in failed)
    assert code == 0, printed[-3000:]


GOOD_CASES = sorted((Path(__file__).parent / "cases" / "good").glob("*.toml"))


@pytest.mark.parametrize("case", GOOD_CASES, ids=[c.stem for c in GOOD_CASES])
def test_good_cases_build(case, tmp_path):
    assert cli.main(["build", str(case), "-o", str(tmp_path / "views"), "--block", "clamp"]) == 0


@pytest.mark.tools
@pytest.mark.full
@pytest.mark.parametrize("case", GOOD_CASES, ids=[c.stem for c in GOOD_CASES])
def test_clamp_signoff_full_on_good_cases(case, tmp_path):
    """Every good parameter set: the full clamp sign-off (DRC, LVS, R+C extraction, every corner) passes."""
    out = tmp_path / "signoff"
    code = cli.main(["signoff", str(case), "-o", str(out), "--block", "clamp"])
    report = json.loads((out / "report.json").read_text())
    failed = [f"{r['cell']} {r['row']} {r['corner']} {r['view']}: {r['measured_text']}"
              for r in report["rows"] if not r["pass"]]
    failed += [f"{c['cell']} {c['tool']} {c['kind']}: {c['result']}" for c in report["checks"] if c["result"] != "pass"]
    assert code == 0 and not failed, "\n".join(failed)
