"""Parameter validation: every bad input class has a case in tests/cases/params/, each is rejected with
exit code 2 and a message naming the field, and nothing is written."""
from pathlib import Path

import pytest

from blockade import cli
from blockade.params import ParamError, from_dict, load_toml
from blockade.tile.params import TileParams

CASES = sorted((Path(__file__).parent / "cases" / "params").glob("*.toml"))
DEFAULT = Path(__file__).parent.parent / "params" / "default.toml"


def expected_message(case: Path) -> str:
    first = case.read_text().splitlines()[0]
    assert first.startswith("# expect: "), f"{case.name} must start with '# expect: <text of the error>'"
    return first.removeprefix("# expect: ")


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_bad_parameters_rejected_before_writing(case, tmp_path, capsys):
    out = tmp_path / "out"
    code = cli.main(["build", str(case), "-o", str(out)])
    err = capsys.readouterr().err
    assert code == 2
    assert expected_message(case) in err
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_missing_parameter_file(tmp_path, capsys):
    code = cli.main(["build", str(tmp_path / "nope.toml"), "-o", str(tmp_path / "out")])
    assert code == 2
    assert "no such file" in capsys.readouterr().err


def test_error_names_value_and_range():
    with pytest.raises(ParamError) as exc:
        from_dict(TileParams, {"clamp_3v3": {"clamp_fingers": 400}})
    msg = str(exc.value)
    assert "clamp_3v3.clamp_fingers = 400" in msg and "2 to 200" in msg


def test_default_parameters_load():
    tp = from_dict(TileParams, load_toml(DEFAULT))
    assert tp.clamp_3v3.vdd_max == 3.6 and tp.clamp_1v8.vdd_max == 1.98
    assert tp.clamp_1v8.name != tp.clamp_3v3.name


def test_params_are_frozen():
    tp = TileParams()
    with pytest.raises(Exception):
        tp.clamp_3v3.clamp_fingers = 2  # type: ignore[misc]


def test_pdk_missing_is_a_clear_error(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code = cli.main(["build", str(DEFAULT), "-o", str(tmp_path / "out")])
    assert code == 2
    assert "holds no sky130A" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
