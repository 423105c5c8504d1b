"""The assembled tile: netlist, layout, rails and their stress-current budget, pins, LEF; and (marked
`tools`) the tile-level sign-off: Magic and KLayout DRC, fill and density, flat LVS, extraction and the
LEF in OpenROAD and Magic, on the default tile of the registered blocks."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import gdstk
import pytest
import standin_blocks as sb

from blockade import blocks
from blockade.cli import load_params
from blockade.layout.primitives import GRID_NM, Box, LayoutError
from blockade.params import ParamError, from_dict
from blockade.pdk import layers as L
from blockade.runners import density, magic
from blockade.spec import load_spec
from blockade.tile import assemble, fill, power
from blockade.tile import signoff as tile_signoff
from blockade.tile.params import TileParams

DEFAULT = Path(__file__).parent.parent / "params" / "default.toml"
TP = load_params(str(DEFAULT))
LIMIT_MM2 = load_spec().rows["tile_area"].limit


def with_clamps(extra: list, tp: TileParams = TP) -> list:
    """The clamps and `extra` (stand-ins), whatever else is registered: a small tile that builds in seconds."""
    return blocks.instances(tp, "clamp") + extra


def with_standins(tp: TileParams = TP) -> list:
    """The clamps and the two stand-ins."""
    return with_clamps([sb.instance(sb.BANDGAP), sb.instance(sb.COMPARATOR)], tp)


@pytest.fixture(scope="module")
def default_tile():
    return assemble.build_tile(TP)


@pytest.fixture(scope="module")
def standin_tile():
    return assemble.build_tile(TP, with_standins())


def top_cell(lay):
    return next(c for c in lay.library.cells if c.name == TP.name)


def test_netlist_ports_follow_the_registered_blocks():
    text = assemble.tile_netlist(TP)
    assert re.search(rf"^\.subckt {TP.name} VDDA VSSA VDDD VSSD( |$)", text, re.M)
    for inst in blocks.instances(TP):
        assert f".subckt {inst.cell} " in text and re.search(rf"^X{inst.cell} .* {inst.cell}$", text, re.M)
    rows = assemble.tile_netlist(TP, with_standins())
    assert re.search(rf"^\.subckt {TP.name} VDDA VSSA VDDD VSSD VREF VEXT$", rows, re.M)
    assert re.search(r"^Xsb_comparator VREF VEXT VSSA sb_comparator$", rows, re.M)


def test_an_unknown_block_port_is_an_error():
    odd = sb.instance(dataclasses.replace(sb.BANDGAP, b="VOUT"))
    with pytest.raises(LayoutError, match="port VOUT has no tile net"):
        assemble.tile_netlist(TP, blocks.instances(TP) + [odd])


@pytest.mark.parametrize("which", ["default", "standins"])
def test_geometry_on_grid_inside_the_boundary_and_blocks_apart(which, default_tile, standin_tile):
    lay = default_tile if which == "default" else standin_tile
    top = top_cell(lay)
    b = lay.boundary
    for poly in top.polygons:           # the tile's own shapes (the blocks' are checked by their tests)
        for x, y in poly.points:
            xn, yn = round(x * 1000), round(y * 1000)
            assert abs(x * 1000 - xn) < 1e-3 and xn % GRID_NM == 0 and yn % GRID_NM == 0
            assert b.x0 <= xn <= b.x1 and b.y0 <= yn <= b.y1, (poly.layer, x, y)
    boxes = list(lay.blocks.values())
    for p in boxes:
        assert b.x0 <= p.x0 and p.x1 <= b.x1 and b.y0 <= p.y0 and p.y1 <= b.y1
        assert p.x0 % GRID_NM == 0 and p.y0 % GRID_NM == 0
    for i, p in enumerate(boxes):
        for q in boxes[i + 1:]:
            assert p.x1 <= q.x0 or q.x1 <= p.x0 or p.y1 <= q.y0 or q.y1 <= p.y0, (p, q)


def test_pins_are_the_netlist_ports(default_tile, standin_tile):
    for lay, insts in ((default_tile, None), (standin_tile, with_standins())):
        ports = assemble.subckt_ports(assemble.tile_netlist(TP, insts), TP.name)
        assert set(assemble.cell_pins(top_cell(lay))) == set(ports) == set(lay.pins)


def test_signal_pins_on_the_top_edge(standin_tile):
    for net in ("VREF", "VEXT"):
        metal, box = standin_tile.pins[net]
        assert metal == "met4" and box.y1 == standin_tile.boundary.y1


def test_rails_are_the_supply_pins_over_their_clamps(default_tile):
    plates = {}
    for inst in blocks.instances(TP, "clamp"):
        lay = inst.layout(inst.params)
        dom = assemble.domain(TP, inst)
        plates.update({f"VDD{dom}": lay.pins["VDD"], f"VSS{dom}": lay.pins["VSS"]})
    for net, rail in default_tile.rails.items():
        x0, y0 = default_tile.blocks[TP.clamp_3v3.name if net.endswith("A") else TP.clamp_1v8.name].x0, \
            default_tile.blocks[TP.clamp_3v3.name if net.endswith("A") else TP.clamp_1v8.name].y0
        plate = plates[net].moved(x0, y0)
        assert plate.y0 <= rail.pin.cy <= plate.y1, net       # over its own plate


def test_stress_budget_holds_and_can_fail(default_tile, standin_tile):
    for lay in (default_tile, standin_tile):
        assert lay.budget and all(b.ok for b in lay.budget), [b.text() for b in lay.budget if not b.ok]
    # the ground rail carries the whole pulse, over its clamp and beyond it where the floorplan leaves room
    ground = [b for b in standin_tile.budget if b.what.startswith(("VSSA rail beyond", "VSSA rail over"))]
    assert ground and all(b.current == power.PEAK_CURRENT and b.capacity >= power.PEAK_CURRENT for b in ground)
    # a stand-in whose supply pin is too small for the via3 its current needs is reported
    small = dataclasses.replace(sb.BANDGAP, name="sb_small", pad=3.0)
    lay = assemble.build_tile(TP, with_clamps([sb.instance(small)]))
    bad = [b for b in lay.budget if not b.ok]
    assert [b.what for b in bad] == ["VDDA rail -> sb_small.VDD"] and bad[0].via3 < bad[0].via3_needed


def test_a_narrow_pin_gets_a_pad_unless_block_metal_is_in_the_way():
    narrow = dataclasses.replace(sb.BANDGAP, name="sb_narrow", pad=0.3)
    lay = assemble.build_tile(TP, with_clamps([sb.instance(narrow)]))
    assert "VREF" in lay.pins

    def crowded(p):
        lay = sb.layout(p)
        cell = lay.library.cells[0]
        (_, pin), = assemble.cell_pins(cell)["VREF"]
        cell.add(gdstk.rectangle(((pin.x1 + 300) / 1000, pin.y0 / 1000), ((pin.x1 + 1000) / 1000, pin.y1 / 1000),
                                 layer=L.MET3.layer, datatype=L.MET3.datatype))
        return lay

    inst = dataclasses.replace(sb.instance(narrow), layout=crowded)
    with pytest.raises(LayoutError, match="too small for the tile to reach: its via stack would touch"):
        assemble.build_tile(TP, with_clamps([inst]))


def test_wider_pin_rail_needed_over_a_smaller_plate():
    assert power.pin_rail_width_needed(5.0) > power.pin_rail_width_needed(26.0) >= power.RAIL_MIN
    assert power.rail_width_needed("ground") * power.metal_current_per_um("met5") >= power.PEAK_CURRENT


def test_digital_clamp_under_the_substrate_cut_only(default_tile):
    cuts = [p for p in top_cell(default_tile).polygons if (p.layer, p.datatype) == L.SUBCUT.spec]
    assert len(cuts) == 1
    (x0, y0), (x1, y1) = cuts[0].bounding_box()
    b = default_tile.blocks[TP.clamp_1v8.name]
    assert (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)) == (b.x0, b.y0, b.x1, b.y1)


def test_tile_met4_keeps_off_the_blocks_met4():
    """A block with met4 of its own under a would-be branch: the branch moves or the tile says why."""
    blocked = sb.instance(dataclasses.replace(sb.BANDGAP, name="sb_m4"))

    def layout_with_m4(p):
        lay = sb.layout(p)
        cell = lay.library.cells[0]
        b = lay.boundary
        cell.add(gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000),
                                 layer=L.MET4.layer, datatype=L.MET4.datatype))
        return lay

    blocked = dataclasses.replace(blocked, layout=layout_with_m4)
    with pytest.raises(LayoutError, match="no room for the met4"):
        assemble.build_tile(TP, with_clamps([blocked]))


def test_lef_matches_layout(default_tile, standin_tile):
    for lay in (default_tile, standin_tile):
        text = assemble.tile_lef(TP, lay)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
        assert float(size.group(1)) == pytest.approx(lay.boundary.w / 1000)
        assert float(size.group(2)) == pytest.approx(lay.boundary.h / 1000)
        pins = tile_signoff.lef_pins(text)
        assert set(pins) == set(lay.pins)
        for net in ("VSSA", "VSSD"):
            assert "USE GROUND ;" in text[text.index(f"PIN {net}"):text.index(f"END {net}")]


def test_area_report_names_every_block_and_the_limit(default_tile, capsys):
    lines = tile_signoff.area_lines(TP, default_tile, LIMIT_MM2)
    assert any(TP.clamp_3v3.name in ln for ln in lines) and any(TP.clamp_1v8.name in ln for ln in lines)
    assert f"limit {LIMIT_MM2} mm2" in lines[-1]


def test_default_tile_within_the_area_limit(default_tile):
    """The default tile's bounding box against the frozen tile_area row (hand analysis 5.1 has the
    measured figure and each block's share)."""
    b = default_tile.boundary
    assert default_tile.area_um2 == pytest.approx(b.w * b.h / 1e6)
    assert default_tile.area_um2 / 1e6 <= LIMIT_MM2, (b.w, b.h)


