"""Calibration block: Verilator lint, the Verilog unit test bench, the vlnggen/d_cosim plumbing
(cache, failed build, failed load) and one closed-loop co-simulation with the bench stand-in."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from blockade.calibration import cosim
from blockade.calibration.comparator import PORTS, write_netlist
from blockade.calibration.params import CalibrationParams
from blockade.params import ParamError, from_dict
from blockade.runners import ToolError, build_dir

needs_verilator = pytest.mark.tools  # Verilator is a required tool: a missing one fails, not skips


def test_params_and_netlist():
    p = CalibrationParams()
    text = write_netlist(p)
    assert f".subckt {p.name} {' '.join(PORTS)}" in text
    assert "sky130_fd_pr__nfet_g5v0d10v5" in text and "sky130_fd_pr__nfet_01v8" in text
    with pytest.raises(ParamError, match="pair_w / pair_nf"):
        from_dict(CalibrationParams, {"pair_w": 1.0, "pair_nf": 4})
    with pytest.raises(ParamError, match="clock_period"):
        from_dict(CalibrationParams, {"clock_period": 1.0})


def test_deck_port_order(tmp_path):
    """d_cosim: inputs first, then outputs, in calib_ctrl's declaration order, vectors MSB first."""
    src = cosim.CONTROLLER_V.read_text()
    head = src[src.index("module calib_ctrl"):src.index(");")]
    decl = [ln.split("//")[0].strip().rstrip(",") for ln in head.splitlines()[1:]]
    names = []
    for d in decl:
        if not d:
            continue
        toks = d.replace("wire", "").replace("reg", "").split()
        width = next((t for t in toks if t.startswith("[")), None)
        name = toks[-1]
        n = int(width[1:].split(":")[0]) + 1 if width else 1
        names += [f"{name}{b}" for b in range(n - 1, -1, -1)] if width else [name]
    assert names == cosim.INPUTS + cosim.OUTPUTS
    deck = cosim.cosim_deck(CalibrationParams(), cosim.standin_analog(), tmp_path / "x.so", tmp_path / "c.spice",
                            "tt", 27.0, 3.3, 1.8, 5)
    adut = next(ln for ln in deck.splitlines() if ln.startswith("ADUT"))
    assert adut.split("] [")[0].split() == ["ADUT", "[" + "d_clk"] + [f"d_{n}" for n in cosim.INPUTS[1:]]
    # start code 5 = 00101, MSB first
    assert [ln.split()[3] for ln in deck.splitlines() if ln.startswith("VSC")] == ["0", "0", "1.8", "0", "1.8"]


@needs_verilator
def test_verilator_lint_clean():
    proc = subprocess.run(["verilator", "--lint-only", "-Wall", str(cosim.CONTROLLER_V)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "%Warning" not in proc.stdout + proc.stderr


@needs_verilator
def test_unit_tb_passes_and_covers_every_state():
    out = build_dir() / "calibration" / "tb"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--Mdir", str(out), "--top-module", "tb_calib_ctrl", "-o", "tb",
                            str(cosim.TB_V), str(cosim.CONTROLLER_V)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    run = subprocess.run([str(out / "tb")], capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    assert run.returncode == 0 and "TB PASS" in text, text[-3000:]
    visited = text[text.index("states visited:"):].splitlines()[0]
    for name in cosim.STATES.values():
        count = int(visited.split(name)[1].split()[0])
        assert count > 0, f"state {name} never visited: {visited}"


@pytest.mark.tools
@needs_verilator
def test_vlnggen_build_is_cached():
    so = cosim.build_model()
    assert so.is_file() and so.parent.name == cosim.source_hash(cosim.CONTROLLER_V)
    mtime = so.stat().st_mtime
    assert cosim.build_model() == so and so.stat().st_mtime == mtime


@pytest.mark.tools
@needs_verilator
def test_failed_build_names_tool_and_log(tmp_path):
    bad = tmp_path / "broken.v"
    bad.write_text("module broken(input wire a, output wire b);\n assign b = a +;\nendmodule\n")
    with pytest.raises(ToolError) as exc:
        cosim.build_model(bad, root=tmp_path / "vl")
    e = exc.value
    assert "vlnggen" in e.tool and "Verilator" in e.tool
    assert Path(e.log).is_file() and "broken" in str(e)
    assert str(e.log) in str(e)


@pytest.mark.tools
def test_failed_load_names_tool_and_log(tmp_path):
    with pytest.raises(ToolError) as exc:
        cosim.run_one(CalibrationParams(), cosim.standin_analog(), tmp_path, 3, so=tmp_path / "missing.so")
    e = exc.value
    assert e.tool == "ngspice d_cosim" and Path(e.log).is_file() and str(e.log) in str(e)


@pytest.mark.tools
@needs_verilator
def test_cosim_standin_lands_and_fails_out_of_range(tmp_path):
    """Closed loop with the stand-in (real comparator, real switches and ladder): from both ends it
    lands on the code just above 1.200 V; an external reference above the ladder gives FAIL, code 31."""
    p = CalibrationParams()
    step = cosim.StandIn().vladder / cosim.StandIn().units_total
    lo = cosim.run_one(p, cosim.standin_analog(), tmp_path, 0)
    hi = cosim.run_one(p, cosim.standin_analog(), tmp_path, 31)
    for r in (lo, hi):
        assert r.done and not r.fail and r.cycles is not None and r.cycles <= cosim.max_cycles()
        assert 1.200 < r.vref < 1.200 + 1.5 * step, r
    assert lo.code == hi.code
    out = cosim.run_one(p, cosim.standin_analog(), tmp_path / "out", 16, vext=1.35)
    assert out.fail and not out.done and out.code == 31
