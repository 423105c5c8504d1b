"""Bandgap: parameters, netlist structure, layout (Magic and KLayout DRC, netgen LVS with sizes), and the
CI short form of its sign-off (schematic and extracted benches at tt and two extreme corners, Monte Carlo
with fixed seeds) against the specification table; the planted PTAT-resistor fault must fail the tc row.
"""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from blockade import cli
from blockade.bandgap.benches import (NODESET, TEMPS, BenchError, _parse_mc_tc, box_tc, mc_tc_deck, named_nets_restored,
                                      run_bandgap_benches, settle_time, supply_nets_lumped, trim_figures)
from blockade.bandgap.layout import build_bandgap
from blockade.bandgap.netlist import PORTS, code_bits, write_netlist
from blockade.bandgap.params import BandgapParams
from blockade.params import ParamError, from_dict
from blockade.runners import build_dir, klayout, magic, netgen
from blockade.spec import load_spec

DEFAULT = str(Path(__file__).parent.parent / "params" / "default.toml")
BANDGAP_ROWS = ("bg_iq", "vref_after_trim", "trim_range", "trim_step", "trim_monotonic", "tc", "psrr_1k", "startup")
# Planted fault: R1 (the PTAT resistor) 1.25 % short (docs/hand-analysis.md, section 4, planted fault).
# The output tap scales VREF but not its TC, so the trim cannot undo an R1 error: measured, 1 % of R1
# adds about 8 ppm/C to the box TC, so 1.25 % takes the 22-23 ppm/C design over the 30 ppm/C row at
# every corner (31.6 to 32.7 ppm/C), while its VREF shift (+0.6 %) stays inside the trim range's margin.
FAULT_R1_SCALE = 0.9875
# Rows that miss today (a known miss, named in the README and the hand analysis): (row, corner prefix).
# test_bandgap_tc_over_monte_carlo is a strict xfail on them, so it fails once they pass.
KNOWN_MISSES = {("tc", "mc")}


def passes(row, value: float) -> bool:
    if row.kind == "max":
        return value <= row.limit
    if row.kind == "min":
        return value >= row.limit
    raise AssertionError(f"row {row.id}: kind {row.kind}")


# ------------------------------------------------------------------------------------ static checks

def test_defaults_valid_and_checked():
    p = from_dict(BandgapParams, {})
    assert p.name == "bandgap"
    with pytest.raises(ParamError, match="trim_fine_first"):
        from_dict(BandgapParams, {"trim_fine_first": 25, "trim_fine_n": 10})
    with pytest.raises(ParamError, match="r_w"):
        from_dict(BandgapParams, {"r_w": 0.5})
    with pytest.raises(ParamError, match="r1_l"):              # heads of the resistor array would collide
        from_dict(BandgapParams, {"r1_l": p.r3_l - 1.0})
    with pytest.raises(ParamError, match="inv_wn"):
        from_dict(BandgapParams, {"inv_wn": 0.6})


def test_netlist_devices_and_ports():
    p = BandgapParams()
    text = write_netlist(p)
    head = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert head.group(1) == "bandgap" and head.group(2).split() == PORTS
    body = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", ".subckt", ".ends"))]
    # every element is a kit device (X calls); no ideal R, C, V, I, E, G, B in the block
    assert all(ln.startswith("X") for ln in body), [ln for ln in body if not ln.startswith("X")]
    assert not any("01v8" in ln for ln in body), "no 1.8 V devices on the 3.3 V domain"
    assert sum(1 for ln in body if re.match(r"^XQ2_\d+ VSS VSS QB \S*pnp_05v5_W3p40L3p40 m=1$", ln)) == p.pnp_n
    assert any(re.search(r"^XQD VSS VSS VSS \S+ m=24$", ln) for ln in body), "the ring of 24 dummy PNPs"
    assert sum(1 for ln in body if "res_xhigh_po" in ln and ln.split()[1:4] == ["VSS"] * 3) == 4, "dummy segments"
    # one device per mirror unit (as drawn), 5-bit binary switch tree: 32 + 16 + 8 + 4 + 2 switches
    assert sum(1 for ln in body if re.match(r"XM[D12OT]_\d+[_ ]", ln)) == (3 * p.m_core + p.m_out + p.m_tail) * p.p_series
    assert sum(1 for ln in body if re.match(r"XMS\d_", ln)) == 62
    assert code_bits(16) == [0, 0, 0, 0, 1]


