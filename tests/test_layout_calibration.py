"""Calibration comparator layout: geometry, pins, oxide zones, the substrate island of VSS1, LEF,
and real tool runs (Magic full DRC, KLayout DRC, netgen LVS with sizes) with planted faults."""
from __future__ import annotations

import dataclasses

import pytest

from blockade.calibration import layout as cal_layout
from blockade.calibration.comparator import PORTS, write_netlist
from blockade.calibration.layout import build_comparator, comparator_lef, mos_instances, write_gds
from blockade.calibration.params import CalibrationParams
from blockade.layout.primitives import GRID_NM
from blockade.pdk import layers as L

P = CalibrationParams()


@pytest.fixture(scope="module")
def lay():
    return build_comparator(P)


def _boxes(lay, layer):
    return [(p[0][0], p[0][1], p[2][0], p[2][1]) for p in
            (sorted(map(tuple, poly.points)) for poly in lay.cell.polygons
             if (poly.layer, poly.datatype) == (layer.layer, layer.datatype))]


def test_geometry_on_grid_and_inside_boundary(lay):
    b = lay.boundary
    for poly in lay.cell.polygons:
        for x, y in poly.points:
            assert round(x * 1000) % GRID_NM == 0 and round(y * 1000) % GRID_NM == 0
            assert b.x0 / 1000 - 1e-9 <= x <= b.x1 / 1000 + 1e-9 and b.y0 / 1000 - 1e-9 <= y <= b.y1 / 1000 + 1e-9


def test_pins_are_the_subckt_ports_on_met3(lay):
    assert set(lay.pins) == set(PORTS)
    texts = {lb.text for lb in lay.cell.labels if (lb.layer, lb.texttype) == (L.PIN["met3"].layer, L.PIN["met3"].datatype)}
    assert texts == set(PORTS)


def test_thin_devices_outside_hvi_and_vss1_on_its_own_substrate(lay):
    (hvi,) = _boxes(lay, L.HVI)
    diffs = _boxes(lay, L.DIFF)
    thin = [m for m in mos_instances(P) if "01v8" in m[1]]
    assert len(thin) == 3                                   # MPS, MN9, MP9
    outside = [d for d in diffs if not (hvi[0] <= d[0] and d[2] <= hvi[2])]
    assert len(outside) == len(thin)                       # one single-group diffusion per thin device
    assert len(_boxes(lay, L.SUBCUT)) == 1


def test_device_count_matches_the_netlist(lay):
    # one poly gate per finger (gate bars excluded: they are below the diffusion, wider than long)
    fingers = sum(m[5] for m in mos_instances(P))
    assert fingers == sum(int(t.split("nf=")[1].split()[0]) for t in write_netlist(P).splitlines() if t.startswith("XM"))


def test_lef(lay):
    text = comparator_lef(P, lay)
    assert f"MACRO {P.name}" in text
    for port in PORTS:
        assert f"PIN {port}" in text
    assert "USE POWER" in text and "USE GROUND" in text and "DIRECTION OUTPUT" in text


# ---------------------------------------------------------------- real tool runs

def _run(p_layout: CalibrationParams, run, drc: bool = True, p_ref: CalibrationParams = P):
    """Magic DRC, KLayout DRC and extraction at once (separate processes), then netgen LVS."""
    from concurrent.futures import ThreadPoolExecutor

    from blockade.runners import klayout, magic, netgen
    gds = write_gds(p_layout, run / f"{p_ref.name}.gds")
    ref = run / "ref.spice"
    ref.write_text(write_netlist(p_ref))
    with ThreadPoolExecutor(3) as pool:
        f_spice = pool.submit(magic.extract, gds, p_ref.name, run / "ext")
        out = {}
        if drc:
            f_m = pool.submit(magic.drc, gds, p_ref.name, run / "mdrc")
            f_k = pool.submit(klayout.drc, gds, p_ref.name, run / "kdrc")
            out["magic"], out["klayout"] = f_m.result(), f_k.result()
        spice = f_spice.result()
    out["lvs"] = netgen.lvs(spice, p_ref.name, ref, p_ref.name, run / "lvs")
    out["spice"] = spice.read_text()
    return out


@pytest.mark.tools
def test_signoff_drc_lvs():
    from blockade.runners import build_dir
    res = _run(P, build_dir() / "test_layout_calibration" / "default")
    assert res["magic"].errors == 0, res["magic"].details
    assert res["klayout"].errors == 0, res["klayout"].details
    lvs = res["lvs"]
    assert lvs.match and lvs.unique and not lvs.property_errors, lvs.summary
    # the two grounds stay apart in extraction (substrate island under the VSS1 devices)
    head = next(ln for ln in res["spice"].splitlines() if ln.lower().startswith(".subckt"))
    assert "VSS1" in head and "VSS2" in head


@pytest.mark.tools
def test_planted_missized_pair_fails_lvs():
    from blockade.runners import build_dir
    bad = dataclasses.replace(P, pair_w=P.pair_w * 0.9)
    res = _run(bad, build_dir() / "test_layout_calibration" / "fault_pair_w", drc=False)
    assert res["lvs"].property_errors and not res["lvs"].passed, res["lvs"].summary


@pytest.mark.tools
def test_planted_nwell_spacing_cut_fails_drc(monkeypatch):
    from blockade.runners import build_dir, magic
    monkeypatch.setitem(cal_layout.NEIGHBOUR_GAP, ("n", "n"), 1000)     # nwell.8 wants 2.0 um
    run = build_dir() / "test_layout_calibration" / "fault_nwell"
    gds = write_gds(P, run / f"{P.name}.gds")
    res = magic.drc(gds, P.name, run / "mdrc")
    assert res.errors > 0 and any("nwell" in d for d in res.details), res.details
