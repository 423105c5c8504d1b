"""Generic small-device layout (blockade.layout.device, blockade.layout.diode) and the latch-up rule
(blockade.runners.latchup): geometry over variants, and (marked `tools`) Magic/KLayout DRC and netgen
LVS of stand-alone cells, and the latch-up check on a pair of ringed devices with and without rings."""
from __future__ import annotations

import dataclasses

import gdstk
import pytest

from blockade.layout import device, diode
from blockade.layout.primitives import Box, LayoutError, Shapes, bbox, nm, pin, via1_array
from blockade.pdk import layers as L
from blockade.runners import build_dir

MOS_VARIANTS = {
    "n_1f": ("n", 2.0, 0.5, 1, dict(d="D", g="G", s="S", b="B")),
    "p_2f": ("p", 4.0, 0.5, 2, dict(d="D", g="G", s="S", b="B")),
    "n_3f_long": ("n", 3.0, 2.0, 3, dict(d="D", g="G", s="S", b="B")),
    "p_body_source": ("p", 0.42, 4.0, 1, dict(d="D", g="G", s="VDD", b="VDD")),
    "n_body_source_4f": ("n", 10.0, 0.5, 4, dict(d="D", g="G", s="VSS", b="VSS")),
}


@pytest.fixture(params=list(MOS_VARIANTS))
def mos(request):
    kind, w, l, nf, nets = MOS_VARIANTS[request.param]
    return request.param, device.small_mos(request.param, kind, w, l, nf, nets)


def test_terminals_sit_at_distinct_heights(mos):
    """Each terminal's met1 box has its own y band (room for a via1 and a sideways met2 stub)."""
    _, dev = mos
    boxes = {t: b for t, b in dev.terminals.items()}
    if dev.nets["s"] == dev.nets["b"]:
        assert boxes.pop("s") == boxes["b"]
    bands = sorted((b.y0, b.y1) for b in boxes.values())
    for (a0, a1), (b0, b1) in zip(bands, bands[1:]):
        assert b0 - a1 >= nm(0.14)
    for b in boxes.values():
        assert b.h >= device.PAD and b.w >= device.PAD


def test_everything_inside_the_ring(mos):
    _, dev = mos
    inside = [s.box for s in dev.shapes.items if s.layer not in (L.NWELL, L.NSDM, L.PSDM)]
    assert dev.outer == bbox(inside + [dev.outer])
    if dev.kind == "p":
        wells = list(dev.shapes.on(L.NWELL))
        assert wells and dev.keepout == bbox(wells)


def test_gates_and_widths(mos):
    name, dev = mos
    kind, w, l, nf, _ = MOS_VARIANTS[name]
    diff = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in dev.shapes.on(L.DIFF)]
    poly = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in dev.shapes.on(L.POLY)]
    gates = gdstk.boolean(diff, poly, "and")
    assert len(gates) == nf
    assert sum(g.area() for g in gates) == pytest.approx(nm(w) * nm(l))


def test_bad_device_requests():
    with pytest.raises(LayoutError, match="off the"):
        device.small_mos("X", "n", 1.0, 0.5, 3, dict(d="a", g="b", s="c", b="d"))
    with pytest.raises(LayoutError, match="kind"):
        device.small_mos("X", "q", 1.0, 0.5, 1, dict(d="a", g="b", s="c", b="d"))
    with pytest.raises(LayoutError, match="nets"):
        device.small_mos("X", "n", 1.0, 0.5, 1, dict(d="a", g="b", s="c"))
    with pytest.raises(LayoutError, match="kind"):
        diode.junction_diode("zener", diode.diode_geometry(1, 1.0, 1.0), "a", "b")
    with pytest.raises(LayoutError, match="no contact"):
        diode.diode_geometry(1, 0.2, 5.0)


@pytest.mark.parametrize("kind", diode.KINDS)
def test_diode_geometry_is_what_is_drawn(kind):
    """One diffusion comb (fingers hanging from a spine): its area and outline are the netlist's."""
    g = diode.diode_geometry(4, 0.5, 6.0)
    d = diode.junction_diode(kind, g, "F", "T")
    parts = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in d.shapes.on(L.DIFF)]
    (comb,) = gdstk.boolean(parts, [], "or")
    assert comb.area() / 1e6 == pytest.approx(g.area)
    assert comb.perimeter() / 1e3 == pytest.approx(g.perim)
    assert list(d.shapes.on(L.DIODE)) == list(d.shapes.on(L.DIFF))
    assert len(list(d.shapes.on(L.MCON, "F"))) == g.contacts
    assert d.finger_pad.y0 > d.tap_pad.y1
    assert (kind == "pd2nw") == bool(list(d.shapes.on(L.NWELL)))


# ---------------------------------------------------------------- real tool runs

def _cell(name: str, parts: list, pins: dict[str, Box], hvi: list[Box], named: list[device.Device]):
    sh = Shapes()
    for p in parts:
        sh.extend(p.shapes)
    for box in hvi:
        device.thick_oxide(sh, box)
    for net, box in pins.items():
        pin(sh, "met1", box, net)
    sh.add(L.BOUNDARY, sh.bbox().grow(nm(1.0)))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(name))
    device.name_devices(cell, named)
    return lib