def test_analysis_helpers():
    v = [1.1 + 0.005 * k for k in range(32)]
    f = trim_figures(v)
    assert f["monotonic"] > 0 and f["best"] == 20
    assert box_tc([-40, 125], [1.2, 1.2]) == 0
    t = [0, 1, 2, 3, 4]
    ts, final = settle_time(t, [0, 3, 3, 3, 3], [0, 0.5, 1.19, 1.2, 1.2], 3.0)
    assert ts == 0 and final == 1.2


def test_monte_carlo_tc_lines_are_read_and_checked(tmp_path):
    """The Monte Carlo TC deck's echo lines (dc sweeps from 25 C and from -40 C up, the 27 C point) give
    one box TC per seed; a seed with a non-physical point is reported, not measured."""
    halves = [[t for t in TEMPS if t >= 25 and t != 27], [t for t in TEMPS if t <= 25]]
    lines = []
    for seed, jump in ((1, 0.0), (2, 0.5)):
        vref = lambda t: 1.2 + 1e-6 * (t - 27) ** 2 + (jump if t == 125 else 0.0)
        lines.append(f"seed={seed} pt 27 {vref(27)} 0.7 0.7")
        for ts in halves:
            lines.append(f"seed={seed} from{ts[0]:g} 0 " + " ".join(str(vref(t)) for t in ts))
            lines += [f"seed={seed} from{ts[0]:g} {k} " + " ".join("0.7" for _ in ts) for k in (1, 2)]
    path = tmp_path / "mc_tc.txt"
    path.write_text("\n".join(lines) + "\n")
    good, bad = _parse_mc_tc(path)
    temps = sorted(set(halves[0]) | set(halves[1]) | {27.0})
    assert good.keys() == {1} and good[1] == pytest.approx(box_tc(temps, [1.2 + 1e-6 * (t - 27) ** 2 for t in temps]))
    assert len(bad) == 1 and bad[0].startswith("seed 2")


def test_monte_carlo_tc_deck_sets_each_runs_own_code():
    """The Monte Carlo TC deck re-sets the trim inputs to each seed's own code after its mismatch is drawn
    (the tc row's corner mc judges every run at the code its trim found)."""
    deck = mc_tc_deck("bandgap", Path("bg.spice"), {3: 0b10110, 5: 0b00001}, 3.3)
    per_seed = deck.split("setseed ")[1:]
    assert [blk.split()[0] for blk in per_seed] == ["3", "5"]
    for blk, code in zip(per_seed, (0b10110, 0b00001)):
        head = blk[:blk.index("op")]
        assert head.index("mc_source") < head.index("alter")
        got = {int(m[0]): float(m[1]) for m in re.findall(r"alter vtr1(\d) = (\S+)", head)}
        assert got == {b: 3.3 * ((code >> b) & 1) for b in range(5)}, (code, got)


def test_extracted_supply_meshes_are_lumped(tmp_path):
    net = tmp_path / "ext.spice"
    net.write_text(".subckt bandgap VDD VSS VREF\nR0 VSS.n1 VSS.t2 3.2\nR1 VDD.n0 VDD 1.5\nR2 VREF.n0 VREF 9.1\n"
                   "C0 VSS.n1 VREF.n0 1f\nX0 VREF.n0 VSS.t2 VSS.n1 VDD.n0 model\n.ends\n")
    text = supply_nets_lumped(net, tmp_path / "lumped.spice").read_text()
    assert "VSS.n1" not in text and "VDD.n0" not in text and "R0 " not in text and "R1 " not in text
    assert "R2 VREF.n0 VREF 9.1" in text and "C0 VSS VREF.n0 1f" in text and "X0 VREF.n0 VSS VSS VDD model" in text
    plain = tmp_path / "c_only.spice"
    plain.write_text(".subckt bandgap VDD VSS VREF\nC0 VSS VREF 1f\n.ends\n")
    assert supply_nets_lumped(plain, tmp_path / "x.spice") == plain


