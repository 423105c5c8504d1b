"""Layout (GDS) and abstract (LEF) of the RC-triggered rail clamp, drawn from plain layers.

Parts:
  detector        MOS cap with the xhigh_po serpentine above it, in one P+ ring;
  inverter chain  NMOS row in a P+ ring, PMOS row in an N+ ring inside an N-well, met2 tracks in
                  the band between the rows (+ the feedback cell of the planted fault);
  clamp NMOS      multi-finger NMOS in a continuous P+ ring, tap columns for latch-up.
Floorplans (ClampParams.clamp_rows):
  1 row, "stacked" (det spine | chain with the detector above it | clamp NMOS) when the clamp
    NMOS is tall enough for the detector's VSS ring side to stay under the VSS plate, else
    "side by side" (detector | det spine | chain | clamp NMOS), every part on the bottom edge;
    two met3 plates: VSS on the lower part, VDD on the upper part, split at the middle of the fingers.
  N rows, "folded": the same fingers in N rows (every other one mirrored, neighbours sharing a ring
    side), the detector and chain turned a quarter in a column on their left (_build_folded);
    N + 1 met3 plates, VSS and VDD in turn, split at the middle of each row.
The plates are the VDD/VSS pins. The clamp's drain stripes reach a VDD plate and its source stripes
a VSS plate through via2 along their own length, so each stripe carries at most about half of its
finger pair's current.

ESD current rule (the kit has no ESD metal or via rule, so this is an assumption, stated here):
  - Peak stress current PEAK_CURRENT = 1.33 A: 2 kV HBM into its 1.5 kOhm source.
  - Every conductor is held to J_ESD = 0.05 A/um^2 (5e6 A/cm^2) for the ~100-ns pulse. Thin-film
    AlCu and W plugs fuse near 1e8 A/cm^2 for 100-ns pulses (commonly quoted ESD design figure,
    not in the kit), so this keeps a 20x margin. Per um of width that is J_ESD x thickness,
    thickness from libs.tech/magic/sky130A.tech "height" lines: met1/met2 0.36 um -> 18 mA/um,
    met3 0.845 um -> 42 mA/um, li 0.10 um -> 5 mA/um (li carries no lateral ESD current here:
    every mcon sits on a licon).
  - Per cut, J_ESD x cut area: licon/mcon (0.17 um)^2 -> 1.4 mA, via1 (0.15 um)^2 -> 1.1 mA,
    via2 (0.20 um)^2 -> 2.0 mA.
  - The clamp current is taken as shared evenly by the fingers. `esd_budget` checks each
    source/drain stripe (metal width, licon, via1 and via2 counts) against these numbers.
  - Not checked here: lateral current in the met3 plates, which the tile's power straps must
    pick up over the plate (the plates are the pins).
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from blockade.clamp.netlist import inverter_fingers
from blockade.clamp.params import ClampParams
from blockade.layout import guard, lef, mosfet, resistor
from blockade.layout.guard import TAP_RING_W
from blockade.layout.mosfet import BAR_LICON, MosSpec
from blockade.layout.primitives import (LICON, VIA1_PAD, VIA2, Box, LayoutError, Shapes, bbox, nm,
                                        pin, snap_down, snap_up, um, via1_array, via2_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R

PEAK_CURRENT = 1.33                        # A, 2 kV HBM / 1.5 kOhm
J_ESD = 0.05                               # A/um^2 (5e6 A/cm^2), see module docstring
CUT_CURRENT = {name: J_ESD * side ** 2 for name, side in
               (("licon", R.LICON_W), ("mcon", R.MCON_W), ("via1", R.VIA1_W), ("via2", R.VIA2_W))}


def metal_current_per_um(layer: str) -> float:
    """A per um of width that `layer` may carry during the stress pulse."""
    return J_ESD * R.THICKNESS[layer]


MARGIN = nm(0.5)             # boundary to the outermost tap ring (hvi/N-well stay inside)
GAP = nm(1.0)                # ring to ring between parts: >= 0.76 tap-to-tap and a met1 route
PLATE_GAP = nm(0.5)          # between the VSS and VDD met3 plates (>= met3.3d 0.4)
PLATE_INSET = nm(0.2)        # plates stay half a met3 spacing inside the boundary
TRACK = VIA1_PAD             # met2 track width (holds a via1 with 0.085 enclosure)
TRACK_SPACE = nm(R.M2_SPACE)
LU_GROUP = 22.0              # um: widest diffusion between tap columns (latch-up reach 15 um)
LU_TALL = 24.0               # um: fingers up to this wide are all within reach of the ring's long sides
assert LU_GROUP / 2 + 1.0 < R.LATCHUP_REACH and LU_TALL / 2 + 1.5 < R.LATCHUP_REACH
assert PLATE_GAP >= nm(R.M3_WIDE_SPACE)
STRAP_W = VIA1_PAD           # met1 gate straps and drain risers of the control circuits
PAD_HALF = STRAP_W // 2
# Low-resistance drive of the clamp gate (measured on the R+C view, 2 kV HBM: the li gate bars of
# the inverters, the narrow gate route and the chain's VDD feed each delayed the clamp's turn-on
# enough to lift the rail peak by 0.3 to 0.5 V):
BAR_STRAP_W = nm(0.6)        # met2 strap along every inverter gate bar, via1 to a pad over each source
T0_W = nm(1.0)               # the chain's output track (det, inv1, inv2, gate) on met2
RISER_W = nm(2.0)            # gate jog and chain VDD riser, met1 + met2, in the column left of the array
RISER_CLEAR = nm(0.3)        # riser to the rings' metal on both sides
VDD_BUS_W = nm(2.0)          # met2 bus over the chain's VDD ring strip
GATE_STRAP_W = nm(1.5)       # met1 + met2 strap under the clamp NMOS gate bar


@dataclass
class Part:
    """A placed-later piece of the clamp: shapes in its own frame and named boxes."""
    shapes: Shapes
    outer: Box                     # tap-ring outer box (what neighbours keep their distance from)
    boxes: dict[str, Box] = field(default_factory=dict)
    lists: dict[str, list[Box]] = field(default_factory=dict)
    meta: dict = field(default_factory=dict)       # position-free facts

    def moved(self, dx: int, dy: int) -> Part:
        return self._mapped(lambda b: b.moved(dx, dy), lambda x, y: (x + dx, y + dy))

    def mirrored_y(self) -> Part:
        """Mirror about y = 0."""
        return self._mapped(Box.mirrored_y, lambda x, y: (x, -y))

    def turned(self) -> Part:
        """A quarter turn clockwise about the origin: (x, y) -> (y, -x)."""
        return self._mapped(lambda b: Box(b.y0, -b.x1, b.y1, -b.x0), lambda x, y: (y, -x))

    def _mapped(self, box_map, point_map) -> Part:
        sh = Shapes([replace(s, box=box_map(s.box)) for s in self.shapes.items],
                    [(lay, t, *point_map(x, y)) for lay, t, x, y in self.shapes.labels])
        return Part(sh, box_map(self.outer), {k: box_map(b) for k, b in self.boxes.items()},
                    {k: [box_map(b) for b in v] for k, v in self.lists.items()}, self.meta)


@dataclass
class StripeBudget:
    role: str
    current: float                 # A this stripe carries at its worst point
    width_needed: float            # um of met1+met2 stripe
    width: float
    licons: int
    licons_needed: int
    via1: int
    via1_needed: int
    via2: int
    via2_needed: int

    @property
    def ok(self) -> bool:
        return (self.width >= self.width_needed - 1e-9 and self.licons >= self.licons_needed
                and self.via1 >= self.via1_needed and self.via2 >= self.via2_needed)


@dataclass
class ClampLayout:
    params: ClampParams
    library: gdstk.Library
    cell: gdstk.Cell
    boundary: Box
    pins: dict[str, Box]           # the largest plate of each net
    obstructions: dict[str, Box]
    part_areas: dict[str, float]   # um^2 of each part's ring outline
    budget: list[StripeBudget]
    floorplan: str                 # "stacked" (detector over the chain), "side by side" or "folded in N rows"
    plates: dict[str, list[Box]] = field(default_factory=dict)   # every met3 plate (pin) of each net

    @property
    def area_um2(self) -> float:
        return self.boundary.area_um2

    def write_gds(self, path: str | Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))
        return path


# ---------------------------------------------------------------- clamp NMOS array

def clamp_stripe_width(p: ClampParams, finger_w: float) -> int:
    """met1 (= met2) stripe width, nm, for the worst stripe: a drain between two fingers carries
    2/fingers of the peak current, of which the part collected below the VDD plate (half the
    finger plus half the plate gap) flows along the stripe."""
    share = 2.0 * PEAK_CURRENT / p.clamp_fingers
    frac = min(1.0, 0.5 + um(PLATE_GAP) / 2 / finger_w)
    width = share * frac / (metal_current_per_um("met1") + metal_current_per_um("met2"))
    # ... and wide enough for the via columns: via1 along the whole finger, via2 along the half
    # under the stripe's own plate.
    for cut, space, enc, length in ((R.VIA1_W, R.VIA1_SPACE, R.VIA1_ENC, finger_w),
                                    (R.VIA2_W, R.VIA2_SPACE, R.VIA2_ENC, finger_w / 2 - um(PLATE_GAP))):
        name = "via1" if cut == R.VIA1_W else "via2"
        rows = max(1, int((length - 2 * enc + space) // (cut + space)))
        cols = math.ceil(share / CUT_CURRENT[name] / rows)
        width = max(width, cols * (cut + space) - space + 2 * enc)
    return max(mosfet.STRIPE_MIN, snap_up(math.ceil(width * 1000 / 10) * 10))


def clamp_array(p: ClampParams, finger_w: float, fingers: int) -> Part:
    """`fingers` of the clamp NMOS in one row (the stripes are sized for the whole device's share)."""
    l = nm(p.clamp_l)
    stripe = clamp_stripe_width(p, finger_w)
    if finger_w > LU_TALL:
        # Tall fingers rely on the tap columns alone: a two-finger group (S D S) must stay within
        # LU_GROUP, which caps the stripe; esd_budget then reports the shortfall, if any.
        sd_max = snap_down((nm(LU_GROUP) - 2 * l) // 3)
        stripe = min(stripe, sd_max + l - nm(R.M1_WIDE_SPACE))
    wide = stripe > nm(R.WIDE_METAL)
    space = nm(R.M1_WIDE_SPACE) if wide else nm(R.M1_SPACE)
    pitch = max(l + mosfet.SD_MIN, stripe + space)
    sd = pitch - l
    groups = mosfet.split_groups(fingers, p.clamp_l, um(sd), LU_GROUP, even=True)
    # Wide (> 3 um) stripes need 0.28 um to other met1: the gate then leaves from a pad left of
    # the first stripe instead of a strap under all of them.
    ext = snap_up(max(0, stripe - sd) // 2 + nm(R.M1_WIDE_SPACE) + STRAP_W) if wide else 0
    spec = MosSpec("n", finger_w, p.clamp_l, groups, um(sd), um(stripe), 2, bar_ext_left=um(ext),
                   nets=("VSS", "VDD", "gate"))
    m = mosfet.mos_array(spec, TAP_RING_W)
    sh = m.shapes
    y0, y1 = BAR_LICON[0] - (STRAP_W - LICON) // 2, BAR_LICON[1] + (STRAP_W - LICON) // 2
    contacts = m.bar_contacts[:1] if wide else m.bar_contacts
    for c in contacts:
        sh.add(L.MCON, c, "gate")
    if not wide:       # a wide met1 + met2 strap under the whole bar (nothing else runs below it)
        y0 = y1 - GATE_STRAP_W
    strap = sh.add(L.MET1, Box(contacts[0].x0 - (STRAP_W - LICON) // 2, y0,
                               contacts[-1].x1 + (STRAP_W - LICON) // 2, y1), "gate")
    if not wide:
        sh.add(L.MET2, strap, "gate")
        via1_array(sh, Box(strap.x0, strap.y0, strap.x1, y1 - STRAP_W - nm(R.VIA1_SPACE)), "gate")
    inner = guard.ring_inner(sh, "p", "bottom", "VSS")
    cols = [Box(x0, 0, x1, inner.y1) for x0, x1 in m.columns]
    sh.extend(guard.tap_ring(inner, "p", "VSS", "bottom", cols))
    part = Part(sh, guard.ring_outer(inner), {"gate_strap": strap, "diff": bbox(m.diffs)})
    part.lists["sd_stripes"] = [s.stripe for s in m.sds]
    part.lists["sd_diffs"] = [s.diff for s in m.sds]
    part.lists["supply_vss"] = list(sh.on(L.MET1, "supply"))
    adjacent = []                      # gates next to each source/drain: 1 at a group end, else 2
    for g in groups:
        adjacent += [1] + [2] * (g - 1) + [1]
    part.meta["sd"] = [(s.role, s.contacts, a) for s, a in zip(m.sds, adjacent)]
    return part


# ---------------------------------------------------------------- detector column

def detector_column(p: ClampParams, exits_left: bool) -> Part:
    """MOS cap (gate bar on top) with the xhigh_po serpentine above it, in one P+ ring. The det
    node (cap gate pad, resistor end "b") leaves on the left or right; the VDD end "a" of the
    resistor is on its top segment."""
    cw = nm(p.c_w)
    groups = mosfet.split_groups(p.c_fingers, p.c_l, um(mosfet.SD_MIN), LU_GROUP)
    cap = mosfet.mos_array(MosSpec("n", p.c_w, p.c_l, groups, um(mosfet.SD_MIN), um(STRAP_W), 1,
                                   nets=("VSS", "VSS", "det")), TAP_RING_W)
    sh = cap.shapes.mirrored_y().moved(0, cw)               # gate bar on top
    contact = cap.bar_contacts[0 if exits_left else -1].mirrored_y().moved(0, cw)
    sh.add(L.MCON, contact, "det")
    cap_pad = sh.add(L.MET1, contact.grow((STRAP_W - LICON) // 2), "det")
    cap_inner = guard.ring_inner(sh, "p", "bottom", "VSS")
    res = resistor.serpentine(p.r_width, p.r_segment_length, p.r_segments, ("VDD", "det"),
                              b_on_right=not exits_left)
    bar_top = max(b.y1 for b in sh.on(L.POLY))
    # poly.9 (0.48) plus room for both npc: the resistor sits this far above the cap's gate bar
    lift = bar_top + nm(R.RES_TO_POLY) + nm(0.2) - res.shapes.bbox(L.POLY).y0
    rsh = res.shapes.moved(0, lift)
    res_inner = guard.ring_inner(rsh, "p", "bottom", "VSS", keep={L.POLY: resistor.TAP_CLEARANCE})
    sh.extend(rsh)
    inner = cap_inner.union(res_inner)
    cols = [Box(x0, inner.y0, x1, cw) for x0, x1 in cap.columns]
    # When the resistor makes the ring wider than the cap, a column closes the cap's right end
    # so that its last source/drain stays within the latch-up reach.
    end = cap.diffs[-1].x1 + mosfet.diff_to_tap("n")
    if inner.x1 - end > 2 * TAP_RING_W:
        cols.append(Box(end, inner.y0, end + TAP_RING_W, cw))
    ring = guard.tap_ring(inner, "p", "VSS", "bottom", cols)
    sh.extend(ring)
    # Cap source/drain stripes (all VSS) down into the ring's met1.
    for s in cap.sds:
        st = s.stripe.mirrored_y().moved(0, cw)
        sh.add(L.MET1, Box(st.x0, inner.y0 - TAP_RING_W, st.x1, st.y1), "VSS")
    part = Part(sh, guard.ring_outer(inner))
    part.boxes["cap_pad"] = cap_pad
    part.boxes["res_a"] = res.a_pad.moved(0, lift)
    part.boxes["res_b"] = res.b_pad.moved(0, lift)
    part.lists["supply_vss"] = list(ring.on(L.MET1, "supply"))
    return part


# ---------------------------------------------------------------- inverter chain

@dataclass
class _Cell:
    n: mosfet.Mos
    p: mosfet.Mos
    kind: str                          # "stage" or "feedback"
    inp: str
    out: str
    x: int = 0


def _cmos_pair(p: ClampParams, wn: float, wp: float, nets_n: tuple[str, str, str],
               nets_p: tuple[str, str, str]) -> tuple[mosfet.Mos, mosfet.Mos]:
    """NMOS and PMOS of one chain cell with the netlist's finger split (inverter_fingers); both share
    the finger groups, so the PMOS drains sit right above the NMOS drains. nets: (source, drain, gate)."""
    sd = um(mosfet.SD_MIN)
    nf, wn_f, wp_f = inverter_fingers(wn, wp)
    groups = mosfet.split_groups(nf, p.inv_l, sd, LU_GROUP)
    n = mosfet.mos_array(MosSpec("n", wn_f, p.inv_l, groups, sd, um(STRAP_W), 1, nets=nets_n), TAP_RING_W)
    pm = mosfet.mos_array(MosSpec("p", wp_f, p.inv_l, groups, sd, um(STRAP_W), 1,
                                  group_gap=um(mosfet.min_group_gap(n.spec, TAP_RING_W)), nets=nets_p),
                          TAP_RING_W)
    return n, pm


def _chain_cells(p: ClampParams) -> list[_Cell]:
    cells = []
    inp = "det"
    for k, (wn, wp) in enumerate(p.stage_widths(), start=1):
        out = "gate" if k == p.inv_stages else f"inv{k}"
        n, pm = _cmos_pair(p, wn, wp, ("VSS", out, inp), ("VDD", out, inp))
        cells.append(_Cell(n, pm, "stage", inp, out))
        inp = out
    if p.fault_feedback:
        if p.inv_stages < 3:
            raise LayoutError("fault_feedback needs inv_stages >= 3")
        n, pm = _cmos_pair(p, p.fault_fb_wn, p.fault_fb_wp, ("VSS", "inv2", "gate"), ("VDD", "inv1", "inv2"))
        cells.append(_Cell(n, pm, "feedback", "", ""))
    return cells


def _pad_on(contact: Box) -> Box:
    return contact.grow((STRAP_W - LICON) // 2)


def _bar_strap(sh: Shapes, contacts: list[Box], sources: list[Box], span: tuple[int, int], net: str) -> None:
    """A met2 strap along an inverter's gate bar (y in span), tied by via1 to a met1 pad on the bar
    contact over each source (the drain risers cross the bar between them): the li bar alone
    (12.8 ohm/sq) fed from one end was most of the chain's delay on the R+C view. The first
    contact's pad (the input strap's) already carries mcon and met1."""
    pads = []
    for s in sources:
        k = min(range(len(contacts)), key=lambda i: abs(contacts[i].cx - s.cx))
        pad = _pad_on(contacts[k])
        if k:
            sh.add(L.MCON, contacts[k], net)
            sh.add(L.MET1, pad, net)
        via1_array(sh, pad, net)
        pads.append(pad)
    sh.add(L.MET2, Box(min(b.x0 for b in pads), span[0], max(b.x1 for b in pads), span[1]), net)


def inverter_chain(p: ClampParams) -> Part:
    cells = _chain_cells(p)
    sh = Shapes()
    nrow, prow = [], []
    for c in cells:                                   # NMOS mirrored: bar on top, diffusion from y = 0
        nrow.append(c.n.shapes.mirrored_y().moved(0, nm(c.n.spec.w)))
        prow.append(c.p.shapes)
    keep_n = [guard.ring_inner(s, "p", "bottom", "VSS") for s in nrow]
    keep_p = [guard.ring_inner(s, "n", "top", "VDD") for s in prow]
    # x placement: a shared tap column (separator) between cells in both rows
    x = 0
    seps = []
    for i, c in enumerate(cells):
        left = min(keep_n[i].x0, keep_p[i].x0)
        right = max(keep_n[i].x1, keep_p[i].x1)
        if i:
            seps.append((x, x + TAP_RING_W))
            x += TAP_RING_W
        c.x = x - left
        x = c.x + right
    x_first = cells[0].x + min(keep_n[0].x0, keep_p[0].x0)
    # y placement of the PMOS row: rings apart by the tap-to-tap rule and a band for the tracks
    n_inner = Box(x_first, min(k.y0 for k in keep_n), x, max(k.y1 for k in keep_n))
    names = ("T0", "T2", "T1") if p.fault_feedback else ("T0",)
    widths = {"T0": T0_W, "T1": TRACK, "T2": TRACK}
    band_need = sum(widths[n] for n in names) + (len(names) + 1) * TRACK_SPACE
    # the bar straps (met2) reach from the bar pads into the band
    n_strap_top = max(nm(c.n.spec.w) - BAR_LICON[0] + PAD_HALF - LICON // 2 for c in cells) + BAR_STRAP_W - STRAP_W
    p_pad_bot = BAR_LICON[0] - (STRAP_W - LICON) // 2          # relative to the PMOS diffusion bottom
    p_strap_bot = p_pad_bot - (BAR_STRAP_W - STRAP_W)
    y_p = max(n_inner.y1 + 2 * TAP_RING_W + nm(R.WELL_DIFF_TO_PTAP) - min(k.y0 for k in keep_p),
              n_strap_top + band_need - p_strap_bot)
    y_p = snap_up(y_p)
    p_inner = Box(x_first, y_p + min(k.y0 for k in keep_p), x, y_p + max(k.y1 for k in keep_p))
    tracks = {}
    ty = n_strap_top + TRACK_SPACE
    for name in names:
        tracks[name] = (ty, ty + widths[name])
        ty += widths[name] + TRACK_SPACE

    def track_box(name: str, xa: int, xb: int) -> Box:
        return Box(min(xa, xb), tracks[name][0], max(xa, xb), tracks[name][1])

    def via_at(name: str, strap: Box) -> None:
        b = Box(strap.x0, tracks[name][0], strap.x1, tracks[name][1])
        via1_array(sh, b)

    n_cols, p_cols = [], []
    info: dict[str, Box] = {}
    first_drain: dict[str, int] = {}
    for c, ns, ps in zip(cells, nrow, prow):
        sh.extend(ns.moved(c.x, 0))
        sh.extend(ps.moved(c.x, y_p))
        wn = nm(c.n.spec.w)
        n_cols += [Box(c.x + a, n_inner.y0, c.x + b, wn) for a, b in c.n.columns]
        p_cols += [Box(c.x + a, y_p, c.x + b, p_inner.y1) for a, b in c.p.columns]
        n_contact = c.n.bar_contacts[0].mirrored_y().moved(c.x, wn)
        p_contact = c.p.bar_contacts[0].moved(c.x, y_p)
        n_pad, p_pad = _pad_on(n_contact), _pad_on(p_contact)
        n_sd = [(s.role, s.stripe.mirrored_y().moved(c.x, wn)) for s in c.n.sds]
        p_sd = [(s.role, s.stripe.moved(c.x, y_p)) for s in c.p.sds]
        sh.add(L.MCON, n_contact)
        sh.add(L.MCON, p_contact)
        for (role, ns_), (_, ps_) in zip(n_sd, p_sd):
            if role == "S":      # sources into the rings' supply strips
                sh.add(L.MET1, Box(ns_.x0, n_inner.y0 - TAP_RING_W, ns_.x1, ns_.y1), "VSS")
                sh.add(L.MET1, Box(ps_.x0, ps_.y0, ps_.x1, p_inner.y1 + TAP_RING_W), "VDD")
        drains = [(ns_, ps_) for (role, ns_), (_, ps_) in zip(n_sd, p_sd) if role == "D"]
        if c.kind == "stage":
            strap = sh.add(L.MET1, n_pad.union(p_pad), c.inp)
            info[f"in_{c.inp}"] = strap
            via_at("T0", strap)
            n_bar = [b.mirrored_y().moved(c.x, wn) for b in c.n.bar_contacts]
            p_bar = [b.moved(c.x, y_p) for b in c.p.bar_contacts]
            sources = [ns_ for role, ns_ in n_sd if role == "S"]
            _bar_strap(sh, n_bar, sources, (n_pad.y0, n_strap_top), c.inp)
            _bar_strap(sh, p_bar, sources, (y_p + p_strap_bot, p_pad.y1), c.inp)
            for ns_, ps_ in drains:
                riser = sh.add(L.MET1, Box(ns_.x0, ns_.y0, ns_.x1, ps_.y1), c.out)
                via_at("T0", riser)
                if p.fault_feedback and c.out in ("inv1", "inv2"):
                    via_at("T1" if c.out == "inv1" else "T2", riser)
            first_drain[c.out] = drains[0][0].x0
        else:                # feedback cell: MNFB gate=gate drain=inv2, MPFB gate=inv2 drain=inv1
            ng = sh.add(L.MET1, Box(n_pad.x0, n_pad.y0, n_pad.x1, tracks["T0"][1]), "gate")
            pg = sh.add(L.MET1, Box(p_pad.x0, tracks["T2"][0], p_pad.x1, p_pad.y1), "inv2")
            via_at("T0", ng)
            via_at("T2", pg)
            inv1, inv2 = [], [pg]
            for nd, pd in drains:
                inv2.append(sh.add(L.MET1, Box(nd.x0, nd.y0, nd.x1, tracks["T2"][1]), "inv2"))
                inv1.append(sh.add(L.MET1, Box(pd.x0, tracks["T1"][0], pd.x1, pd.y1), "inv1"))
                via_at("T2", inv2[-1])
                via_at("T1", inv1[-1])
            info["fb_inv1"] = Box(min(b.x0 for b in inv1), 0, max(b.x1 for b in inv1), 0)
            info["fb_inv2"] = Box(min(b.x0 for b in inv2), 0, max(b.x1 for b in inv2), 0)
    # output tracks: stage k's drains to stage k+1's input strap
    stage_cells = [c for c in cells if c.kind == "stage"]
    for a, b in zip(stage_cells, stage_cells[1:]):
        sh.add(L.MET2, track_box("T0", first_drain[a.out], info[f"in_{b.inp}"].x1), a.out)
    if p.fault_feedback:
        sh.add(L.MET2, track_box("T1", first_drain["inv1"], info["fb_inv1"].x1), "inv1")
        sh.add(L.MET2, track_box("T2", first_drain["inv2"], info["fb_inv2"].x1), "inv2")
    # rings: separators are tap columns across the whole row
    n_cols += [Box(a, n_inner.y0, b, n_inner.y1) for a, b in seps]
    p_cols += [Box(a, p_inner.y0, b, p_inner.y1) for a, b in seps]
    n_ring = guard.tap_ring(n_inner, "p", "VSS", "bottom", n_cols)
    p_ring = guard.tap_ring(p_inner, "n", "VDD", "top", p_cols)
    sh.extend(n_ring)
    sh.extend(p_ring)
    # VDD feed of the PMOS row: a met2 bus over the ring's top strip (via1 all along), which the
    # assembly extends to its riser
    (vdd_strip,) = p_ring.on(L.MET1, "supply")
    bus = sh.add(L.MET2, Box(vdd_strip.x0, vdd_strip.y0, vdd_strip.x1, vdd_strip.y0 + VDD_BUS_W), "VDD")
    via1_array(sh, vdd_strip, "VDD")
    part = Part(sh, guard.ring_outer(n_inner).union(guard.ring_outer(p_inner)).union(bus))
    part.boxes["vdd_bus"] = bus
    part.boxes["det_in"] = info["in_det"]
    part.boxes["gate_from"] = Box(first_drain["gate"], tracks["T0"][0], first_drain["gate"], tracks["T0"][1])
    part.boxes["T0"] = Box(0, tracks["T0"][0], 0, tracks["T0"][1])
    part.lists["supply_vss"] = list(n_ring.on(L.MET1, "supply"))
    part.lists["supply_vdd"] = list(p_ring.on(L.MET1, "supply"))
    part.boxes.update({f"label_{k[3:]}": info[k] for k in info if k.startswith("in_")})
    return part


# ---------------------------------------------------------------- assembly

def _stack_to_plate(sh: Shapes, m1: Box, lo: int, hi: int, net: str) -> None:
    """Connect a met1 box to the met3 plate spanning y in [lo, hi]: a met1 riser up into the
    plate's range (at least 0.5 um of it), then via1 + met2 + via2 where riser and plate overlap."""
    riser = Box(m1.x0, m1.y0, max(m1.x1, m1.x0 + VIA1_PAD), m1.y1)
    if min(m1.y1, hi) - max(m1.y0, lo) < TAP_RING_W:
        riser = Box(riser.x0, riser.y0, riser.x1, max(riser.y1, max(lo, m1.y0) + nm(0.5)))
    if riser != m1:
        sh.add(L.MET1, riser, net)
    region = Box(riser.x0, max(riser.y0, lo), riser.x1, min(riser.y1, hi - nm(0.1)))
    sh.add(L.MET2, region, net)
    via1_array(sh, region, net)
    _via2_narrow(sh, region, net)


def _via2_narrow(sh: Shapes, region: Box, net: str) -> int:
    """via2 in a met2 strip that may be narrow: less met2 across it (via2.4: 0.04), 0.085 along it."""
    def enc(size: int) -> int:
        return max(nm(R.VIA2_M2_ENC), min(nm(R.VIA2_ENC), snap_down((size - VIA2) // 2)))
    ex, ey = enc(region.w), enc(region.h)
    if min(ex, ey) < nm(R.VIA2_ENC) and max(ex, ey) < nm(R.VIA2_ENC):
        raise LayoutError(f"no room for via2 in {region}")
    return via2_array(sh, region, net, enc=(ex, ey))


def _overlap_y(b: Box, lo: int, hi: int) -> Box | None:
    y0, y1 = max(b.y0, lo), min(b.y1, hi)
    return Box(b.x0, y0, b.x1, y1) if y1 > y0 else None


def _vertical(sh: Shapes, xc: int, ya: int, yb: int, net: str) -> Box:
    return sh.add(L.MET1, Box(xc - STRAP_W // 2, min(ya, yb), xc - STRAP_W // 2 + STRAP_W, max(ya, yb)), net)


def _wire_detector(sh: Shapes, det: Part, chain: Part, spine_x: int) -> Box:
    """det: the cap gate and the resistor end to a met1 spine beside the detector, then the chain's
    T0 track (met2) to the first inverter's input strap. Returns the spine."""
    t0 = chain.boxes["T0"]
    ends = [det.boxes["cap_pad"], det.boxes["res_b"], Box(0, t0.y0, 0, t0.y1)]
    spine = _vertical(sh, spine_x, min(b.y0 for b in ends), max(b.y1 for b in ends), "det")
    for pad in (det.boxes["cap_pad"], det.boxes["res_b"]):
        sh.add(L.MET1, Box(min(pad.x0, spine.x0), pad.y0, max(pad.x1, spine.x1), pad.y1), "det")
    sh.add(L.MET2, Box(min(spine.x0, chain.boxes["det_in"].x0), t0.y0,
                       max(spine.x1, chain.boxes["det_in"].x1), t0.y1), "det")
    via1_array(sh, Box(spine.x0, t0.y0, spine.x1, t0.y1), "det")
    return spine


def _net_labels(sh: Shapes, chain: Part, **more: Box) -> None:
    """Net names for extraction (labels, not ports) on the inverter inputs, det and gate."""
    names = {k[6:]: b for k, b in chain.boxes.items() if k.startswith("label_")}
    names.update(more)
    for net, b in names.items():
        sh.label(L.LABEL["met1"], net, b.cx, b.cy)


def _stripes_to_plates(sh: Shapes, stripes: list[tuple[str, Box]], plates: list[tuple[str, Box]]) -> None:
    """Each clamp source (drain) stripe into the VSS (VDD) plates it runs under, via2 along it."""
    for role, st in stripes:
        net = "VDD" if role == "D" else "VSS"
        for pnet, pb in plates:
            region = _overlap_y(st, pb.y0, pb.y1) if pnet == net else None
            if region is not None:
                via2_array(sh, region, net, enc=(nm(R.VIA2_M2_ENC), nm(R.VIA2_ENC)))


def build_clamp(p: ClampParams, layout_clamp_finger_w: float | None = None) -> ClampLayout:
    """The clamp of parameter set `p`. layout_clamp_finger_w draws the clamp NMOS fingers at
    another width than the netlist's (a planted fault that LVS must report)."""
    finger_w = layout_clamp_finger_w or p.clamp_finger_w
    return _build_folded(p, finger_w) if p.clamp_rows > 1 else _build_flat(p, finger_w)


def _build_flat(p: ClampParams, finger_w: float) -> ClampLayout:
    """One row of clamp fingers, the control parts on its left (stacked or side by side)."""
    arr = clamp_array(p, finger_w, p.clamp_fingers)
    chain = inverter_chain(p)
    arr = arr.moved(0, MARGIN - arr.outer.y0)
    y_split = arr.boxes["diff"].cy
    vss_top, vdd_bot = y_split - PLATE_GAP // 2, y_split + PLATE_GAP // 2
    det = detector_column(p, exits_left=True)
    # Stacked floorplan (spine | chain with the detector above it | array) when the detector's
    # VSS ring side still lies under the VSS plate; else side by side (detector | spine | chain).
    stacked = chain.outer.h + GAP + TAP_RING_W + MARGIN <= vss_top - nm(0.1)
    sh = Shapes()
    if stacked:
        col_x0 = MARGIN + GAP
        chain = chain.moved(col_x0 - chain.outer.x0, MARGIN - chain.outer.y0)
        det = det.moved(col_x0 - det.outer.x0, chain.outer.y1 + GAP - det.outer.y0)
        spine_x = MARGIN + GAP // 2
        right = max(chain.outer.x1, det.outer.x1)
    else:
        det = detector_column(p, exits_left=False)
        det = det.moved(MARGIN - det.outer.x0, MARGIN - det.outer.y0)
        chain = chain.moved(det.outer.x1 + GAP - chain.outer.x0, MARGIN - chain.outer.y0)
        spine_x = det.outer.x1 + GAP // 2
        right = chain.outer.x1
    col = max(GAP, RISER_W + 2 * RISER_CLEAR)        # the riser column between the chain and the array
    arr = arr.moved(right + col - arr.outer.x0, 0)
    for part in (det, chain, arr):
        sh.extend(part.shapes)
    top = max(det.outer.y1, chain.outer.y1, arr.outer.y1, vdd_bot + nm(0.5))
    W, H = arr.outer.x1 + MARGIN, top + MARGIN
    t0 = chain.boxes["T0"]

    def riser(ya: int, yb: int, net: str) -> Box:
        """met1 + met2 in the column, via1 all along."""
        b = Box(right + RISER_CLEAR, ya, right + RISER_CLEAR + RISER_W, yb)
        sh.add(L.MET1, b, net)
        sh.add(L.MET2, b, net)
        via1_array(sh, b, net)
        return b

    spine = _wire_detector(sh, det, chain, spine_x)
    # gate: last stage's T0 track to a jog in the column, into the gate strap.
    g = arr.boxes["gate_strap"]
    jog = riser(g.y0, t0.y1, "gate")
    for layer in (L.MET1, L.MET2):
        sh.add(layer, Box(jog.x1, g.y0, g.x0, g.y1), "gate")
    sh.add(L.MET2, Box(chain.boxes["gate_from"].x0, t0.y0, jog.x0, t0.y1), "gate")
    # VDD of the chain: its bus (and ring strip) to a riser in the column up into the VDD plate
    bus = chain.boxes["vdd_bus"]
    (strip,) = chain.lists["supply_vdd"]
    sh.add(L.MET1, Box(strip.x1, strip.y0, jog.x0, strip.y1), "VDD")
    sh.add(L.MET2, Box(bus.x1, bus.y0, jog.x0, bus.y1), "VDD")
    up = riser(bus.y0, max(bus.y1, vdd_bot + nm(1.0)), "VDD")
    via2_array(sh, Box(up.x0, max(up.y0, vdd_bot), up.x1, up.y1), "VDD")
    _net_labels(sh, chain, det=spine, gate=jog)
    # supplies: ring strips and the clamp stripes into the plates
    for strip in det.lists["supply_vss"] + chain.lists["supply_vss"] + arr.lists["supply_vss"]:
        _stack_to_plate(sh, strip, 0, vss_top, "VSS")
    _stack_to_plate(sh, det.boxes["res_a"], vdd_bot, H, "VDD")
    plates = [("VSS", Box(PLATE_INSET, PLATE_INSET, W - PLATE_INSET, vss_top)),
              ("VDD", Box(PLATE_INSET, vdd_bot, W - PLATE_INSET, H - PLATE_INSET))]
    stripe_top = H - MARGIN
    stripes = []
    for (role, _, _), st in zip(arr.meta["sd"], arr.lists["sd_stripes"]):
        if role == "D" and stripe_top > st.y1:     # drains up to the top edge, under the whole VDD plate
            ext = Box(st.x0, st.y1, st.x1, stripe_top)
            sh.add(L.MET1, ext, "VDD")
            sh.add(L.MET2, ext, "VDD")
            via1_array(sh, ext, "VDD")
            st = st.union(ext)
        stripes.append((role, st))
    _stripes_to_plates(sh, stripes, plates)
    areas = {"detector (R + MOS cap)": det.outer.area_um2, "inverter chain": chain.outer.area_um2,
             "clamp NMOS": arr.outer.area_um2}
    return _finish(p, sh, W, H, plates, [arr], [(0, H)], areas, "stacked" if stacked else "side by side")


def _control_block(p: ClampParams) -> Part:
    """Detector | spine | chain side by side, wired, in their own frame (turned a quarter for the
    folded floorplan). The gate leaves the last stage on T0 beyond the chain's right end; VSS is a
    met2 strap along both rings' bottom strips; VDD is the chain's bus, joined by a met2 route to the
    resistor's VDD end."""
    det = detector_column(p, exits_left=False)
    det = det.moved(-det.outer.x0, -det.outer.y0)
    chain = inverter_chain(p)
    chain = chain.moved(det.outer.x1 + GAP - chain.outer.x0, -chain.outer.y0)
    sh = Shapes()
    sh.extend(det.shapes)
    sh.extend(chain.shapes)
    spine = _wire_detector(sh, det, chain, det.outer.x1 + GAP // 2)
    _net_labels(sh, chain, det=spine)
    t0 = chain.boxes["T0"]
    exit_x = chain.outer.x1 + nm(0.3) + T0_W
    sh.add(L.MET2, Box(chain.boxes["gate_from"].x0, t0.y0, exit_x, t0.y1), "gate")
    strips = det.lists["supply_vss"] + chain.lists["supply_vss"]
    lo, hi = max(s.y0 for s in strips), min(s.y1 for s in strips)
    bridge = sh.add(L.MET2, Box(min(s.x0 for s in strips), lo, max(s.x1 for s in strips), hi), "VSS")
    for s in strips:
        via1_array(sh, Box(s.x0, lo, s.x1, hi), "VSS")
    a, bus = det.boxes["res_a"], chain.boxes["vdd_bus"]
    pad = sh.add(L.MET1, Box(a.x0, a.y0, a.x1, max(a.y1, a.y0 + VIA1_PAD)), "VDD")
    via1_array(sh, pad, "VDD")
    top = max(bus.y1, det.outer.y1 + nm(0.3) + VDD_BUS_W)
    route = [Box(pad.x0, pad.y0, pad.x1, top), Box(pad.x0, top - VDD_BUS_W, bus.x0 + VDD_BUS_W, top),
             Box(bus.x0, bus.y0, bus.x0 + VDD_BUS_W, top)]
    for b in route:
        sh.add(L.MET2, b, "VDD")
    outer = bbox([det.outer, chain.outer, Box(chain.outer.x1, t0.y0, exit_x, t0.y1), *route])
    part = Part(sh, outer, {"gate_exit": Box(exit_x - T0_W, t0.y0, exit_x, t0.y1), "vss_bridge": bridge,
                            "vdd_bus": bus})
    part.meta["areas"] = {"detector (R + MOS cap)": det.outer.area_um2, "inverter chain": chain.outer.area_um2}
    return part


def _build_folded(p: ClampParams, finger_w: float) -> ClampLayout:
    """The clamp fingers in p.clamp_rows rows, every other row mirrored (gate bars outward, rows sharing
    the ring side between them), and the control block turned a quarter in a column on their left
    (chain at the bottom, gate leaving downward, VSS strap on the left, VDD bus on the right); a riser
    column (met1 + met2) takes the gate to every row's gate strap:

        |VSS|  det  |  | row 1 (mirrored)  |    met3: N + 1 plates, VSS | VDD | VSS ... from the bottom,
        |spi|-------|  |-------------------|    split at the middle of each row; the VSS plates joined by a
        |ne | chain |  | row 0             |    spine over the control column, the VDD plates (3+ rows) by
               gate -> riser                    one beyond the rows' right end

    The spines are sized for the current of every plate of their net but the largest (where the tile's
    rail lands): 0.67 A, 16 um of met3, for two rows. The controls are lifted when the chain's VDD bus
    would overlap the first VDD plate too little (it reaches it by via2 alone)."""
    n_rows = p.clamp_rows
    row = clamp_array(p, finger_w, p.clamp_fingers // n_rows)
    ctrl = _control_block(p).turned()
    # the share of the clamp current each plate collects: half a row at the ends, a row inside
    shares = [(1 if k in (0, n_rows) else 2) / (2 * n_rows) for k in range(n_rows + 1)]
    nets = [("VSS", "VDD")[k % 2] for k in range(n_rows + 1)]

    def spine_w(net: str) -> int:
        mine = [sh_ for sh_, n in zip(shares, nets) if n == net]
        amps = PEAK_CURRENT * (sum(mine) - max(mine))
        return snap_up(math.ceil(amps / metal_current_per_um("met3") * 1000)) if amps > 0 else 0
    vss_spine_w, vdd_spine_w = spine_w("VSS"), spine_w("VDD")
    vdd_x0 = PLATE_INSET + vss_spine_w + PLATE_GAP     # where the VDD plates start
    bus = ctrl.boxes["vdd_bus"]
    shift = max(0, vdd_x0 - (MARGIN + bus.x0 - ctrl.outer.x0))
    ctrl = ctrl.moved(MARGIN + shift - ctrl.outer.x0, 0)
    riser_x = ctrl.outer.x1 + RISER_CLEAR
    arr_x = riser_x + RISER_W + RISER_CLEAR
    rows, y = [], MARGIN
    for k in range(n_rows):
        part = row if k % 2 == 0 else row.mirrored_y()
        part = part.moved(arr_x - part.outer.x0, y - part.outer.y0)
        rows.append(part)
        y = part.outer.y1 - TAP_RING_W      # the same tap, net and contacts as the neighbour's side
    centres = [r.boxes["diff"].cy for r in rows]
    bus = ctrl.boxes["vdd_bus"]
    need = min(bus.h, nm(10.0))
    vdd0 = centres[0] + PLATE_GAP // 2
    ctrl = ctrl.moved(0, MARGIN - ctrl.outer.y0 + max(0, vdd0 + need - (bus.y1 + MARGIN - ctrl.outer.y0)))
    array_x1 = rows[0].outer.x1 + MARGIN - PLATE_INSET
    W = rows[0].outer.x1 + MARGIN + (PLATE_GAP + vdd_spine_w if vdd_spine_w else 0)
    H = max(rows[-1].outer.y1, ctrl.outer.y1) + MARGIN
    spines = {"VSS": Box(PLATE_INSET, PLATE_INSET, PLATE_INSET + vss_spine_w, H - PLATE_INSET)}
    if vdd_spine_w:
        spines["VDD"] = Box(W - PLATE_INSET - vdd_spine_w, PLATE_INSET, W - PLATE_INSET, H - PLATE_INSET)
    plates = []
    for k, net in enumerate(nets):
        lo = PLATE_INSET if k == 0 else centres[k - 1] + PLATE_GAP // 2
        hi = H - PLATE_INSET if k == n_rows else centres[k] - PLATE_GAP // 2
        x0 = PLATE_INSET if net == "VSS" else vdd_x0
        x1 = W - PLATE_INSET if net == "VDD" or not vdd_spine_w else array_x1
        plates.append((net, Box(x0, lo, x1, hi)))
    sh = Shapes()
    sh.extend(ctrl.shapes)
    for r in rows:
        sh.extend(r.shapes)
    for net, b in spines.items():
        sh.add(L.MET3, b, net)
    # controls' supplies: the VSS strap under the VSS spine, the VDD bus into the VDD plates
    bridge = ctrl.boxes["vss_bridge"]
    if bridge.x1 > spines["VSS"].x1 - nm(R.VIA2_ENC):
        raise LayoutError(f"the controls' VSS strap {bridge} is not under the VSS spine {spines['VSS']}")
    _via2_narrow(sh, _overlap_y(bridge, PLATE_INSET, H - PLATE_INSET), "VSS")
    bus = ctrl.boxes["vdd_bus"]
    vdd_cuts = 0
    for net, pb in plates:
        region = _overlap_y(bus, pb.y0, pb.y1) if net == "VDD" and pb.x0 <= bus.x0 else None
        if region is not None and region.h > 2 * VIA1_PAD:
            vdd_cuts += via2_array(sh, region, net)
    if not vdd_cuts:
        raise LayoutError("the chain's VDD bus reaches no VDD plate")
    # gate: from the exit below the chain to a riser beside the rows, into every row's gate strap
    exit_ = ctrl.boxes["gate_exit"]
    straps = [r.boxes["gate_strap"] for r in rows]
    riser = Box(riser_x, min(exit_.y0, *(g.y0 for g in straps)), riser_x + RISER_W,
                max(exit_.y0 + T0_W, *(g.y1 for g in straps)))
    for layer in (L.MET1, L.MET2):
        sh.add(layer, riser, "gate")
        for g in straps:
            sh.add(layer, Box(riser.x1, g.y0, g.x0, g.y1), "gate")
    via1_array(sh, riser, "gate")
    sh.add(L.MET2, Box(exit_.x0, exit_.y0, riser.x1, exit_.y0 + T0_W), "gate")
    sh.label(L.LABEL["met1"], "gate", riser.cx, riser.cy)
    # the rows' ring strips and stripes into the plates
    for r in rows:
        for strip in r.lists["supply_vss"]:
            lo, hi = max(((pb.y0, pb.y1) for net, pb in plates if net == "VSS"),
                         key=lambda span: min(strip.y1, span[1]) - max(strip.y0, span[0]))
            _stack_to_plate(sh, strip, lo, hi, "VSS")
        _stripes_to_plates(sh, [(role, st) for (role, _, _), st in zip(r.meta["sd"], r.lists["sd_stripes"])], plates)
    # each row counts the vias between the gaps to its neighbours
    cuts = [MARGIN] + [snap_down((a.outer.y1 + b.outer.y0) // 2) for a, b in zip(rows, rows[1:])] + [H]
    areas = dict(ctrl.meta["areas"], **{"clamp NMOS": sum(r.outer.area_um2 for r in rows)})
    return _finish(p, sh, W, H, plates, rows, list(zip(cuts, cuts[1:])), areas, f"folded in {n_rows} rows")


def _finish(p: ClampParams, sh: Shapes, W: int, H: int, plates: list[tuple[str, Box]], rows: list[Part],
            spans: list[tuple[int, int]], areas: dict[str, float], floorplan: str) -> ClampLayout:
    """Plates and pins, the thick-oxide marker, the boundary, the cell and its ESD budget."""
    for net, b in plates:
        sh.add(L.MET3, b, net)
        pin(sh, "met3", b, net)
    # one thick-oxide marker over every diffusion, and over the whole N-well (nwell.9)
    diffs = bbox(s.box for s in sh.items if s.layer in (L.DIFF, L.TAP)).grow(nm(R.HVI_ENC))
    sh.add(L.HVI, diffs.union(bbox(s.box for s in sh.items if s.layer == L.NWELL)))
    boundary = sh.add(L.BOUNDARY, Box(0, 0, W, H))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(p.name))
    budget = esd_budget(rows, spans, sh, plates)
    by_net = {net: [b for n, b in plates if n == net] for net in ("VDD", "VSS")}
    main = {net: max(bs, key=lambda b: b.area_um2) for net, bs in by_net.items()}
    obs = {"li1": boundary, "met1": boundary, "met2": boundary}
    return ClampLayout(p, lib, cell, boundary, main, obs, areas, budget, floorplan, by_net)


def esd_budget(rows: list[Part], spans: list[tuple[int, int]], sh: Shapes,
               plates: list[tuple[str, Box]]) -> list[StripeBudget]:
    """Per source/drain stripe of the clamp NMOS (every row; row k counts the vias in y span k): what
    it must carry and what it has. The stripe carries, along its length, the current of the part of
    its diffusion that is not under a plate of its own net."""
    nf = sum(a for r in rows for _, _, a in r.meta["sd"]) // 2
    per_finger = PEAK_CURRENT / nf
    per_um = metal_current_per_um("met1") + metal_current_per_um("met2")
    out = []
    for arr, (ylo, yhi) in zip(rows, spans):
        stripes = arr.lists["sd_stripes"]
        xs = sorted((b.x0, i) for i, b in enumerate(stripes))
        keys = [x for x, _ in xs]
        counts = {lay: [0] * len(stripes) for lay in (L.VIA1, L.VIA2)}
        for s in sh.items:
            if s.layer in counts and ylo <= s.box.y0 and s.box.y1 <= yhi:
                k = bisect.bisect_right(keys, s.box.x0) - 1
                if k >= 0:
                    i = xs[k][1]
                    if stripes[i].x0 <= s.box.x0 and s.box.x1 <= stripes[i].x1:
                        counts[s.layer][i] += 1
        for i, ((role, licons, adj), st, diff) in enumerate(zip(arr.meta["sd"], stripes, arr.lists["sd_diffs"])):
            current = per_finger * adj
            net = "VDD" if role == "D" else "VSS"
            own = sum(max(0, min(diff.y1, pb.y1) - max(diff.y0, pb.y0)) for n, pb in plates if n == net)
            frac = min(1.0, max(0.0, 1.0 - own / diff.h))
            out.append(StripeBudget(role, current, current * frac / per_um, um(st.w), licons,
                                    math.ceil(current / CUT_CURRENT["licon"]), counts[L.VIA1][i],
                                    math.ceil(current / CUT_CURRENT["via1"]), counts[L.VIA2][i],
                                    math.ceil(current / CUT_CURRENT["via2"])))
    return out


def clamp_layout(p: ClampParams, layout_clamp_finger_w: float | None = None) -> gdstk.Library:
    """GDS library whose top cell is named p.name."""
    return build_clamp(p, layout_clamp_finger_w).library


def write_clamp(p: ClampParams, out_dir: str | Path, layout_clamp_finger_w: float | None = None) -> tuple[Path, Path]:
    """Write <out_dir>/<name>.gds and <name>.lef; returns both paths."""
    lay = build_clamp(p, layout_clamp_finger_w)
    gds = lay.write_gds(Path(out_dir) / f"{p.name}.gds")
    lef_path = gds.with_suffix(".lef")
    lef_path.write_text(clamp_lef(p, lay))
    return gds, lef_path


def clamp_lef(p: ClampParams, layout: ClampLayout | None = None) -> str:
    """LEF abstract of the clamp: CLASS BLOCK, SIZE of the boundary, VDD/VSS power pins on met3,
    OBS on li1, met1 and met2."""
    lay = layout or build_clamp(p)
    pins = {"VDD": lef.Pin("INOUT", "POWER", [("met3", b) for b in lay.plates["VDD"]]),
            "VSS": lef.Pin("INOUT", "GROUND", [("met3", b) for b in lay.plates["VSS"]])}
    return lef.macro(p.name, lay.boundary, pins, lay.obstructions)
