"""Planted layout faults in the tile, each of which the sign-off check that must catch it does catch:
a spacing cut below a rule (Magic and KLayout DRC), a net shorted and a net opened (netgen LVS), and
a key device mis-sized (LVS property error).

They are planted in a compact tile (small clamps, the same tile-level rails, stitches and substrate
cut) so that each tool run takes seconds; the clean compact tile is checked first, so a fault's
failure is the fault's and not the tile's.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import gdstk
import pytest

from blockade import blocks
from blockade.clamp.layout import build_clamp
from blockade.params import from_dict
from blockade.pdk import layers as L
from blockade.runners import build_dir, klayout, magic, netgen
from blockade.tile import assemble
from blockade.tile import signoff as tile_signoff
from blockade.tile.params import TileParams

pytestmark = pytest.mark.tools

SMALL = dict(clamp_fingers=4, clamp_finger_w=30.0, r_segments=1, c_fingers=1, inv_stages=1, clamp_rows=1)
TP = from_dict(TileParams, {"clamp_3v3": SMALL, "clamp_1v8": SMALL})
CELL = TP.name


def clamps_only() -> list:
    """The compact tile holds the two clamps only, whatever other blocks are registered."""
    return blocks.instances(TP, "clamp")


@pytest.fixture(scope="module")
def base():
    run = build_dir() / "test_tile_faults"
    run.mkdir(parents=True, exist_ok=True)
    lay = assemble.build_tile(TP, clamps_only())
    gds, spice = run / "clean.gds", run / "tile.spice"
    lay.library.write_gds(str(gds))
    spice.write_text(assemble.tile_netlist(TP, clamps_only()))
    return run, lay, gds, spice


def lvs(gds: Path, spice: Path, run: Path):
    net = tile_signoff.extract_flat(gds, CELL, run / "ext", "lvs")
    return netgen.lvs(net, CELL, spice, CELL, run / "lvs")


def plant(base, name: str, edit) -> Path:
    """A copy of the clean tile GDS with `edit(top_cell)` applied."""
    run, lay, gds, _ = base
    lib = gdstk.read_gds(str(gds))
    edit(next(c for c in lib.cells if c.name == CELL), lay)
    out = run / f"{name}.gds"
    lib.write_gds(str(out))
    return out


def _rect(cell: gdstk.Cell, layer: L.Layer, x0: int, y0: int, x1: int, y1: int) -> None:
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer.layer,
                             datatype=layer.datatype))


def test_clean_compact_tile_is_lvs_clean(base):
    run, _, gds, spice = base
    res = lvs(gds, spice, run / "clean")
    assert res.passed and res.unique, res.summary


def test_spacing_cut_fails_drc(base):
    """A met5 tongue of the VDDA rail reaching 1.0 um from the VSSA rail (m5.2: 1.6 um)."""
    def edit(top, lay):
        vss, vdd = lay.rails["VSSA"].pin, lay.rails["VDDA"].pin
        x = vss.x0 + 20_000
        _rect(top, L.MET5, x, vss.y1 + 1_000, x + 4_000, vdd.y0 + 100)

    gds = plant(base, "spacing_cut", edit)
    run = base[0] / "spacing_cut"
    m = magic.drc(gds, CELL, run / "magic")
    assert m.errors > 0 and all("Metal5 spacing" in d for d in m.details), m.details
    k = klayout.drc(gds, CELL, run / "klayout", threads=2)
    assert k.errors > 0 and all(d.startswith("m5.2") for d in k.details), k.details


def test_short_fails_lvs(base):
    """A met5 bridge from the VSSA rail to the VDDA rail."""
    def edit(top, lay):
        vss, vdd = lay.rails["VSSA"].pin, lay.rails["VDDA"].pin
        _rect(top, L.MET5, vss.x0 + 20_000, vss.y0, vss.x0 + 24_000, vdd.y1)

    res = lvs(plant(base, "short", edit), base[3], base[0] / "short")
    assert not res.passed, res.summary


def test_open_fails_lvs(base):
    """Every via4 between the VSSD rail and the 1.8 V clamp's plate removed: the pin no longer
    reaches the clamp."""
    def edit(top, lay):
        rail = lay.rails["VSSD"].pin
        cuts = [p for p in top.polygons if (p.layer, p.datatype) == L.VIA4.spec
                and rail.y0 / 1000 <= p.bounding_box()[0][1] <= rail.y1 / 1000]
        assert cuts
        top.remove(*cuts)

    res = lvs(plant(base, "open", edit), base[3], base[0] / "open")
    assert not res.passed, res.summary


def test_missized_clamp_device_fails_lvs_with_property_error(base):
    """The 3.3 V clamp NMOS drawn with 28 um fingers against 30 um in the netlist, inside the tile."""
    run = base[0] / "missized"
    run.mkdir(parents=True, exist_ok=True)
    insts = clamps_only()
    insts = [dataclasses.replace(i, layout=lambda p: build_clamp(p, layout_clamp_finger_w=28.0))
             if i.cell == TP.clamp_3v3.name else i for i in insts]
    lay = assemble.build_tile(TP, insts)
    gds = run / "missized.gds"
    lay.library.write_gds(str(gds))
    res = lvs(gds, base[3], run)
    assert res.property_errors and not res.passed, res.summary