def test_reduced_extraction_gets_its_named_nets_back(tmp_path):
    """A reduced R+C netlist keeps device terminals only (VA.t0, VA.t1, no VA): one terminal per hinted
    net takes the net's name, so the .nodeset hints and the amplifier-input check reach it."""
    others = " ".join(n for n in NODESET if n != "VA")
    net = tmp_path / "reduced.spice"
    net.write_text(f".subckt bandgap VDD VSS VREF\nR0 VA.t1 VA.t0 12.5\nX0 VA.t0 {others} model\nX1 VA.t1 VSS model\n.ends\n")
    text = named_nets_restored(net, tmp_path / "named.spice").read_text()
    assert "R0 VA.t1 VA 12.5" in text and f"X0 VA {others} model" in text and "VA.t0" not in text
    plain = tmp_path / "plain.spice"
    plain.write_text(f".subckt bandgap VDD VSS VREF\nX0 VA {others} model\n.ends\n")
    assert named_nets_restored(plain, tmp_path / "x.spice") == plain
    net.write_text(".subckt bandgap VDD VSS VREF\nX0 VSS VDD model\n.ends\n")
    with pytest.raises(BenchError, match="net PG"):
        named_nets_restored(net, tmp_path / "y.spice")


def test_layout_views_and_area():
    lay = build_bandgap(BandgapParams())
    names = {c.name for c in lay.library.cells}
    assert names == {"bandgap"}, "one flat cell drawn by the project: no kit cell is instanced"
    assert set(lay.pins) == set(PORTS)
    # the tile reaches every pin from above with met4: pins along the top edge, side by side
    boxes = sorted((box for _, box in lay.pins.values()), key=lambda b: b.x0)
    assert all(box.y1 > lay.boundary.y1 - 1000 for box in boxes)
    assert all(a.x1 + 2000 <= b.x0 for a, b in zip(boxes, boxes[1:]))
    # Tile budget: 0.06 mm2 with two clamps of about 0.0093 mm2; the bandgap aimed at 0.012-0.015 mm2 and
    # is 0.01649 mm2 (docs/hand-analysis.md section 4, what bounds it): this guards against growth.
    assert lay.area_um2 <= 16550.1, lay.area_um2      # not beyond 124.5 x 133.0 um while the tile is re-floorplanned
    assert lay.boundary.h <= 140_000, "the tile's row is about 140 um tall"


# ------------------------------------------------------------------------------- layout and LVS

@pytest.mark.tools
def test_layout_of_another_parameter_set_is_clean(tmp_path):
    """The generator, not one drawing: a 3 x 3 PNP core, narrow resistors, single-gate mirror units, fine
    trim steps and a different MIM count must come out DRC-clean (Magic, KLayout) and LVS-clean."""
    p = BandgapParams().with_(pnp_n=8, r_w=0.69, p_w=4.0, p_series=1, p_l=10.0, m_core=2, m_out=3, trim_fine_n=4,
                              amp_in_nf=4, amp_load_nf=2, cc_n=2, su_pull_n=3)
    gds = tmp_path / "bandgap.gds"
    build_bandgap(p).library.write_gds(str(gds))
    ref = tmp_path / "ref.spice"
    ref.write_text(write_netlist(p))
    assert magic.drc(gds, p.name, tmp_path / "mdrc").errors == 0
    assert klayout.drc(gds, p.name, tmp_path / "kdrc", threads=2).errors == 0
    res = netgen.lvs(magic.extract(gds, p.name, tmp_path / "ext", "lvs"), p.name, ref, p.name, tmp_path / "lvs")
    assert res.passed, res.summary


@pytest.mark.tools
def test_lvs_catches_a_missized_ptat_resistor(tmp_path):
    """The layout of a mis-sized R1 against the default schematic: LVS must report the property error."""
    p = BandgapParams()
    fault = dataclasses.replace(p, r1_l=round(p.r1_l * 1.03 / 0.005) * 0.005)
    gds = tmp_path / "bandgap.gds"
    build_bandgap(fault).library.write_gds(str(gds))
    ref = tmp_path / "ref.spice"
    ref.write_text(write_netlist(p))
    ext = magic.extract(gds, p.name, tmp_path / "ext", "lvs")
    res = netgen.lvs(ext, p.name, ref, p.name, tmp_path / "lvs")
    assert res.match and res.property_errors and not res.passed, res.summary


# -------------------------------------------------------------------------- CI short sign-off

