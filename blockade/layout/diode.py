"""Junction diodes for ESD current: sky130_fd_pr__diode_pw2nd_05v5 (N+ fingers in the P-substrate,
anode = P+ tap) and sky130_fd_pr__diode_pd2nw_05v5 (P+ fingers in an N-well, cathode = N+ tap).

Fingers of the diode's own diffusion (marked with the diode layer, as `magic::gencell
sky130::sky130_fd_pr__diode_pw2nd_05v5` draws it) alternate with tap columns inside a tap ring of the
other terminal, so the current of every finger crosses to a tap on both sides. Both terminals are
contacted along their whole length with licon + mcon on the same pitch (li carries no lateral
current) and collected either by met1 combs (the diffusion fingers into a strap above the ring, the
tap columns into the ring's bottom met1 strip) or, for ESD current, by met1 + met2 stripes over
every finger and tap column that the caller lands on metal plates through via2.

These are 5 V diodes on the standard diffusion (not thick oxide): keep them out of hvi.
diode_geometry() gives the area and perimeter the netlist writes, the same numbers Magic extracts.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from blockade.layout import guard
from blockade.layout.primitives import (CONTACT_SPACE, LICON, Box, LayoutError, Shapes, bbox, cut_array, nm,
                                        snap_up, via1_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R

# Diffusion finger to the tap of the other implant: 0.34 um as the gencell draws it (its nsdm and the
# ring's psdm, each 0.125 around their diffusion, then stay 0.09 apart).
DIFF_TO_TAP = 340
# The fingers hang from one diffusion spine along their top ends, so the diode is one device (one
# extracted element): 24 separate finger diodes in parallel took the simulator 6x more Newton
# iterations in the ND-mode bench than the same area in one element (measured).
SPINE = 500
STRAP = 320                                   # met1 comb strap height: holds a via1 for the caller
KINDS = ("pw2nd", "pd2nw")


@dataclass(frozen=True)
class DiodeGeometry:
    fingers: int
    finger_w: float       # um
    finger_l: float       # um

    @property
    def pitch(self) -> int:
        """nm from finger to finger: the finger, a tap column and its spacing on both sides."""
        return nm(self.finger_w) + 2 * DIFF_TO_TAP + guard.TAP_RING_W

    @property
    def width(self) -> int:
        """nm across all fingers (the spine's length)."""
        return (self.fingers - 1) * self.pitch + nm(self.finger_w)

    @property
    def area(self) -> float:
        """um^2 of diode diffusion: the fingers and the spine."""
        return (self.fingers * nm(self.finger_w) * nm(self.finger_l) + self.width * SPINE) / 1e6

    @property
    def perim(self) -> float:
        """um of diode diffusion edge: the comb's outline (each gap between fingers adds its two sides)."""
        return (2 * (self.width + nm(self.finger_l) + SPINE) + 2 * (self.fingers - 1) * nm(self.finger_l)) / 1e3

    @property
    def contacts(self) -> int:
        """licon (= mcon) cuts on the fingers: the ESD current budget of the diffusion terminal."""
        per = len(cut_array(Box(0, 0, nm(self.finger_w), nm(self.finger_l)).grow(-nm(R.LICON_DIFF_ENC_DIR)),
                            LICON, CONTACT_SPACE))
        return per * self.fingers


def diode_geometry(fingers: int, finger_w: float, finger_l: float) -> DiodeGeometry:
    g = DiodeGeometry(fingers, finger_w, finger_l)
    if fingers < 1:
        raise LayoutError("a diode needs at least one finger")
    if nm(finger_w) < LICON + 2 * nm(R.LICON_DIFF_ENC_DIR) or nm(finger_l) < LICON + 2 * nm(R.LICON_DIFF_ENC_DIR):
        raise LayoutError(f"diode finger {finger_w} x {finger_l} um holds no contact")
    return g


@dataclass
class Diode:
    kind: str
    geometry: DiodeGeometry
    shapes: Shapes
    outer: Box              # outer edge of the tap ring
    finger_pad: Box | None  # met1 strap of the diffusion fingers (pw2nd: cathode; pd2nw: anode)
    tap_pad: Box | None     # met1 strip of the tap ring (pw2nd: anode; pd2nw: cathode)
    finger_stripes: list[Box] = field(default_factory=list)   # met1 + met2 over each finger
    tap_stripes: list[Box] = field(default_factory=list)      # met1 + met2 over each tap column

    @property
    def keepout(self) -> Box:
        return self.outer.grow(nm(R.NWELL_ENC_MV)) if self.kind == "pd2nw" else self.outer

    def moved(self, dx: int, dy: int) -> Diode:
        def mv(b):
            return None if b is None else b.moved(dx, dy)
        return Diode(self.kind, self.geometry, self.shapes.moved(dx, dy), self.outer.moved(dx, dy),
                     mv(self.finger_pad), mv(self.tap_pad), [b.moved(dx, dy) for b in self.finger_stripes],
                     [b.moved(dx, dy) for b in self.tap_stripes])

    def mirrored_y(self) -> Diode:
        def mr(b):
            return None if b is None else b.mirrored_y()
        return Diode(self.kind, self.geometry, self.shapes.mirrored_y(), self.outer.mirrored_y(),
                     mr(self.finger_pad), mr(self.tap_pad), [b.mirrored_y() for b in self.finger_stripes],
                     [b.mirrored_y() for b in self.tap_stripes])


def _contacted(sh: Shapes, region: Box, enc: int, net: str) -> Box:
    """licon + mcon column(s) over region, li over the cuts; returns the met1 stripe over them."""
    cuts = cut_array(region.grow(-enc), LICON, CONTACT_SPACE)
    if not cuts:
        raise LayoutError(f"no contact fits {region}")
    for c in cuts:
        sh.add(L.LICON, c, net)
        sh.add(L.MCON, c, net)
    span = Box(min(c.x0 for c in cuts), min(c.y0 for c in cuts), max(c.x1 for c in cuts), max(c.y1 for c in cuts))
    sh.add(L.LI, span.grow(0, nm(R.LI_LICON_ENC_DIR)), net)
    return span.grow(nm(R.M1_MCON_ENC), nm(R.M1_MCON_ENC_DIR))


def _stripe(sh: Shapes, under: Box, width: int, net: str) -> Box:
    """A met1 + met2 stripe of `width` centred over `under` (its contacts' met1), via1 all along."""
    x0 = under.cx - width // 2
    st = Box(snap_up(x0), under.y0, snap_up(x0) + width, under.y1)
    sh.add(L.MET1, st, net)
    sh.add(L.MET2, st, net)
    via1_array(sh, st, net)
    return st


def junction_diode(kind: str, g: DiodeGeometry, finger_net: str, tap_net: str,
                   stripe_w: float | None = None) -> Diode:
    """The diode with its fingers from y = 0 to finger_l, first finger at x = 0.

    stripe_w None: met1 combs into two pads (finger_pad above the ring, tap_pad its bottom strip).
    stripe_w given (um): every finger, every tap column and both ring sides get a met1 + met2 stripe
    of that width with via1 along it, for a caller that lands them on plates above (ESD current)."""
    if kind not in KINDS:
        raise LayoutError(f"diode kind {kind!r}: allowed {KINDS}")
    fw, fl = nm(g.finger_w), nm(g.finger_l)
    col = guard.TAP_RING_W
    pitch = g.pitch
    if stripe_w is not None and pitch // 2 - nm(stripe_w) < nm(R.M2_SPACE):
        raise LayoutError(f"diode stripes of {stripe_w} um do not fit the {pitch / 1000} um finger pitch")
    sh = Shapes()
    implant = L.NSDM if kind == "pw2nd" else L.PSDM
    contacts = []
    spine = Box(0, fl, g.width, fl + SPINE)
    for k in range(g.fingers):
        f = Box(k * pitch, 0, k * pitch + fw, fl)
        contacts.append(sh.add(L.MET1, _contacted(sh, f, nm(R.LICON_DIFF_ENC_DIR), finger_net), finger_net))
    # the fingers run into the spine (overlap, not abutment: one piece of diffusion for every tool)
    for part in [Box(k * pitch, 0, k * pitch + fw, spine.y1) for k in range(g.fingers)] + [spine]:
        sh.add(L.DIFF, part, finger_net)
        sh.add(L.DIODE, part)
        sh.add(implant, part.grow(nm(R.SDM_ENC)))
    inner = Box(-DIFF_TO_TAP, -DIFF_TO_TAP, g.width + DIFF_TO_TAP, spine.y1 + DIFF_TO_TAP)
    # tap columns between the fingers stop their spacing short of the spine
    columns = [Box(k * pitch + fw + DIFF_TO_TAP, inner.y0, k * pitch + fw + DIFF_TO_TAP + col, fl - DIFF_TO_TAP)
               for k in range(g.fingers - 1)]
    ring_kind = "p" if kind == "pw2nd" else "n"
    combs = stripe_w is None
    ring = guard.tap_ring(inner, ring_kind, tap_net, "bottom" if combs else None, columns)
    sh.extend(ring)
    outer = guard.ring_outer(inner)
    sides = [Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    taps = columns if combs else [sides[0]] + columns + [sides[1]]
    tap_metal = []
    for c in taps:      # mcon on every licon of the column (or ring side), met1 over them
        cuts = [b for b in ring.on(L.LICON) if c.x0 <= b.x0 and b.x1 <= c.x1 and c.y0 <= b.y0 and b.y1 <= c.y1]
        for b in cuts:
            sh.add(L.MCON, b, tap_net)
        tap_metal.append(Box(c.x0, min(b.y0 for b in cuts) - nm(R.M1_MCON_ENC_DIR), c.x1,
                             max(b.y1 for b in cuts) + nm(R.M1_MCON_ENC_DIR)))
    if not combs:
        w = nm(stripe_w)
        fs = [_stripe(sh, m, w, finger_net) for m in contacts]
        ts = [_stripe(sh, m, w, tap_net) for m in tap_metal]
        return Diode(kind, g, sh, outer.union(bbox(fs + ts)), None, None, fs, ts)
    (strip,) = list(ring.on(L.MET1))
    for m in tap_metal:          # columns down into the ring's bottom strip
        sh.add(L.MET1, Box(m.x0, strip.y0, m.x1, m.y1), tap_net)
    # diffusion fingers: met1 up across the ring's top side (no met1 there) into a strap above it
    top = inner.y1 + col + nm(R.M1_SPACE)
    pad = sh.add(L.MET1, Box(contacts[0].x0, top, contacts[-1].x1, top + STRAP), finger_net)
    for st in contacts:
        sh.add(L.MET1, Box(st.x0, st.y0, st.x1, pad.y0), finger_net)
    outer = Box(outer.x0, outer.y0, outer.x1, snap_up(pad.y1))
    return Diode(kind, g, sh, outer, pad, strip)
