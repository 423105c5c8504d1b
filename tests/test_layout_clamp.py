"""Clamp layout: generation and geometry over the parameter ranges, the ESD metal budget, the LEF,
and (marked `tools`) Magic/KLayout DRC, extraction and netgen LVS of the sign-off sets plus a
planted mis-sized clamp NMOS that LVS must report."""
from __future__ import annotations

import dataclasses
import functools
import re
from pathlib import Path

import gdstk
import numpy as np
import pytest

from blockade.clamp import layout
from blockade.clamp.layout import clamp_lef, write_clamp
from blockade.clamp.netlist import inverter_fingers, write_netlist
from blockade.clamp.params import ClampParams, default_1v8
from blockade.layout.primitives import GRID_NM

BASE = ClampParams(clamp_rows=1)     # the one-row floorplan, which most variants explore
VARIANTS = {
    "default": ClampParams(),
    "default_1v8": default_1v8(),
    "fingers_2": dataclasses.replace(BASE, clamp_fingers=2),
    "fingers_200": dataclasses.replace(BASE, clamp_fingers=200),
    "r_segments_1": dataclasses.replace(BASE, r_segments=1),
    "r_segments_40": dataclasses.replace(BASE, r_segments=40),
    "r_width_0p69": dataclasses.replace(BASE, r_width=0.69),
    "r_width_1p41": dataclasses.replace(BASE, r_width=1.41, r_segments=3),
    "inv_stages_1": dataclasses.replace(BASE, inv_stages=1),
    "inv_stages_5": dataclasses.replace(BASE, inv_stages=5, inv_taper=2),
    "feedback": dataclasses.replace(BASE, fault_feedback=True),
    "long_clamp_l2": dataclasses.replace(BASE, clamp_finger_w=50.0, clamp_l=2.0, clamp_fingers=20),
    "tall_two_fingers": dataclasses.replace(BASE, clamp_finger_w=48.0, clamp_fingers=2),
    "short_clamp": dataclasses.replace(BASE, clamp_finger_w=10.0),
    "wide_inverters": dataclasses.replace(BASE, inv_wn=50.0, inv_wp=50.0, inv_taper=2),
    "flat": dataclasses.replace(BASE, clamp_rows=1),
    "folded_2": dataclasses.replace(BASE, clamp_rows=2),
    "folded_3": dataclasses.replace(BASE, clamp_rows=3, clamp_fingers=90, inv_stages=5, inv_taper=2),
    "folded_4_smallest": dataclasses.replace(BASE, clamp_rows=4, clamp_fingers=8, clamp_finger_w=2.0),
    "folded_tall_detector": dataclasses.replace(BASE, clamp_rows=2, r_segments=40),
    "folded_short_fingers": dataclasses.replace(BASE, clamp_rows=2, clamp_finger_w=10.0),
}


# Layouts are pure functions of frozen parameters: each is built once for the whole module.
build_clamp = functools.lru_cache(maxsize=None)(layout.build_clamp)


@pytest.fixture(scope="module", params=list(VARIANTS))
def variant(request):
    p = VARIANTS[request.param]
    return p, build_clamp(p)


def _polygons(cell):
    for poly in cell.polygons:
        yield (poly.layer, poly.datatype), poly.points


def test_geometry_on_grid_and_inside_boundary(variant):
    p, lay = variant
    assert lay.cell.name == p.name
    b = lay.boundary
    pts = np.concatenate([poly.points for poly in lay.cell.polygons]) * 1000
    n = np.round(pts)
    assert np.all(np.abs(pts - n) < 1e-3) and np.all(n % GRID_NM == 0)
    assert n[:, 0].min() >= b.x0 and n[:, 0].max() <= b.x1 and n[:, 1].min() >= b.y0 and n[:, 1].max() <= b.y1