def _signoff(lib: gdstk.Library, name: str, ref: str):
    from blockade.runners import klayout, magic, netgen
    run = build_dir() / "test_layout_devices" / name
    run.mkdir(parents=True, exist_ok=True)
    gds = run / f"{name}.gds"
    lib.write_gds(str(gds))
    mdrc = magic.drc(gds, name, run / "mdrc")
    kdrc = klayout.drc(gds, name, run / "kdrc", threads=2)
    spice = magic.extract(gds, name, run / "ext")
    (run / "ref.spice").write_text(ref)
    lvs = netgen.lvs(spice, name, run / "ref.spice", name, run / "lvs")
    return gds, mdrc, kdrc, lvs


def _inverter(rings: bool = True):
    """An inverter of two ringed devices side by side (or, rings=False, the same devices with their
    rings deleted: the latch-up rule must then report the pair)."""
    n = device.small_mos("MN", "n", 2.0, 0.5, 1, dict(d="Y", g="A", s="VSS", b="VSS"))
    p = device.small_mos("MP", "p", 4.0, 0.5, 2, dict(d="Y", g="A", s="VDD", b="VDD"))
    p = p.moved(n.keepout.x1 + device.gap("n", "p") - p.keepout.x0, 0)
    if not rings:
        for dev in (n, p):
            dev.shapes = Shapes([s for s in dev.shapes.items if s.layer != L.TAP])
    return n, p


@pytest.mark.tools
def test_devices_and_diodes_drc_and_lvs_clean():
    """Both device kinds, multi-finger, and both diode kinds in one cell: zero errors in Magic and the
    kit's KLayout deck, and netgen LVS matches with sizes (area/perim of the diodes included)."""
    n, p = _inverter()
    gd = diode.diode_geometry(3, 0.5, 4.0)
    dn = diode.junction_diode("pw2nd", gd, "K1", "VSS")
    dn = dn.moved(n.outer.x0 - dn.outer.x0, n.outer.y1 + nm(3.0) - dn.outer.y0)
    dp = diode.junction_diode("pd2nw", gd, "K2", "VW")
    dp = dp.moved(dn.keepout.x1 + nm(1.0) - dp.keepout.x0, dn.outer.y0 - dp.outer.y0)
    pins = {"VSS": n.terminals["b"], "VDD": p.terminals["b"], "A": n.terminals["g"], "Y": n.terminals["d"],
            "K1": dn.finger_pad, "K2": dp.finger_pad, "VW": dp.tap_pad}     # dn's anode: the substrate, VSS
    joins = Shapes()
    for t in ("g", "d"):      # gate to gate and drain to drain on met2, as a block routes terminals
        a, b = n.terminals[t], p.terminals[t]
        joins.add(L.MET2, Box(a.x0, a.y0, b.x1, a.y1), n.nets[t])
        for end in (a, b):
            via1_array(joins, end, n.nets[t])
    joined = dataclasses.replace(n, shapes=joins)
    lib = _cell("devs", [n, p, dn, dp, joined], pins, [bbox([n.keepout, p.keepout]).grow(nm(0.2))], [n, p])
    ref = (f".subckt devs VSS VDD A Y K1 K2 VW\nXMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n"
           f"XMP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=2\n"
           f"XDN VSS K1 sky130_fd_pr__diode_pw2nd_05v5 area={gd.area} perim={gd.perim}\n"
           f"XDP K2 VW sky130_fd_pr__diode_pd2nw_05v5 area={gd.area} perim={gd.perim}\n.ends\n")
    _, mdrc, kdrc, lvs = _signoff(lib, "devs", ref)
    assert mdrc.errors == 0, mdrc.details
    assert kdrc.errors == 0, kdrc.details
    assert lvs.passed, lvs.summary


@pytest.mark.tools
def test_latchup_rule_passes_rings_and_names_a_missing_one():
    from blockade.runners import latchup
    run = build_dir() / "test_layout_devices" / "latchup"
    run.mkdir(parents=True, exist_ok=True)
    results = {}
    for tag, rings in (("rings", True), ("no_rings", False)):
        n, p = _inverter(rings=rings)
        lib = _cell(f"lu_{tag}", [n, p], {}, [bbox([n.keepout, p.keepout]).grow(nm(0.2))], [n, p])
        gds = run / f"lu_{tag}.gds"
        lib.write_gds(str(gds))
        results[tag] = latchup.check(gds, f"lu_{tag}", run)
    good, bad = results["rings"], results["no_rings"]
    assert (good.pmos, good.nmos) == (1, 1) and not good.violations, good.details
    assert len(bad.violations) == 1
    v = bad.violations[0]
    assert (v["pmos"], v["nmos"]) == ("MP", "MN")
    assert v["pmos_at"][0] > v["nmos_at"][0] > 0
    assert "not separated by a tap ring" in latchup.to_check(bad).details[1]
    assert latchup.to_check(bad).result == "fail" and latchup.to_check(good).result == "pass"