def scaled(p: assemble.Placed, w: float, h: float) -> assemble.Placed:
    """A block of w x h um with its pins where they are, in proportion (a block redrawn smaller)."""
    sx, sy = w * 1000 / p.boundary.w, h * 1000 / p.boundary.h

    def on_grid(v):
        return GRID_NM * round(v / GRID_NM)

    def shrink(b, keep_size=True):     # a pin keeps its size, the block's met4 shrinks with the block
        x0, y0 = on_grid(b.x0 * sx), on_grid(b.y0 * sy)
        x1, y1 = on_grid(b.x1 * sx), on_grid(b.y1 * sy)
        return Box(x0, y0, max(x1, x0 + b.w), max(y1, y0 + b.h)) if keep_size else Box(x0, y0, x1, y1)
    return assemble.Placed(p.inst, p.cell, p.library, Box(0, 0, round(w * 1000), round(h * 1000)),
                           {k: [(m, shrink(b)) for m, b in v] for k, v in p.pins.items()}, p.nets,
                           [shrink(b, False) for b in p.met4], {}, p.dx, p.dy)


# the sizes the bandgap's and the comparator's engineers aim at (um): bandgap <= 0.015 mm2, comparator
# <= 0.003 mm2; the other blocks as drawn
TARGETS = {"calibration": (60, 50), "bandgap": (124, 121)}


