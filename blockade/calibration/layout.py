"""Layout (GDS) and abstract (LEF) of the calibration comparator with its down-shifter.

Floorplan: one row of devices, each inside its own tap ring (P+ ring around an NMOS or the bias
resistor, N+ ring in its own N-well around a PMOS), and a routing channel above the row with one
met3 track per net. Every device terminal has a met1 pad at its own x; a met2 riser goes straight
up from the pad to its net's track (via1 at the pad, via2 at the track), so risers never cross one
another and tracks only cross risers on other layers. Pins are 4 um met3 squares on the top edge
over a pin zone left of the row (no device below), where a tile met4 branch or riser can land.

Zones along the row, left to right:
    thick oxide (under hvi)  bias resistor, the 3.3 V devices, then the down-shifter (MP8 in a
                             VDD1 N-well, MN8 on VSS1);
    thin oxide               MN9, MP9 (1.8 V output inverter) and the track-and-hold switch MPS,
                             kept hvi.5 / nwell.8 away from the thick zone.
MN8 and MN9 sit on VSS1: the substrate under them is cut off from the rest (areaid.substrateCut,
Magic "isosub") so that extraction keeps the two grounds apart, as the schematic does (the tile
joins them only through the substrate and its diode pair).

Device matching (common centroid of the input pair halves) is not drawn: the offset row is
measured by the schematic's Monte Carlo; the extracted view only adds parasitics.

Device cells: a private stop-gap (`mos_device`) until the shared small-device cell of
blockade/layout/device.py lands on main.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from blockade import pdk
from blockade.calibration.comparator import PORTS, comparator_subckt
from blockade.calibration.params import CalibrationParams
from blockade.layout import guard, lef, mosfet, resistor
from blockade.layout.guard import TAP_RING_W
from blockade.layout.mosfet import MosSpec
from blockade.layout.primitives import (MCON, VIA1, VIA1_PAD, VIA2, Box, LayoutError, Shapes, bbox, nm, pin,
                                        snap_down, snap_up, um)
from blockade.pdk import layers as L
from blockade.pdk import rules as R

SD = nm(0.40)                 # source/drain width: stripe pitch >= pad + met1 space at L = 0.15
PAD = VIA1_PAD                # met1 terminal pad: holds one via1
RISER = VIA2 + 2 * nm(R.VIA2_ENC)            # met2 riser, holds a via2 at its top (0.37)
RISER_PITCH = RISER + nm(R.M2_SPACE)
TRACK = nm(0.40)              # met3 track (>= via2 + 2 x 0.065 met3 enclosure)
TRACK_PITCH = nm(0.80)        # >= track + met3 space 0.3
BAR_EXT = nm(0.60)            # gate bar reaches left of the diffusion: gate pad left of every stripe
LU_GROUP = 22.0               # um: widest diffusion between tap columns (latch-up reach 15 um)
CHANNEL_GAP = nm(1.0)         # row top to the first track
MARGIN = nm(0.5)              # boundary to the outermost shapes
PIN_PAD = nm(4.0)             # met3 pin square on the top edge: a tile met4 branch or riser lands on it
PIN_PITCH = nm(6.0)           # pin pads side by side in the pin zone left of the row (met4 space between)
ZONE_GAP = nm(3.0)            # thick zone (hvi) to the thin zone: hvi.5, nwell.8 and hvi to LV diffusion
assert LU_GROUP / 2 + 1.0 < R.LATCHUP_REACH
assert ZONE_GAP >= nm(R.NWELL_MV_SPACE) + nm(R.HVI_ENC) and ZONE_GAP >= nm(R.MV_DIFF_TO_LV_NWELL) + nm(R.HVI_ENC)
# Keep-out gaps between neighbouring rings, by ring kind: two N+ rings (N-wells) by nwell.8, an
# N-well and a P+ ring by the well-to-P-tap rule less the well's enclosure.
NEIGHBOUR_GAP = {("n", "n"): nm(R.NWELL_MV_SPACE),
                 ("n", "p"): snap_up(nm(R.WELL_DIFF_TO_PTAP) - nm(R.NWELL_ENC_MV)),
                 ("p", "p"): nm(R.SDM_SPACE) + 2 * nm(R.SDM_ENC)}   # psdm.1 between the two rings' implants


@dataclass
class Device:
    """A device (or the bias resistor) in its own ring: shapes, ring outline, terminal pads."""

    name: str
    ring: str                                   # "p" (P+ ring, NMOS/resistor) or "n" (N+ ring + N-well)
    shapes: Shapes
    outer: Box
    pads: list[tuple[str, Box]] = field(default_factory=list)   # (net, met1 pad) -> one riser each

    @property
    def keepout(self) -> Box:
        return self.outer.grow(nm(R.NWELL_ENC_MV)) if self.ring == "n" else self.outer

    def moved(self, dx: int, dy: int) -> Device:
        return Device(self.name, self.ring, self.shapes.moved(dx, dy), self.outer.moved(dx, dy),
                      [(n, b.moved(dx, dy)) for n, b in self.pads])


def _pad_at(cx: int, cy: int) -> Box:
    x0, y0 = snap_down(cx - PAD // 2), snap_down(cy - PAD // 2)
    return Box(x0, y0, x0 + PAD, y0 + PAD)


def free_x(lo: int, used: list[int]) -> int:
    """The leftmost riser position from lo on at least a riser pitch from every used one."""
    x = snap_up(lo)
    for u in sorted(used):
        if abs(x - u) < RISER_PITCH:
            x = snap_up(u + RISER_PITCH)
    return x


def mos_device(name: str, kind: str, w: float, l: float, nf: int, d: str, g: str, s: str, b: str,
               thick: bool = True) -> Device:
    """nf fingers of total width w (um) in their own ring. Straps: drain below the gate bar, source
    above the diffusion (joined to the ring when s == b), gate pad on the bar's first contact."""
    fw = round(w / nf, 6)
    if nm(fw) < nm(R.FET_W_MIN):
        raise LayoutError(f"{name}: finger width {fw} um below {R.FET_W_MIN} um")
    groups = mosfet.split_groups(nf, l, um(SD), LU_GROUP)
    spec = MosSpec(kind, fw, l, groups, um(SD), um(PAD), 1, bar_ext_left=um(BAR_EXT), nets=(s, d, g),
                   thick=thick)
    m = mosfet.mos_array(spec, TAP_RING_W)
    sh = m.shapes
    c0 = m.bar_contacts[0]
    sh.add(L.MCON, c0, g)
    gpad = sh.add(L.MET1, _pad_at(c0.x0 + MCON // 2, c0.y0 + MCON // 2), g)
    srcs = [sd.stripe for sd in m.sds if sd.role == "S"]
    drns = [sd.stripe for sd in m.sds if sd.role == "D"]
    dy1 = snap_down(gpad.y0 - nm(R.M1_SPACE))
    dstrap = sh.add(L.MET1, Box(drns[0].x0, dy1 - PAD, drns[-1].x1, dy1), d)
    for st in drns:
        sh.add(L.MET1, Box(st.x0, dstrap.y0, st.x1, st.y0), d)
    sy0 = nm(fw) + nm(R.M1_SPACE)
    sstrap = sh.add(L.MET1, Box(srcs[0].x0, sy0, srcs[-1].x1, sy0 + PAD), s)
    for st in srcs:
        sh.add(L.MET1, Box(st.x0, st.y1, st.x1, sstrap.y1), s)
    ring = "p" if kind == "n" else "n"
    pads = [(g, gpad), (d, _pad_at(drns[0].cx, dstrap.cy))]
    if s != b:
        pads.append((s, _pad_at(srcs[0].cx, sstrap.cy)))
    inner = guard.ring_inner(sh, ring, "top", b)
    # body pad on the ring's top strip, a riser pitch from the others (the ring grows right if needed)
    bx = free_x(inner.x0 - TAP_RING_W + PAD // 2, [p.cx for _, p in pads])
    inner = Box(inner.x0, inner.y0, max(inner.x1, snap_up(bx + PAD // 2 - TAP_RING_W)), inner.y1)
    cols = [Box(x0, 0, x1, inner.y1) for x0, x1 in m.columns]
    sh.extend(guard.tap_ring(inner, ring, b, "top", cols))
    outer = guard.ring_outer(inner)
    if s == b:
        sh.add(L.MET1, Box(sstrap.x0, sstrap.y0, sstrap.x0 + PAD, inner.y1), s)
    pads.append((b, _pad_at(bx, outer.y1 - TAP_RING_W // 2)))
    for net, p in pads:
        sh.add(L.MET1, p, net)
    return Device(name, ring, sh, outer, pads)


def resistor_device(p: CalibrationParams, body: str) -> Device:
    """The bias string (PB to VSS2) as a serpentine in a P+ ring on `body`."""
    res = resistor.serpentine(0.35, p.bias_r_l, p.bias_r_n, ("PB", "VSS2"))
    sh = res.shapes
    # an even string has both free heads on one end: the pads take the two ends of their heads
    pads = [("PB", sh.add(L.MET1, _pad_at(res.a_pad.x0 + PAD // 2, res.a_pad.cy), "PB")),
            ("VSS2", sh.add(L.MET1, _pad_at(res.b_pad.x1 - PAD // 2, res.b_pad.cy), "VSS2"))]
    inner = guard.ring_inner(sh, "p", "top", body, keep={L.POLY: resistor.TAP_CLEARANCE})
    sh.extend(guard.tap_ring(inner, "p", body, "top"))
    outer = guard.ring_outer(inner)
    return Device("RB", "p", sh, outer, pads)


def mos_instances(p: CalibrationParams) -> list[tuple[str, str, dict[str, str], float, float, int]]:
    """(name, model, terminals d/g/s/b, w, l, nf) of every MOS line of the schematic, so that layout
    and LVS reference cannot drift apart."""
    out = []
    for line in comparator_subckt(p).lines:
        tok = line.split()
        if not tok[0].startswith("XM"):
            continue
        kv = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        out.append((tok[0][1:], tok[5], dict(zip("dgsb", tok[1:5])), float(kv["w"]), float(kv["l"]), int(kv["nf"])))
    return out


def devices(p: CalibrationParams) -> tuple[list[Device], list[Device]]:
    """(thick-oxide zone, thin-oxide zone) in row order. The VSS1 devices (on the substrate island)
    end the thick zone and start the thin one, so one island covers both."""
    thick, thin = [], []
    for name, model, t, w, l, nf in mos_instances(p):
        kind = "n" if "nfet" in model else "p"
        is_thick = model in (pdk.NFET_5V, pdk.PFET_5V)
        dev = mos_device(name, kind, w, l, nf, t["d"], t["g"], t["s"], t["b"], thick=is_thick)
        (thick if is_thick else thin).append((t["b"] == "VSS1", dev))
    thick = [resistor_device(p, "VSS2")] + [d for _, d in sorted(thick, key=lambda e: e[0])]
    thin = [d for _, d in sorted(thin, key=lambda e: not e[0])]
    return thick, thin


def place_row(devs: list[Device], x: int, y: int) -> tuple[list[Device], int]:
    """Left to right from x, bottoms of the keep-outs on y, neighbours at their keep-out gaps."""
    out, prev = [], None
    for dev in devs:
        if prev is not None:
            x += NEIGHBOUR_GAP[tuple(sorted((prev.ring, dev.ring)))]
        moved = dev.moved(x - dev.keepout.x0, y - dev.keepout.y0)
        out.append(moved)
        x = moved.keepout.x1
        prev = moved
    return out, x


@dataclass
class ComparatorLayout:
    params: CalibrationParams
    library: gdstk.Library
    cell: gdstk.Cell
    boundary: Box
    pins: dict[str, Box]
    obstructions: dict[str, Box | list[Box]]


def write_gds(p: CalibrationParams, path: Path) -> Path:
    """<path> with the comparator's GDS (folders made as needed)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    build_comparator(p).library.write_gds(str(path))
    return path


def build_comparator(p: CalibrationParams) -> ComparatorLayout:
    thick, thin = devices(p)
    # pin zone: the first len(PORTS) * PIN_PITCH at the left, no devices under it
    zone = MARGIN + len(PORTS) * PIN_PITCH
    x0, y0 = zone + nm(R.HVI_ENC), MARGIN + nm(R.HVI_ENC)
    thick, x = place_row(thick, x0, y0)
    thin, x_end = place_row(thin, x + ZONE_GAP, y0)
    sh = Shapes()
    for dev in thick + thin:
        sh.extend(dev.shapes)
    hvi = bbox(dev.keepout for dev in thick).grow(nm(R.HVI_ENC))
    sh.add(L.HVI, hvi)
    # VSS1 substrate island: the VSS1 rings (MN8 thick, MN9 thin) and the zone gap between them.
    vss1 = [dev.outer for dev in thick + thin if dev.ring == "p" and any(n == "VSS1" for n, _ in dev.pads)]
    if vss1:
        sh.add(L.SUBCUT, bbox(vss1).grow(nm(0.1)))
    # Routing channel: one track per net, in order of first use; risers up from every pad.
    row_top = max(dev.keepout.y1 for dev in thick + thin)
    risers = sorted(((pad.cx, net, pad) for dev in thick + thin for net, pad in dev.pads), key=lambda r: r[0])
    for (xa, na, _), (xb, nb, _) in zip(risers, risers[1:]):
        if xb - xa < RISER_PITCH:
            raise LayoutError(f"risers of {na} and {nb} {um(xb - xa)} um apart (< {um(RISER_PITCH)} um)")
    nets = list(dict.fromkeys(PORTS + [n for _, n, _ in risers]))
    base = row_top + CHANNEL_GAP
    track_y = {n: base + i * TRACK_PITCH for i, n in enumerate(nets)}
    top = base + len(nets) * TRACK_PITCH
    pins: dict[str, Box] = {}
    for net in nets:
        xs = [cx for cx, n, _ in risers if n == net]
        if not xs:
            raise LayoutError(f"net {net} has no terminal in the layout")
        y = track_y[net]
        tx0 = MARGIN if net in PORTS else min(xs) - RISER // 2
        sh.add(L.MET3, Box(tx0, y, max(xs) + RISER // 2, y + TRACK), net)
    # Pins: a PIN_PAD square per port above the channel, joined to its track by a met2 strap with
    # a via2 at each end (the straps stand in the pin zone, where no riser is).
    for k, net in enumerate(PORTS):
        px = MARGIN + k * PIN_PITCH
        pbox = sh.add(L.MET3, Box(px, top, px + PIN_PAD, top + PIN_PAD), net)
        pin(sh, "met3", pbox, net)
        pins[net] = pbox
        cx = px + PIN_PAD // 2
        y = track_y[net]
        sh.add(L.MET2, Box(cx - RISER // 2, y + TRACK // 2 - RISER // 2, cx - RISER // 2 + RISER, top + RISER), net)
        for vy in (snap_down(y + TRACK // 2 - VIA2 // 2), top + (RISER - VIA2) // 2):
            sh.add(L.VIA2, Box(cx - VIA2 // 2, vy, cx - VIA2 // 2 + VIA2, vy + VIA2), net)
    for cx, net, pad in risers:
        y = track_y[net]
        rx0 = snap_down(cx - RISER // 2)
        sh.add(L.MET2, Box(rx0, pad.y0 - (RISER - PAD) // 2, rx0 + RISER, y + TRACK // 2 + RISER // 2), net)
        c1 = snap_down(cx - VIA1 // 2)
        sh.add(L.VIA1, Box(c1, snap_down(pad.cy - VIA1 // 2), c1 + VIA1, snap_down(pad.cy - VIA1 // 2) + VIA1), net)
        c2 = snap_down(cx - VIA2 // 2)
        v2y = snap_down(y + TRACK // 2 - VIA2 // 2)
        sh.add(L.VIA2, Box(c2, v2y, c2 + VIA2, v2y + VIA2), net)
    right = max(x_end, max(b.x1 for b in sh.on(L.MET3))) + MARGIN
    boundary = sh.add(L.BOUNDARY, Box(0, 0, snap_up(right), snap_up(top + PIN_PAD + MARGIN)))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(p.name))
    inner_tracks = [s.box for s in sh.items if s.layer == L.MET3 and s.box not in pins.values()]
    obs = {"li1": boundary, "met1": boundary, "met2": boundary, "met3": inner_tracks}
    return ComparatorLayout(p, lib, cell, boundary, pins, obs)


DIRECTIONS = {"VDD2": ("INOUT", "POWER"), "VDD1": ("INOUT", "POWER"), "VSS2": ("INOUT", "GROUND"),
              "VSS1": ("INOUT", "GROUND"), "INP": ("INPUT", "SIGNAL"), "INN": ("INPUT", "SIGNAL"),
              "HOLD": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL")}


def comparator_lef(p: CalibrationParams, layout: ComparatorLayout | None = None) -> str:
    lay = layout or build_comparator(p)
    pins = {n: lef.Pin(*DIRECTIONS[n], [("met3", lay.pins[n])]) for n in PORTS}
    return lef.macro(p.name, lay.boundary, pins, lay.obstructions)