def test_pins_are_met3_plates_with_labels(variant):
    """One plate per half row, VSS and VDD in turn from the bottom, apart; each a pin with its label."""
    p, lay = variant
    labels = {(lb.text, lb.layer, lb.texttype) for lb in lay.cell.labels}
    for net in ("VDD", "VSS"):
        assert (net, 70, 16) in labels and (net, 70, 5) in labels
    pins = [pts for (ld, pts) in _polygons(lay.cell) if ld == (70, 16)]
    assert len(pins) == p.clamp_rows + 1
    plates = sorted(((b, net) for net, bs in lay.plates.items() for b in bs), key=lambda t: t[0].y0)
    nets = [net for _, net in plates]
    assert all(a != b for a, b in zip(nets, nets[1:]))
    assert all(a.y1 < b.y0 for (a, _), (b, _) in zip(plates, plates[1:]))
    assert all(lay.pins[net] in lay.plates[net] for net in ("VDD", "VSS"))


def test_plates_of_a_net_are_joined_in_met3(variant):
    """Every VSS plate and every VDD plate is one met3 shape with the others of its net (folded rows: the
    spines), so the tile's rail on one plate reaches them all. Magic merges same-named ports in
    extraction, so LVS alone would not see an unjoined plate."""
    _, lay = variant
    met3 = [gdstk.Polygon(pts) for ld, pts in _polygons(lay.cell) if ld == (70, 20)]
    merged = gdstk.boolean(met3, [], "or")
    assert len(merged) == 2
    for net, plates in lay.plates.items():
        centres = [(b.cx / 1000, b.cy / 1000) for b in plates]
        assert len({k for k, m in enumerate(merged) for c in centres if m.contain(c)}) == 1, net


def test_hvi_covers_every_diffusion_and_the_well(variant):
    _, lay = variant
    hvi = [pts for ld, pts in _polygons(lay.cell) if ld == (75, 20)]
    assert len(hvi) == 1
    hx0, hy0 = hvi[0].min(axis=0)
    hx1, hy1 = hvi[0].max(axis=0)
    for ld, pts in _polygons(lay.cell):
        if ld in ((65, 20), (65, 44), (64, 20)):
            assert pts[:, 0].min() >= hx0 - 1e-9 and pts[:, 0].max() <= hx1 + 1e-9
            assert pts[:, 1].min() >= hy0 - 1e-9 and pts[:, 1].max() <= hy1 + 1e-9


def test_device_counts_match_the_netlist(variant):
    """Gate poly over diffusion counts as one finger: as many as the netlist's nf add up to."""
    p, lay = variant
    expect = p.clamp_fingers + p.c_fingers + 2 * sum(inverter_fingers(wn, wp)[0] for wn, wp in p.stage_widths())
    expect += 2 * inverter_fingers(p.fault_fb_wn, p.fault_fb_wp)[0] if p.fault_feedback else 0
    nf = sum(int(m) for m in re.findall(r"nf=(\d+)", write_netlist(p)))
    assert nf == expect
    diff = [gdstk.Polygon(pts) for ld, pts in _polygons(lay.cell) if ld == (65, 20)]
    poly = [gdstk.Polygon(pts) for ld, pts in _polygons(lay.cell) if ld == (66, 20)]
    gates = gdstk.boolean(diff, poly, "and")
    assert len(gates) == expect


def test_esd_budget_defaults():
    """Every clamp source/drain stripe meets the stated current rule on the sign-off sets."""
    for p in (ClampParams(), default_1v8(), BASE):
        budget = build_clamp(p).budget
        assert all(b.ok for b in budget), [b for b in budget if not b.ok][:3]
        worst = max(budget, key=lambda b: b.current)
        assert worst.current == pytest.approx(2 * 1.33 / p.clamp_fingers)


def test_default_area():
    """The default clamps as drawn (3.3 V: 88 x 50 um folded in two rows; 1.8 V: 104 x 42.5 um in one
    row) within 0.0093 mm2, the tile's share for a clamp; the 3.3 V NMOS in one row within 0.0096 mm2."""
    for p, limit in ((ClampParams(), 9300), (default_1v8(), 9300), (BASE, 9600)):
        lay = build_clamp(p)
        assert lay.area_um2 <= limit, (p.name, p.clamp_rows, lay.area_um2)
        assert sum(lay.part_areas.values()) < lay.area_um2


