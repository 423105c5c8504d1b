"""res_xhigh_po (2 kOhm/sq P+ poly, Magic "uhrpoly") segments in a series serpentine.

Each segment is a straight poly strip along x: a 2.08 um contact head at each end (a 2.0 um
licon slot 0.08 um in from the end, li over the head) and the resistor body between them marked
with poly.res. One urpm, npc and psdm rectangle covers all segments. Adjacent heads are joined
in li, alternately right and left, so the chain runs from the "a" end of the top segment to the
"b" end of the bottom one; only those two heads get mcon and met1.

Layer use follows `magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 / _0p69 / _1p41`
(0.19 um licon slots spaced 0.52 um across the head, npc 0.095 um and psdm 0.11 um around
the poly, urpm 0.2 um around it and at least 1.27 um wide), re-derived in code.
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.layout.primitives import (CONTACT_SPACE, MCON, Box, LayoutError, Shapes, cut_array,
                                        cut_positions, nm, snap_up)

HEAD = nm(R.XHRPO_HEAD) - nm(R.POLY_LICON_ENC_DIR)      # 2.08: xpc (head + 0.08) reaches 2.16
SLOT_W = 190                                           # licon slot width (gencell), um*1000
SLOT_SPACE = 520                                       # slot spacing across a wide head (gencell)
PSDM_ENC = 110                                         # psdm around the resistor poly (gencell)
# Resistor poly to a tap: poly.9 (0.48), and psdm.1 (0.38) between the resistor's psdm and the
# ring's own psdm (0.125 around the tap) when they do not merge.
TAP_CLEARANCE = max(nm(R.RES_TO_DIFF), PSDM_ENC + nm(R.SDM_SPACE) + nm(R.SDM_ENC))


@dataclass
class Serpentine:
    shapes: Shapes
    a_pad: Box          # met1 over the free head of the top segment
    b_pad: Box          # met1 over the free head of the bottom segment


def serpentine(width: float, length: float, segments: int, nets: tuple[str, str] = ("a", "b"),
               b_on_right: bool = True) -> Serpentine:
    """`segments` series segments of a `width` x `length` um resistor body, stacked downwards
    from y = 0 (top segment) with x = 0 at the left poly end. The bottom segment's free end is on
    the right when b_on_right."""
    if round(width, 3) not in R.XHRPO_WIDTHS:
        raise LayoutError(f"res_xhigh_po width {width} um: the kit models {R.XHRPO_WIDTHS}")
    if segments < 1:
        raise LayoutError("need at least one segment")
    w, body = nm(width), nm(length)
    pitch = w + nm(R.XHRPO_SPACE)
    total = 2 * HEAD + body
    sh = Shapes()
    # Segment k (0 = top) leaves on the right when exits_right[k]; sides alternate down the stack.
    exits_right = [b_on_right if (segments - 1 - k) % 2 == 0 else not b_on_right for k in range(segments)]
    heads: list[tuple[Box, Box]] = []
    for k in range(segments):
        y0 = -k * pitch - w
        sh.add(L.POLY, Box(0, y0, total, y0 + w))
        sh.add(L.POLY_RES, Box(HEAD, y0, HEAD + body, y0 + w))
        left = Box(0, y0, HEAD + nm(R.POLY_LICON_ENC_DIR), y0 + w)
        right = Box(total - HEAD - nm(R.POLY_LICON_ENC_DIR), y0, total, y0 + w)
        for head, x0 in ((left, nm(R.POLY_LICON_ENC_DIR)), (right, HEAD + body)):
            for sy in cut_positions(y0 + nm(R.POLY_LICON_ENC_DIR), y0 + w - nm(R.POLY_LICON_ENC_DIR),
                                    SLOT_W, SLOT_SPACE):
                sh.add(L.LICON, Box(x0, sy, x0 + HEAD - nm(R.POLY_LICON_ENC_DIR), sy + SLOT_W))
        heads.append((left, right))
    for k in range(segments - 1):       # join the exit head of k to the entry head of k+1 in li
        side = 1 if exits_right[k] else 0
        sh.add(L.LI, heads[k][side].union(heads[k + 1][side]), f"r{k + 1}")
    a_side = 0 if exits_right[0] else 1
    b_side = 1 if exits_right[-1] else 0
    pads = []
    for k, side, net in ((0, a_side, nets[0]), (segments - 1, b_side, nets[1])):
        head = heads[k][side]
        sh.add(L.LI, head, net)
        cuts = cut_array(head.grow(-nm(R.M1_MCON_ENC_DIR), 0), MCON, CONTACT_SPACE)
        if not cuts:
            raise LayoutError("no mcon fits the resistor head")
        for c in cuts:
            sh.add(L.MCON, c, net)
        pad = Box(min(c.x0 for c in cuts) - nm(R.M1_MCON_ENC_DIR), min(c.y0 for c in cuts) - nm(R.M1_MCON_ENC),
                  max(c.x1 for c in cuts) + nm(R.M1_MCON_ENC_DIR), max(c.y1 for c in cuts) + nm(R.M1_MCON_ENC))
        pads.append(sh.add(L.MET1, pad, net))
    poly = sh.bbox(L.POLY)
    sh.add(L.NPC, poly.grow(nm(R.NPC_ENC_RES)))
    sh.add(L.PSDM, poly.grow(PSDM_ENC))
    urpm = poly.grow(nm(R.URPM_ENC))
    short = nm(R.URPM_W) - urpm.h
    if short > 0:                        # urpm.1a: at least 1.27 um wide
        urpm = urpm.grow(0, snap_up((short + 1) // 2))
    sh.add(L.URPM, urpm)
    return Serpentine(sh, pads[0], pads[1])