def test_floorplan_packs_smaller_blocks_tighter(default_tile):
    """With the bandgap and the comparator at their targets the floorplan gives a smaller tile than
    today's, with less than a fifth of it between the blocks."""
    full = [assemble.load_block(TP, i) for i in blocks.instances(TP)]
    size = {p.inst.cell: TARGETS.get(p.inst.block) for p in full}
    full = [scaled(p, *size[p.inst.cell]) if size[p.inst.cell] else p for p in full]
    best = assemble.floorplans(TP, full)[0]
    used = sum(p.boundary.area_um2 for p in full)
    assert best.area_um2 < default_tile.area_um2 and used / best.area_um2 > 0.8, (best.area_um2, used, best.offsets)


def test_fill_lifts_every_thin_layer_and_only_those(default_tile):
    """Each layer under the kit's minimum density is filled to at least it (not past its maximum);
    a layer at or over its minimum gets no fill."""
    f = default_tile.fill
    assert set(f.drawn) == {r.cover for r in fill.RULES}
    for layer, drawn in f.drawn.items():
        lo, hi = density.LIMITS[layer]
        if drawn >= lo:
            assert f.added[layer] == 0, layer
        else:
            assert lo <= drawn + f.added[layer] <= hi, (layer, drawn, f.added[layer])
    placed = {s.layer for s in f.shapes.items}
    assert placed == {r.fill for r in fill.RULES if f.added[r.cover] > 0}


