"""Calibration block: Verilator lint, the Verilog unit test bench, the vlnggen/d_cosim plumbing
(cache, failed build, failed load) and one closed-loop co-simulation with the bench stand-in."""
from __future__ import annotations

import dataclasses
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
    assert "sky130_fd_pr__cap_mim_m3_1" in text and "sky130_fd_pr__pfet_01v8" in text
    with pytest.raises(ParamError, match="pre_w / pre_nf"):
        from_dict(CalibrationParams, {"pre_w": 1.0, "pre_nf": 4})
    with pytest.raises(ParamError, match="cc_w x cc_l"):
        from_dict(CalibrationParams, {"cc_l": 20.0, "cc_w": 20.0})
    with pytest.raises(ParamError, match="clock_period"):
        from_dict(CalibrationParams, {"clock_period": 1.0})


def test_deck_port_order(tmp_path):
    """d_cosim: inputs first, then outputs, in calib_ctrl's declaration order, vectors MSB first."""
    src = cosim.CONTROLLER_V.read_text()
    at = src.index("module calib_ctrl")
    head = src[at:src.index(");", at)]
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
    # the comparator's phase inputs come from the controller's az, sela, selb outputs
    assert next(ln for ln in deck.splitlines() if ln.startswith("XCMP")).split()[7:10] == ["az", "sela", "selb"]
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


def _standin_vref(code: int, run_dir: Path) -> float:
    """DC VREF of the stand-in at one code (its switch tree shifts the taps a little)."""
    from blockade.runners.ngspice import lib_include, run_deck
    side = cosim.standin_analog()
    lines = [f"* stand-in tap at code {code}", lib_include("tt"), side.text, "VDD2 vdd2 0 3.3", *side.lines]
    lines += [f"VC{b} c{b} 0 {3.3 if (code >> b) & 1 else 0}" for b in range(cosim.BITS)]
    lines += [".control", "op", "let vtap = v(vref)", "print vtap", ".endc", ".end"]
    return run_deck("\n".join(lines) + "\n", run_dir, f"tap_{code}", expect=["vtap"])["vtap"]


@pytest.mark.tools
@needs_verilator
def test_cosim_standin_lands_on_nearer_code_and_fails_out_of_range(tmp_path):
    """Closed loop with the stand-in (real auto-zeroed comparator, real switches and ladder): a
    reference 0.3 of the step from VREF(16) to VREF(17) lands on 16 (a search that keeps the code above
    the reference would give 17) searching down from code 18, 0.7 of it on 17 searching up from 14 (the
    unit bench covers every start code); a reference above the ladder gives FAIL with the code pinned
    at 31."""
    from concurrent.futures import ThreadPoolExecutor
    p = CalibrationParams()
    so = cosim.build_model()
    v16, v17 = _standin_vref(16, tmp_path), _standin_vref(17, tmp_path)
    cases = {(18, 0.3): v16 + 0.3 * (v17 - v16), (14, 0.7): v16 + 0.7 * (v17 - v16), (16, "out"): 1.35}
    with ThreadPoolExecutor(3) as pool:
        futs = {k: pool.submit(cosim.run_one, p, cosim.standin_analog(), tmp_path / f"{k[0]}_{k[1]}", k[0],
                               vext=v, so=so) for k, v in cases.items()}
        runs = {k: f.result() for k, f in futs.items()}
    for (sc, frac), r in runs.items():
        if frac == "out":
            assert r.fail and not r.done and r.code == 31, r
            continue
        assert r.done and not r.fail and r.cycles is not None and r.cycles <= cosim.max_cycles(), r
        assert r.code == (16 if frac < 0.5 else 17), (sc, frac, r)


@pytest.mark.tools
def test_midpoint_decision_sits_at_the_middle_of_the_bracket(tmp_path):
    """The nearer-code comparison (HOLD with VREF(X) on capacitor B, then MID with VREF(Y) on A)
    trips where the bracket's midpoint crosses the reference: within 0.1 of a 5.1 mV step for both
    bracket orders at tt. With B left on the reference in HOLD (a planted fault) MID compares
    VREF(Y) alone and the threshold moves by a quarter step."""
    from blockade.calibration import benches
    p = CalibrationParams()
    step = 5.1e-3
    inc = cosim.write_comparator(p, tmp_path)
    fig = benches.run_midpoint(p, inc, tmp_path / "ok", ["tt"], step, workers=2, with_offset=False)["tt"]
    assert abs(fig["mid_up"]) < 0.1 * step and abs(fig["mid_dn"]) < 0.1 * step, fig
    bad = benches.run_midpoint(p, inc, tmp_path / "fault", ["tt"], step, workers=2, hold_b=False,
                               orders=("up",))["tt"]
    assert abs(bad["mid_up"]) > 0.2 * step, bad


# ---------------------------------------------------------------- rows in CI's short form

@pytest.fixture(scope="module")
def quick_rows():
    """comparator_offset and cal_lands in the quick form (benches.FORMS) on the schematic, and the
    extracted comparator's (parasitic C) static offset, with the trim interface and the bandgap as
    transistor netlists in the loop."""
    from blockade import flow
    from blockade.calibration import benches
    from blockade.calibration.layout import write_gds as write_comparator_gds
    from blockade.checker import judge
    from blockade.runners import magic
    from blockade.spec import load_spec
    p = CalibrationParams()
    run = build_dir() / "test_calibration" / "rows"
    shutil.rmtree(run, ignore_errors=True)
    gds = write_comparator_gds(p, run / f"{p.name}.gds")
    ref = run / f"{p.name}.spice"
    ref.write_text(write_netlist(p))
    ext = flow.match_port_order(magic.extract(gds, p.name, run / "ext", "c"), p.name, ref.read_text())
    ms = benches.run_calibration_benches(p, None, "schematic", None, True, run / "schematic", workers=2)
    ms += benches.run_calibration_benches(p, ext, "extracted", None, True, run / "extracted", workers=2)
    return judge(load_spec(), ms)


def _rows(rows, row_id, corner_prefix):
    out = [r for r in rows if r["row"] == row_id and r["corner"].startswith(corner_prefix)]
    assert out, (row_id, corner_prefix, [(r["row"], r["corner"]) for r in rows])
    return out


@pytest.mark.tools
@needs_verilator
def test_comparator_offset_row(quick_rows):
    """Mismatch Monte Carlo on the schematic, and the systematic offset of the extracted layout."""
    for r in _rows(quick_rows, "comparator_offset", "tt_mm"):
        assert r["pass"], r
    ext = [r for r in _rows(quick_rows, "comparator_offset", "tt") if r["view"] == "extracted"]
    assert ext and all(r["pass"] for r in ext), ext


# At ss/-40C/3.0V/1.62V the trim interface's outputs do not switch in a transient when its inputs
# step (they stay at 0 V from code 0 to 31; the DC operating point at code 31 does give 3.0 V), so
# VREF never moves and the search ends in FAIL at code 31. The comparator and controller land there
# (0.03 % with the bandgap's TRIM inputs driven straight by the bridges): a trim_if finding (issue 6).
SS_TRIM_IF = pytest.mark.xfail(strict=True, reason="trim_if outputs do not switch in a transient at ss/-40C/1.62V")


@pytest.mark.tools
@needs_verilator
@pytest.mark.parametrize("corner", ["tt", "ff", pytest.param("ss", marks=SS_TRIM_IF), "mc"])
def test_cal_lands_row(quick_rows, corner):
    for r in _rows(quick_rows, "cal_lands", corner):
        assert r["pass"] and "NOT DONE" not in r["note"], r
