"""Guard rings: a continuous P+ tap ring (substrate, around NMOS) or N+ tap ring inside an N-well
(around PMOS), with optional tap columns that split a long device for the latch-up reach.

Every tap carries a licon row and an li strip all along (Magic: "All taps must be contacted",
licon.16); only the ring side that faces its supply rail also gets mcon and met1, so signal metal
may cross the other three sides.
"""
from __future__ import annotations

from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.layout.primitives import (CONTACT_SPACE, LICON, Box, LayoutError, Shapes, cut_positions,
                                        nm, snap_up)

# Ring and column tap width: licon + 2 x 0.085. At least 0.33 so that hvntm cut back 0.185 um
# from a P-tap on both sides still keeps its 0.7 um spacing (hvntm.2) across the tap.
TAP_RING_W = snap_up(LICON + 2 * 85)
assert TAP_RING_W + 2 * (nm(R.MV_NDIFF_TO_PTAP) - nm(R.HVNTM_ENC)) >= nm(R.HVNTM_SPACE)
LI_INSET = (TAP_RING_W - nm(R.LI_W)) // 2           # ring li strip sits centred on the tap
END_MARGIN = nm(R.LICON_TAP_ENC_DIR)                # licon.7 along the tap


def ring_inner(dev: Shapes, kind: str, supply_side: str | None = None, supply_net: str | None = None,
               keep: dict | None = None) -> Box:
    """Smallest inner box of a ring of `kind` ("p" tap around NMOS, "n" tap around PMOS) around
    the shapes of `dev`: each layer kept at its spacing from the tap; on the supply side, met1 of
    other nets also kept at the wide-metal spacing from the ring's met1 strip."""
    rules = {L.DIFF: nm(R.MV_NDIFF_TO_PTAP) if kind == "p" else nm(R.MV_DIFF_TO_TAP),
             L.POLY: nm(R.POLY_TO_TAP),
             L.NPC: snap_up(nm(R.PC_TO_PDIFF) - nm(R.NPC_ENC_PC)),   # npc = poly contact + 0.1
             L.LI: nm(R.LI_SPACE) - LI_INSET,
             L.HVNTM: nm(R.HVNTM_ENC), L.NSDM: nm(R.SDM_ENC), L.PSDM: nm(R.SDM_ENC)}
    rules.update(keep or {})
    box = None
    for s in dev.items:
        k = rules.get(s.layer)
        if k is None:
            continue
        g = s.box.grow(k)
        box = g if box is None else box.union(g)
    if box is None:
        raise LayoutError("nothing to ring")
    if supply_side:
        space = nm(R.M1_WIDE_SPACE)
        for m in dev.items:
            if m.layer != L.MET1 or m.net == supply_net:
                continue
            if supply_side == "bottom":
                box = Box(box.x0, min(box.y0, m.box.y0 - space), box.x1, box.y1)
            else:
                box = Box(box.x0, box.y0, box.x1, max(box.y1, m.box.y1 + space))
    return box


def tap_ring(inner: Box, kind: str, net: str, supply_side: str | None = None,
             columns: list[Box] = ()) -> Shapes:
    """The ring around `inner` (tap of width TAP_RING_W), its tap columns (boxes that touch the
    ring), implant, and for kind "n" the N-well. The supply side gets mcon + a met1 strip tagged
    net="supply" so that callers can tell it from signal metal."""
    if kind not in ("p", "n"):
        raise LayoutError(f"ring kind {kind!r}: use 'p' or 'n'")
    t = TAP_RING_W
    outer = inner.grow(t)
    sides = {"bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
             "top": Box(outer.x0, inner.y1, outer.x1, outer.y1),
             "left": Box(outer.x0, inner.y0, inner.x0, inner.y1),
             "right": Box(inner.x1, inner.y0, outer.x1, inner.y1)}
    sh = Shapes()
    implant = L.PSDM if kind == "p" else L.NSDM
    for name, side in sides.items():
        sh.add(L.TAP, side, net)
        sh.add(implant, side.grow(nm(R.SDM_ENC)))
        horizontal = name in ("bottom", "top")
        if horizontal:
            xs = cut_positions(side.x0 + END_MARGIN, side.x1 - END_MARGIN, LICON, CONTACT_SPACE)
            cuts = [Box(x, side.y0 + (t - LICON) // 2, x + LICON, side.y0 + (t - LICON) // 2 + LICON) for x in xs]
            li = Box(side.x0, side.y0 + LI_INSET, side.x1, side.y1 - LI_INSET)
        else:
            ys = cut_positions(side.y0 + (LICON + CONTACT_SPACE) // 2, side.y1 - (LICON + CONTACT_SPACE) // 2,
                               LICON, CONTACT_SPACE)
            cuts = [Box(side.x0 + (t - LICON) // 2, y, side.x0 + (t - LICON) // 2 + LICON, y + LICON) for y in ys]
            li = Box(side.x0 + LI_INSET, side.y0 - LI_INSET, side.x1 - LI_INSET, side.y1 + LI_INSET)
        for c in cuts:
            sh.add(L.LICON, c, net)
        sh.add(L.LI, li, net)
        if name == supply_side:
            for c in cuts:
                sh.add(L.MCON, c, net)
            sh.add(L.MET1, side, "supply")
    for col in columns:
        if col.w != t:
            raise LayoutError(f"tap column {col} must be {t} nm wide")
        sh.add(L.TAP, col, net)
        sh.add(implant, col.grow(nm(R.SDM_ENC)))
        # contacts stay clear of the ring side's own contact row at the joint
        lo = col.y0 + END_MARGIN if col.y0 > inner.y0 else col.y0 + (LICON + CONTACT_SPACE) // 2
        hi = col.y1 - END_MARGIN if col.y1 < inner.y1 else col.y1 - (LICON + CONTACT_SPACE) // 2
        ys = cut_positions(lo, hi, LICON, CONTACT_SPACE)
        if not ys:
            raise LayoutError(f"tap column {col} too short for a contact")
        for y in ys:
            sh.add(L.LICON, Box(col.x0 + (t - LICON) // 2, y, col.x0 + (t - LICON) // 2 + LICON, y + LICON), net)
        li_lo = ys[0] - nm(R.LI_LICON_ENC_DIR) if col.y0 > inner.y0 else col.y0 - LI_INSET
        li_hi = ys[-1] + LICON + nm(R.LI_LICON_ENC_DIR) if col.y1 < inner.y1 else col.y1 + LI_INSET
        sh.add(L.LI, Box(col.x0 + LI_INSET, li_lo, col.x1 - LI_INSET, li_hi), net)
    if kind == "n":
        sh.add(L.NWELL, outer.grow(nm(R.NWELL_ENC_MV)), net)
    return sh


def ring_outer(inner: Box) -> Box:
    return inner.grow(TAP_RING_W)


def riser(sh: Shapes, inner: Box, net: str, top: int) -> Box:
    """met1 over the ring's left side, from its supply strip (bottom) up to y = top, so the ring's
    net can leave at the top edge with the other terminals; mcon on the side's contacts."""
    outer = inner.grow(TAP_RING_W)
    strap = sh.add(L.MET1, Box(outer.x0, outer.y0, outer.x0 + TAP_RING_W, top), net)
    for c in [s.box for s in sh.items if s.layer == L.LICON and strap.x0 <= s.box.x0 and s.box.x1 <= strap.x1
              and inner.y0 <= s.box.y0 and s.box.y1 <= inner.y1]:
        sh.add(L.MCON, c, net)
    return strap