def test_folding_keeps_the_device_and_squares_the_cell():
    flat, folded = build_clamp(VARIANTS["flat"]), build_clamp(VARIANTS["folded_2"])
    assert flat.boundary.w > 3 * flat.boundary.h
    assert 0.7 < folded.boundary.w / folded.boundary.h < 1.2
    assert folded.boundary.h < 115_000 and folded.area_um2 < flat.area_um2
    for lay in (flat, folded):       # the same current per finger, within the metal rule
        assert all(b.ok for b in lay.budget)
        assert max(b.current for b in lay.budget) == pytest.approx(2 * 1.33 / BASE.clamp_fingers)


def test_every_floorplan_is_exercised():
    plans = {name: build_clamp(p).floorplan for name, p in VARIANTS.items()}
    assert {"stacked", "side by side", "folded in 2 rows", "folded in 3 rows", "folded in 4 rows"} <= set(plans.values()), plans


def test_layout_scales_with_parameters():
    base = build_clamp(BASE)
    assert build_clamp(VARIANTS["fingers_200"]).part_areas["clamp NMOS"] > base.part_areas["clamp NMOS"]
    assert build_clamp(VARIANTS["r_segments_40"]).part_areas["detector (R + MOS cap)"] > \
        base.part_areas["detector (R + MOS cap)"]
    assert build_clamp(VARIANTS["inv_stages_1"]).part_areas["inverter chain"] < base.part_areas["inverter chain"]


def test_planted_fault_changes_only_the_layout():
    good, bad = build_clamp(BASE), build_clamp(BASE, layout_clamp_finger_w=18.0)
    assert bad.part_areas["clamp NMOS"] < good.part_areas["clamp NMOS"]
    assert bad.part_areas["inverter chain"] == good.part_areas["inverter chain"]


def test_lef():
    lay = build_clamp(BASE)
    text = clamp_lef(BASE, lay)
    assert f"MACRO {BASE.name}" in text and "CLASS BLOCK ;" in text
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    assert float(size.group(1)) == pytest.approx(lay.boundary.w / 1000)
    assert float(size.group(2)) == pytest.approx(lay.boundary.h / 1000)
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        block = text[text.index(f"PIN {net}"):text.index(f"END {net}")]
        assert "DIRECTION INOUT ;" in block and f"USE {use} ;" in block and "LAYER met3 ;" in block
        assert "RECT" in block
    obs = text[text.index("  OBS"):]
    for layer in ("li1", "met1", "met2"):
        assert f"LAYER {layer} ;" in obs


# ---------------------------------------------------------------- real tool runs

def _signoff(p: ClampParams, run: Path, drc: bool = True, finger_w: float | None = None):
    from blockade.runners import klayout, magic, netgen
    gds, _ = write_clamp(p, run, layout_clamp_finger_w=finger_w)
    out = {}
    if drc:
        out["magic"] = magic.drc(gds, p.name, run)
        out["klayout"] = klayout.drc(gds, p.name, run)
    spice = magic.extract(gds, p.name, run)
    out["spice"] = spice.read_text()
    ref = run / f"{p.name}_ref.spice"
    ref.write_text(write_netlist(p))
    out["lvs"] = netgen.lvs(spice, p.name, ref, p.name, run)
    return out


def _device_lines(spice: str, model: str) -> int:
    return sum(1 for ln in spice.splitlines() if ln.startswith("X") and f" {model} " in f"{ln} ")