def test_fill_touches_no_drawn_shape(default_tile):
    """Every fill square keeps its rule's smallest keep-out from the drawn layer (li fill also from
    diffusion and poly) and is apart from the other squares: the fill is floating."""
    top = top_cell(default_tile)
    for rule in fill.RULES:
        boxes = list(default_tile.fill.shapes.on(rule.fill))
        if not boxes:
            continue
        keep = min(p.keep for p in rule.passes) - 0.001
        grown = [gdstk.rectangle((b.x0 / 1000 - keep, b.y0 / 1000 - keep), (b.x1 / 1000 + keep, b.y1 / 1000 + keep))
                 for b in boxes]
        drawn = [p for lay in rule.drawn for p in top.get_polygons(layer=lay.layer, datatype=lay.datatype)]
        assert not gdstk.boolean(grown, drawn, "and"), rule.cover
        if rule.avoid:
            near = rule.avoid[1] - 0.001
            others = [p for lay in rule.avoid[0] for p in top.get_polygons(layer=lay.layer, datatype=lay.datatype)]
            grown = [gdstk.rectangle((b.x0 / 1000 - near, b.y0 / 1000 - near), (b.x1 / 1000 + near, b.y1 / 1000 + near))
                     for b in boxes]
            assert not gdstk.boolean(grown, others, "and"), rule.cover
        union = gdstk.boolean([gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000)) for b in boxes],
                              [], "or")
        assert len(union) == len(boxes), rule.cover


def test_fill_stops_at_its_target():
    """A thin layer is filled to its minimum plus the margin, no further."""
    b = Box(0, 0, 40_000, 40_000)
    cell = gdstk.Cell("thin")
    cell.add(gdstk.rectangle((0, 0), (40, 40 * 0.3), layer=L.MET1.layer, datatype=L.MET1.datatype))
    res = fill.FillResult()
    rule = next(r for r in fill.RULES if r.cover == "m1_all")
    fill.fill_layer(rule, cell, b, res)
    lo = density.LIMITS["m1_all"][0]
    assert res.drawn["m1_all"] == pytest.approx(0.3)
    assert lo <= res.drawn["m1_all"] + res.added["m1_all"] <= lo + fill.MARGIN + 0.01


def test_rail_width_parameters_are_validated():
    need = power.rail_width_needed("ground")
    with pytest.raises(ParamError, match=r"ground_rail_w = 5\.0 um: too narrow"):
        from_dict(TileParams, {"ground_rail_w": 5.0})
    tp = from_dict(TileParams, {"ground_rail_w": round(need + 2, 2)})
    lay = assemble.build_tile(tp, with_standins(tp))
    # beyond the clamp the rail is as wide as asked; over it at least as wide (the floorplan may leave no "beyond")
    rail, asked = lay.rails["VSSA"], round((need + 2) * 1000)
    assert rail.pin.h >= asked and all(b.h == asked for b in rail.beyond)


def test_trim_width_must_match_the_bandgap():
    with pytest.raises(ParamError, match="trim_if.channels = 4"):
        from_dict(TileParams, {"trim_if": {"channels": 4}})