@pytest.fixture(scope="module")
def signoff_quick(tmp_path_factory):
    out = tmp_path_factory.mktemp("bandgap") / "signoff"
    code = cli.main(["signoff", DEFAULT, "-o", str(out), "--block", "bandgap", "--quick"])
    return code, out, json.loads((out / "report.json").read_text())


@pytest.mark.tools
def test_bandgap_signoff_quick(signoff_quick):
    """DRC (Magic, KLayout), LVS, extraction and every bandgap row, schematic and extracted, at tt and two
    extreme corners; the datasheet holds the Monte Carlo histogram and the comparison with public SKY130
    bandgaps."""
    code, out, report = signoff_quick
    rows = [r for r in report["rows"] if r["cell"] == "bandgap"]
    for view in ("schematic", "extracted"):
        measured = {r["row"] for r in rows if r["view"] == view}
        assert set(BANDGAP_ROWS) <= measured, f"{view}: missing {set(BANDGAP_ROWS) - measured}"
        corners = {r["corner"].split("/")[0] for r in rows if r["view"] == view and r["row"] == "tc"}
        assert corners >= {"tt", "ss", "ff", "mc"}, corners        # mc: the worst fixed-seed Monte Carlo run
    kinds = {(c["tool"], c["kind"]): c["result"] for c in report["checks"] if c["cell"] == "bandgap"}
    assert kinds == {("magic", "drc"): "pass", ("klayout", "drc"): "pass", ("klayout", "latchup"): "pass",
                     ("netgen", "lvs"): "pass"}
    sheet = (out / "datasheet.md").read_text()
    plots = [f["plot"] for f in report["characterization"] if f.get("plot")]
    assert {f"bandgap_mc_{v}.png" for v in ("schematic", "extracted")} <= set(plots)
    assert all((out / p).is_file() and f"]({p})" in sheet for p in plots)
    assert "public SKY130" in sheet
    failed = [r for r in rows if not r["pass"] and (r["row"], r["corner"].split("/")[0]) not in KNOWN_MISSES]
    assert failed == [], "\n".join(f"{r['row']} {r['corner']} {r['view']}: {r['measured_text']}" for r in failed)
    missed = [r for r in rows if not r["pass"]]
    assert code == (1 if missed else 0)


@pytest.mark.tools
@pytest.mark.xfail(strict=True, reason="known miss: the worst TC of the CI Monte Carlo runs (seeds 1..4, each at its own "
                   "trimmed code) measured 37.8 ppm/C schematic (seed 4; 27.5 extracted) against 30 ppm/C; full form "
                   "44.8 ppm/C, 13 of 40 runs above 30 (docs/hand-analysis.md section 4, TC over the Monte Carlo runs)")
def test_bandgap_tc_over_monte_carlo(signoff_quick):
    """The tc row's corner mc (the worst run of the CI Monte Carlo) passes in both views."""
    _, _, report = signoff_quick
    rows = [r for r in report["rows"] if r["cell"] == "bandgap" and r["row"] == "tc" and r["corner"].startswith("mc")]
    failed = [f"{r['view']}: {r['measured_text']}" for r in rows if not r["pass"]]
    assert not failed, failed


@pytest.mark.tools
def test_planted_fault_ptat_resistor_fails_tc():
    """R1 1.25 % short: the tc row fails at every corner; every other row keeps its (passing) state."""
    p = BandgapParams()
    fault = dataclasses.replace(p, r1_l=round(p.r1_l * FAULT_R1_SCALE / 0.005) * 0.005)
    # the rows the fault acts on at three corners; PSRR and start-up (no R1 in their path) at tt
    run = build_dir() / "test_bandgap" / "fault_r1"
    got = run_bandgap_benches(fault, None, "schematic", ["tt", "ss", "ff"], True, run, benches=("iq_tc", "trim"))
    got += run_bandgap_benches(fault, None, "schematic", ["tt"], True, run / "tt_only", benches=("psrr", "startup"))
    spec = load_spec()
    tc = [m for m in got if m.row == "tc"]
    assert len(tc) == 6 and all(not passes(spec.rows["tc"], m.measured) for m in tc), \
        [(m.corner, m.measured) for m in tc]
    changed = [f"{m.row} {m.corner}: {m.measured:.4g}" for m in got
               if m.row != "tc" and not passes(spec.rows[m.row], m.measured)]
    assert not changed, "\n".join(changed)