@pytest.mark.tools
@pytest.mark.full
@pytest.mark.parametrize("name", ["default", "default_1v8"])
def test_signoff_drc_lvs(name):
    """Device by device on the defaults (full form only: CI's quick sign-off, test_clamp_signoff_quick,
    already runs Magic and KLayout DRC and netgen LVS with sizes on both default clamps)."""
    from blockade.runners import build_dir
    p = VARIANTS[name]
    res = _signoff(p, build_dir() / "test_layout_clamp" / name)
    assert res["magic"].errors == 0, res["magic"].details
    assert res["klayout"].errors == 0, res["klayout"].details
    spice = res["spice"]
    nf_inv = sum(inverter_fingers(wn, wp)[0] for wn, wp in p.stage_widths())
    assert _device_lines(spice, "sky130_fd_pr__nfet_g5v0d10v5") == p.clamp_fingers + p.c_fingers + nf_inv
    assert _device_lines(spice, "sky130_fd_pr__pfet_g5v0d10v5") == nf_inv
    assert _device_lines(spice, "sky130_fd_pr__res_xhigh_po_0p35") == p.r_segments
    lvs = res["lvs"]
    assert lvs.match and lvs.unique and not lvs.property_errors, lvs.summary


@pytest.mark.tools
def test_signoff_extremes():
    """A small flat variant and the feedback fault folded in two rows (24 fingers: the fault's extra cell
    and the fold, at a fraction of a full clamp's DRC time): Magic and KLayout DRC clean, checked in one
    run each on a cell holding both (a DRC run's fixed cost is most of it), and LVS clean."""
    from concurrent.futures import ThreadPoolExecutor

    from blockade.runners import build_dir, klayout, magic, netgen
    run = build_dir() / "test_layout_clamp" / "extremes"
    both = gdstk.Library(unit=1e-6, precision=1e-9)
    top = both.new_cell("clamp_extremes")
    nets, x = {}, 0.0
    for name, p in (("clamp_small", dataclasses.replace(BASE, clamp_fingers=2, clamp_finger_w=5.0, r_segments=1,
                                                        inv_stages=1, clamp_rows=1)),
                    ("clamp_fb_folded", dataclasses.replace(VARIANTS["feedback"], name="clamp_fb_folded",
                                                            clamp_rows=2, clamp_fingers=24))):
        p = dataclasses.replace(p, name=name)
        gds, _ = write_clamp(p, run / name)
        (run / name / "ref.spice").write_text(write_netlist(p))
        lay = build_clamp(p)
        both.add(lay.cell)
        top.add(gdstk.Reference(lay.cell, (x, 0.0)))
        x += lay.boundary.w / 1000 + 10.0
        nets[name] = gds
    both.write_gds(str(run / "extremes.gds"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        mdrc = pool.submit(magic.drc, run / "extremes.gds", top.name, run / "drc")
        kdrc = pool.submit(klayout.drc, run / "extremes.gds", top.name, run / "drc")
        spice = {name: pool.submit(magic.extract, gds, name, run / name) for name, gds in nets.items()}
        assert mdrc.result().errors == 0, mdrc.result().details
        assert kdrc.result().errors == 0, kdrc.result().details
        for name, f in spice.items():
            lvs = netgen.lvs(f.result(), name, run / name / "ref.spice", name, run / name)
            assert lvs.passed and lvs.unique, (name, lvs.summary)


@pytest.mark.tools
def test_planted_missized_clamp_fails_lvs():
    from blockade.runners import build_dir
    res = _signoff(BASE, build_dir() / "test_layout_clamp" / "fault_finger_w", drc=False, finger_w=18.0)
    lvs = res["lvs"]
    assert lvs.property_errors, lvs.summary
    assert not lvs.passed


def test_geometry_key_tells_a_renamed_copy_from_another_layout(tmp_path):
    """The sign-off reuses the physical checks of a layout already checked under another name (a
    parameter set whose two clamps share one layout): only for geometry identical up to the name."""
    from blockade.flow import geometry_key
    keys = []
    for p in (BASE, dataclasses.replace(BASE, name="clamp_copy"), dataclasses.replace(BASE, clamp_fingers=86)):
        gds, _ = write_clamp(p, tmp_path / f"{p.name}_{p.clamp_fingers}")
        keys.append(geometry_key(gds, p.name))
    assert keys[0] == keys[1] != keys[2]