# ---------------------------------------------------------------- real tool runs

@pytest.mark.tools
def test_default_tile_signs_off(tmp_path, capsys):
    """The tile part of `blockade signoff` on the default tile of the registered blocks (branches,
    split branches, risers up and down, tracks, pins on both edges): DRC zero in both decks, the
    kit's fill and density checks pass, flat LVS clean, the latch-up rule holds, the LEF loads with
    the right pins, the stress budget holds, area printed with each block's share."""
    from blockade import flow
    from blockade.runners import build_dir

    checks, areas = [], {}
    ms = flow._tile_signoff(TP, tmp_path, build_dir() / "test_tile" / "default", True, load_spec(), checks, areas)
    printed = capsys.readouterr().out
    result = {(c.tool, c.kind): c for c in checks}
    for key in (("magic", "drc"), ("klayout", "drc"), ("netgen", "lvs"), ("blockade", "lef"),
                ("blockade", "esd-metal"), ("magic", "extract"), ("klayout", "latchup"), ("magic", "density")):
        assert result[key].result == "pass", (key, result[key].details[:10])
    assert "VREF" in " ".join(result[("blockade", "lef")].details)
    assert len([d for d in result[("magic", "density")].details if re.match(r"\w+_all \d", d)]) == 8
    assert ms[0].row == "tile_area" and ms[0].measured == pytest.approx(areas[TP.name] / 1e6)
    for inst in blocks.instances(TP):
        assert re.search(rf"{inst.cell} +\d+ +[\d.]+ %", printed), printed
    text = Path(result[("magic", "extract")].log).read_text()
    assert re.search(rf"^\.subckt {TP.name} ", text, re.M) and re.search(r"^C\d+ ", text, re.M)


def test_density_limits_are_the_kits():
    cover = {k: 0.5 for k in density.LIMITS}
    assert density.judge(cover) == []
    cover["m3_all"] = 0.97
    cover["li_all"] = 0.1
    assert density.judge(cover) == ["li_all density 0.100 < 0.35 (check_density.py)",
                                    "m3_all density 0.970 > 0.6 (check_density.py)"]


@pytest.mark.tools
def test_magic_drc_checks_the_fill(tmp_path):
    """A met1 fill square 0.1 um from drawn met1 (met1.2: 0.14 um) is a Magic DRC error: the tile's
    DRC holds its fill to its layer's rules."""
    cell = gdstk.Cell("near_fill")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=L.BOUNDARY.layer, datatype=L.BOUNDARY.datatype))
    cell.add(gdstk.rectangle((1, 1), (4, 4), layer=L.MET1.layer, datatype=L.MET1.datatype))
    fill_layer = L.FILL["met1"]
    cell.add(gdstk.rectangle((4.1, 1), (6, 3), layer=fill_layer.layer, datatype=fill_layer.datatype))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    gds = tmp_path / "near_fill.gds"
    lib.write_gds(str(gds))
    res = magic.drc(gds, "near_fill", tmp_path / "magic")
    assert res.errors > 0 and any("Metal1 spacing" in d for d in res.details), res.details


@pytest.mark.tools
def test_density_checks_catch_a_dense_layer(tmp_path):
    """A 40 um cell whose met1 covers 90 % of it: both density checks fail on met1."""
    cell = gdstk.Cell("dense")
    cell.add(gdstk.rectangle((0, 0), (40, 40), layer=L.BOUNDARY.layer, datatype=L.BOUNDARY.datatype))
    cell.add(gdstk.rectangle((2, 2), (38, 38), layer=L.MET1.layer, datatype=L.MET1.datatype))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    gds = tmp_path / "dense.gds"
    lib.write_gds(str(gds))
    checks = {c.tool: c for c in density.density_checks(gds, "dense", (40.0, 40.0), tmp_path, True)}
    assert checks["magic"].result == "fail" and any(d.startswith("m1_all density 0.8") for d in checks["magic"].details)
    assert checks["klayout"].result == "fail" and any(d.startswith("m1.pd.1d") for d in checks["klayout"].details)
