"""One small 5 V MOSFET (nfet_g5v0d10v5 / pfet_g5v0d10v5) inside its own tap ring, with its four
terminals brought out on met1 at four distinct heights, so that a block can route each of them
sideways on met2 without crossing another terminal of the same device.

Frame (y up):
    ring top side     met1 strip over the ring tap: the body terminal "b"
    source strap      met1 across the top of the source stripes: "s" (joined to "b" when the
                      source is the body)
    fingers           diffusion from y = 0 to y = w/nf, gates vertical (blockade.layout.mosfet)
    gate pad          met1 on the first poly contact of the gate bar below the diffusion: "g"
    drain strap       met1 across the bottom of the drain stripes: "d"
The ring is a P+ tap ring around an NMOS, an N+ tap ring (with its N-well) around a PMOS, so every
device is fenced from every other one: two devices of opposite type placed side by side always
have both rings between them (the latch-up rule of blockade.runners.latchup).

A block places devices with Device.moved, routes to Device.terminals and finally covers the thick-
oxide devices with thick_oxide(). mos_cell() makes a stand-alone cell with pins (tests, reuse).
Each device's diffusion carries a GDS property (PROP_NAME) with its instance name, read by the
latch-up check to name the devices it reports; Magic and the DRC decks ignore properties.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import gdstk

from blockade.layout import guard, mosfet, resistor
from blockade.layout.mosfet import MosSpec
from blockade.layout.primitives import (LICON, VIA1_PAD, VIA2, Box, LayoutError, Shapes, bbox, nm, pin, snap_up,
                                        um)
from blockade.pdk import layers as L
from blockade.pdk import rules as R

PROP_NAME = 1                                  # GDS property attribute holding the instance name
PAD = VIA1_PAD                                 # terminal strap/pad width: holds one via1
TRACK_W = VIA2 + 2 * nm(R.VIA2_M3_ENC)        # a met3 track holding a via2 (blocks route terminals on these)
TRACK_PITCH = TRACK_W + nm(R.M3_SPACE)
FIELD_GAP = nm(0.6)            # a track field to the devices of its column
M1_SPACE = nm(R.M1_SPACE)
TERMINALS = ("d", "g", "s", "b")
# Keep-out to keep-out distance of two neighbours: N-wells of two PMOS (or a PMOS and an N-well
# diode) apart by nwell.8; an N-well to a P+ ring by WELL_DIFF_TO_PTAP less the well's enclosure of
# its tap; two P+ rings by their implants' spacing (each implant overhangs its ring).
NEIGHBOUR_GAP = {("p", "p"): nm(R.NWELL_MV_SPACE),
                 ("n", "p"): snap_up(nm(R.WELL_DIFF_TO_PTAP) - nm(R.NWELL_ENC_MV)),
                 ("n", "n"): nm(R.SDM_SPACE + 2 * R.SDM_ENC),
                 # a resistor's outline already holds its poly's spacing to taps; 0.5 um more clears
                 # its urpm/npc from a neighbour's implants and N-well
                 ("n", "r"): nm(0.5), ("p", "r"): nm(0.5), ("r", "r"): nm(0.5)}


def gap(a: str, b: str) -> int:
    """Smallest keep-out gap (nm) between neighbours of kinds a and b ("n": P+ ring outside,
    "p": N-well outside, "r": a resistor)."""
    return NEIGHBOUR_GAP[tuple(sorted((a, b)))]


@dataclass
class Device:
    """A placed (or not yet placed) device: shapes, ring outline, terminal boxes on met1."""

    name: str
    kind: str                                  # "n" or "p" (transistor), "r" (resistor)
    shapes: Shapes
    outer: Box                                 # outer edge of its tap ring (N-well not included)
    terminals: dict[str, Box]                  # "d", "g", "s", "b" (resistor: "a", "b") -> met1 box
    nets: dict[str, str]                       # terminal -> net name
    diffs: list[Box] = field(default_factory=list)

    @property
    def keepout(self) -> Box:
        """What a neighbour keeps its own ring (or well) away from: the N-well edge of a PMOS."""
        return self.outer.grow(nm(R.NWELL_ENC_MV)) if self.kind == "p" else self.outer

    def moved(self, dx: int, dy: int) -> Device:
        return Device(self.name, self.kind, self.shapes.moved(dx, dy), self.outer.moved(dx, dy),
                      {k: b.moved(dx, dy) for k, b in self.terminals.items()}, dict(self.nets),
                      [b.moved(dx, dy) for b in self.diffs])


def small_mos(name: str, kind: str, w: float, l: float, nf: int, nets: dict[str, str], thick: bool = True) -> Device:
    """An nf-finger MOS of total width w (um) in its own ring. nets maps "d", "g", "s", "b" to net
    names; when nets["s"] == nets["b"] the source stripes run straight into the ring's met1 strip.
    thick = False: a thin-oxide device (nfet_01v8 / pfet_01v8), which the caller keeps outside hvi."""
    if kind not in ("n", "p"):
        raise LayoutError(f"{name}: kind {kind!r}; use 'n' or 'p'")
    if set(nets) != set(TERMINALS):
        raise LayoutError(f"{name}: nets must name exactly {TERMINALS}, got {sorted(nets)}")
    if nf < 1:
        raise LayoutError(f"{name}: nf = {nf}; at least 1 finger")
    wf = round(w / nf, 6)
    try:
        nm(wf)
    except LayoutError:
        raise LayoutError(f"{name}: finger width {w}/{nf} = {wf} um is off the {R.GRID} um grid") from None
    # source/drain regions wide enough that the met1 stripes over them keep their spacing across a
    # short gate
    sd = max(mosfet.SD_MIN, PAD + M1_SPACE - nm(l))
    # a short (thin-oxide) gate leaves no room for the gate pad beside the first drain: the bar then
    # reaches a pad's width left of the diffusion and the pad sits there
    bar_ext = 0 if thick else um(PAD + M1_SPACE)
    m = mosfet.mos_array(MosSpec(kind, wf, l, (nf,), um(sd), um(PAD), 1, bar_ext_left=bar_ext,
                                 nets=(nets["s"], nets["d"], nets["g"]), thick=thick), guard.TAP_RING_W)
    sh = m.shapes
    sources = [s.stripe for s in m.sds if s.role == "S"]
    drains = [s.stripe for s in m.sds if s.role == "D"]
    # gate pad on the bar's first contact (under the first source region, left of every drain)
    contact = m.bar_contacts[0]
    sh.add(L.MCON, contact, nets["g"])
    gate = sh.add(L.MET1, contact.grow((PAD - LICON) // 2), nets["g"])
    # drain strap below the gate pad; the drain stripes come down to it over the gate bar
    d_top = gate.y0 - M1_SPACE
    drain = sh.add(L.MET1, Box(drains[0].x0, d_top - PAD, drains[-1].x1, d_top), nets["d"])
    for st in drains:
        sh.add(L.MET1, Box(st.x0, drain.y0, st.x1, st.y1), nets["d"])
    if gate.x1 + M1_SPACE > drain.x0:
        raise LayoutError(f"{name}: gate pad and drain strap collide")
    body_is_source = nets["s"] == nets["b"]
    ring_kind = "p" if kind == "n" else "n"
    if body_is_source:
        inner = guard.ring_inner(sh, ring_kind, keep={L.MET1: 0})
        # clear the drain stripes' tops from the ring strip as any other met1
        inner = Box(inner.x0, inner.y0, inner.x1, max(inner.y1, max(d.y1 for d in drains) + nm(R.M1_WIDE_SPACE)))
    else:
        s_bot = max(d.y1 for d in drains) + M1_SPACE
        source = sh.add(L.MET1, Box(sources[0].x0, s_bot, sources[-1].x1, s_bot + PAD), nets["s"])
        for st in sources:
            sh.add(L.MET1, Box(st.x0, st.y0, st.x1, source.y1), nets["s"])
        inner = guard.ring_inner(sh, ring_kind, "top", nets["b"], keep={L.MET1: 0})
    ring = guard.tap_ring(inner, ring_kind, nets["b"], "top")
    sh.extend(ring)
    (strip,) = [b for b in ring.on(L.MET1)]
    if body_is_source:
        for st in sources:
            sh.add(L.MET1, Box(st.x0, st.y0, st.x1, strip.y0), nets["s"])
        source = strip
    terminals = {"d": drain, "g": gate, "s": source, "b": strip}
    return Device(name, kind, sh, guard.ring_outer(inner), terminals, dict(nets), list(m.diffs))


def quarter_turn(sh: Shapes) -> Shapes:
    """sh turned 90 degrees counter-clockwise about the origin: (x, y) -> (-y, x)."""
    return Shapes([replace(it, box=Box(-it.box.y1, it.box.x0, -it.box.y0, it.box.x1)) for it in sh.items],
                  [(lay, t, -y, x) for lay, t, x, y in sh.labels])


def vertical_resistor(name: str, width: float, length: float, nets: tuple[str, str]) -> Device:
    """One res_xhigh_po segment standing upright: end nets[0] ("a") at the bottom, nets[1] ("b") at
    the top, each with a met1 landing of PAD x PAD across the head (so both ends sit at their own
    heights, like a transistor's terminals). kind "r"; outer holds the poly's spacing to any tap."""
    seg = resistor.serpentine(width, length, 1, nets)
    sh = quarter_turn(seg.shapes)
    terminals = {}
    for t, pad, net in (("a", seg.a_pad, nets[0]), ("b", seg.b_pad, nets[1])):
        p = Box(-pad.y1, pad.x0, -pad.y0, pad.x1)
        cy = p.cy
        land = Box(p.cx - PAD // 2, cy - PAD // 2, p.cx - PAD // 2 + PAD, cy - PAD // 2 + PAD)
        terminals[t] = sh.add(L.MET1, land, net)
    poly = sh.bbox(L.POLY).grow(resistor.TAP_CLEARANCE)
    outer = bbox([poly, sh.bbox()])
    return Device(name, "r", sh, outer, terminals, {"a": nets[0], "b": nets[1]})


def thick_oxide(sh: Shapes, region: Box | None = None) -> Box:
    """One hvi rectangle over every diffusion, tap and N-well of sh (or over `region`): the 5 V
    gate oxide of g5v0d10v5 devices (Magic cifoutput grows hvi 0.185 around MV diffusion)."""
    if region is None:
        region = bbox(s.box for s in sh.items if s.layer in (L.DIFF, L.TAP)).grow(nm(R.HVI_ENC))
        wells = [s.box for s in sh.items if s.layer == L.NWELL]
        if wells:
            region = region.union(bbox(wells))
    return sh.add(L.HVI, region)


def name_devices(cell: gdstk.Cell, devices: list[Device]) -> int:
    """Put each device's instance name as a GDS property on its diffusion rectangles; returns how
    many rectangles got a name (every diffusion of every device, or a LayoutError)."""
    index = {}
    for d in devices:
        for b in d.diffs:
            index[(b.x0, b.y0, b.x1, b.y1)] = d.name
    named = 0
    for poly in cell.polygons:
        if (poly.layer, poly.datatype) != L.DIFF.spec:
            continue
        (x0, y0), (x1, y1) = poly.bounding_box()
        key = (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        if key in index:
            poly.set_gds_property(PROP_NAME, index.pop(key))
            named += 1
    if index:
        raise LayoutError(f"no diffusion found for {sorted(set(index.values()))}")
    return named


def mos_cell(dev: Device, cell_name: str) -> gdstk.Library:
    """A stand-alone GDS cell of one device: terminals as met1 pins named by their nets, hvi."""
    sh = Shapes()
    sh.extend(dev.shapes)
    for t, box in dev.terminals.items():
        if t == "s" and dev.terminals["s"] == dev.terminals["b"]:
            continue
        pin(sh, "met1", box, dev.nets[t])
    thick_oxide(sh)
    outline = dev.keepout.grow(nm(0.5))
    sh.add(L.BOUNDARY, Box(outline.x0, outline.y0, outline.x1, snap_up(outline.y1)))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(cell_name))
    name_devices(cell, [dev])
    return lib


def landings(d: Device) -> list[tuple[str, Box]]:
    """(net, met1 landing square) of each terminal; a source that is the body lands once."""
    out, seen = [], set()
    for t, box in d.terminals.items():
        if (box.x0, box.y0) in seen:
            continue
        seen.add((box.x0, box.y0))
        out.append((d.nets[t], Box(box.x0, box.y0, box.x0 + PAD, box.y0 + PAD)))
    return out
