"""Clamp layout: generation and geometry over the parameter ranges, the ESD metal budget, the LEF,
and (marked `tools`) Magic/KLayout DRC, extraction and netgen LVS of the sign-off sets plus a
planted mis-sized clamp NMOS that LVS must report."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest

from blockade.clamp.layout import build_clamp, clamp_lef, write_clamp
from blockade.clamp.netlist import inverter_fingers, write_netlist
from blockade.clamp.params import ClampParams, default_1v8
from blockade.layout.primitives import GRID_NM

BASE = ClampParams()
VARIANTS = {
    "default": BASE,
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
}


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
    for _, pts in _polygons(lay.cell):
        for x, y in pts:
            xn, yn = round(x * 1000), round(y * 1000)
            assert abs(x * 1000 - xn) < 1e-3 and xn % GRID_NM == 0 and yn % GRID_NM == 0
            assert b.x0 <= xn <= b.x1 and b.y0 <= yn <= b.y1


def test_pins_are_met3_plates_with_labels(variant):
    _, lay = variant
    labels = {(lb.text, lb.layer, lb.texttype) for lb in lay.cell.labels}
    for net in ("VDD", "VSS"):
        assert (net, 70, 16) in labels and (net, 70, 5) in labels
    pins = [pts for (ld, pts) in _polygons(lay.cell) if ld == (70, 16)]
    assert len(pins) == 2
    assert lay.pins["VSS"].y1 < lay.pins["VDD"].y0          # VSS below, VDD above, apart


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
    for p in (BASE, default_1v8()):
        budget = build_clamp(p).budget
        assert all(b.ok for b in budget), [b for b in budget if not b.ok][:3]
        worst = max(budget, key=lambda b: b.current)
        assert worst.current == pytest.approx(2 * 1.33 / p.clamp_fingers)


def test_default_area():
    lay = build_clamp(BASE)
    assert lay.area_um2 < 10_000
    assert sum(lay.part_areas.values()) < lay.area_um2


def test_both_floorplans_are_exercised():
    plans = {name: build_clamp(p).floorplan for name, p in VARIANTS.items()}
    assert set(plans.values()) == {"stacked", "side by side"}, plans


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
@pytest.mark.parametrize("name", ["default", "default_1v8"])
def test_signoff_drc_lvs(name):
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
    """Small and feedback variants: Magic and KLayout DRC clean and LVS clean."""
    from blockade.runners import build_dir, klayout, magic, netgen
    for name, p in (("small", dataclasses.replace(BASE, clamp_fingers=2, clamp_finger_w=5.0, r_segments=1,
                                                  inv_stages=1)),
                    ("feedback", VARIANTS["feedback"])):
        run = build_dir() / "test_layout_clamp" / name
        gds, _ = write_clamp(p, run)
        assert magic.drc(gds, p.name, run).errors == 0
        assert klayout.drc(gds, p.name, run).errors == 0
        spice = magic.extract(gds, p.name, run)
        ref = run / "ref.spice"
        ref.write_text(write_netlist(p))
        lvs = netgen.lvs(spice, p.name, ref, p.name, run)
        assert lvs.passed and lvs.unique, (name, lvs.summary)


@pytest.mark.tools
def test_planted_missized_clamp_fails_lvs():
    from blockade.runners import build_dir
    res = _signoff(BASE, build_dir() / "test_layout_clamp" / "fault_finger_w", drc=False, finger_w=18.0)
    lvs = res["lvs"]
    assert lvs.property_errors, lvs.summary
    assert not lvs.passed
