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

from blockade.layout import guard
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.layout.primitives import (CONTACT_SPACE, MCON, VIA1_PAD, Box, LayoutError, Shapes, cut_array,
                                        cut_positions, nm, snap_down, snap_up, via1_array)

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


def segment(sh: Shapes, x0: int, y0: int, w: int, body: int) -> tuple[Box, Box]:
    """One resistor segment along x from (x0, y0) (nm): poly, the poly.res body and a licon slot row
    in each head. Returns the (left, right) head boxes (what li covers)."""
    total = 2 * HEAD + body
    sh.add(L.POLY, Box(x0, y0, x0 + total, y0 + w))
    sh.add(L.POLY_RES, Box(x0 + HEAD, y0, x0 + HEAD + body, y0 + w))
    left = Box(x0, y0, x0 + HEAD + nm(R.POLY_LICON_ENC_DIR), y0 + w)
    right = Box(x0 + total - HEAD - nm(R.POLY_LICON_ENC_DIR), y0, x0 + total, y0 + w)
    for sx in (x0 + nm(R.POLY_LICON_ENC_DIR), x0 + HEAD + body):
        for sy in cut_positions(y0 + nm(R.POLY_LICON_ENC_DIR), y0 + w - nm(R.POLY_LICON_ENC_DIR), SLOT_W, SLOT_SPACE):
            sh.add(L.LICON, Box(sx, sy, sx + HEAD - nm(R.POLY_LICON_ENC_DIR), sy + SLOT_W))
    return left, right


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
    sh = Shapes()
    # Segment k (0 = top) leaves on the right when exits_right[k]; sides alternate down the stack.
    exits_right = [b_on_right if (segments - 1 - k) % 2 == 0 else not b_on_right for k in range(segments)]
    heads: list[tuple[Box, Box]] = []
    for k in range(segments):
        heads.append(segment(sh, 0, -k * pitch - w, w, body))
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


# ---------------------------------------------------------------- matched unit-segment array

PAD_W = VIA1_PAD                                       # met1 link width: holds an mcon, and a via1 where it ends
SLOT_PITCH = PAD_W + nm(R.M1_SPACE)


@dataclass
class ResArray:
    shapes: Shapes
    inner: Box                                     # inside of the guard ring
    outer: Box                                     # outside of the guard ring
    exits: list[tuple[str, Box]]                   # (terminal net, met1 stub end at the top edge)
    vss: list[Box]                                 # met1 supply strip of the ring
    rows: list[str | None]                         # string of each row, bottom to top (None = dummy)


def _slot_colour(items: list[tuple[int, int, object]], slots: int, what: str) -> dict[object, int]:
    """Interval colouring: items (y0, y1, key) that overlap in y get different slots."""
    ends = [None] * slots
    out = {}
    for y0, y1, key in sorted(items, key=lambda t: (t[0], t[1])):
        for k in range(slots):
            if ends[k] is None or ends[k] + nm(R.M1_SPACE) <= y0:
                ends[k] = y1
                out[key] = k
                break
        else:
            raise LayoutError(f"{what}: more than {slots} met1 links cross one row; interleave the strings differently")
    return out


def unit_array(width: float, rows: list[tuple[str | None, float]], terminals: dict[str, tuple[str, str]]) -> ResArray:
    """Matched resistor strings as interleaved unit segments, one segment per row, rows stacked
    upwards and centred on one vertical axis (every segment in the same orientation).

    rows: (string, body length um) bottom to top; None marks a dummy row (first and last rows
    only; its heads are tied to the guard ring, VSS). A string runs through its rows in order,
    entering its first (lowest) segment on the left; consecutive segments of a string join at
    alternating ends, in li when they are adjacent rows, else by a met1 link in a slot column over
    the heads. terminals: string -> (net of its first end, net of its last end); a VSS end drops by
    a met1 column into the ring's supply strip (bottom), every other end rises to the top edge.
    """
    if round(width, 3) not in R.XHRPO_WIDTHS:
        raise LayoutError(f"res_xhigh_po width {width} um: the kit models {R.XHRPO_WIDTHS}")
    dummies = [i for i, (s, _) in enumerate(rows) if s is None]
    if any(i not in (0, len(rows) - 1) for i in dummies):
        raise LayoutError("dummy rows only at the bottom and top of the array")
    strings = list(dict.fromkeys(s for s, _ in rows if s is not None))
    if set(strings) != set(terminals):
        raise LayoutError(f"terminals {sorted(terminals)} must name exactly the strings {sorted(strings)}")
    w = nm(width)
    pitch = w + nm(R.XHRPO_SPACE)
    sh = Shapes()
    heads = []
    longest = max(nm(length) for _, length in rows)
    for i, (_, length) in enumerate(rows):
        # segments centred on one axis: strings of one length share their head columns
        heads.append(segment(sh, snap_down((longest - nm(length)) // 2), i * pitch, w, nm(length)))
    # The guard ring (P+ tap, VSS; met1 on its left side) keeps poly.9 from the segments.
    poly = sh.bbox(L.POLY)
    inner = poly.grow(TAP_CLEARANCE)
    # per head: li over it (joined li for adjacent joins)
    for lh, rh in heads:
        sh.add(L.LI, lh)
        sh.add(L.LI, rh)
    # connections: (side, row_a, row_b, net) joins; (side, row, edge, net) exits
    links: list[tuple[int, int, int, str]] = []
    ends: list[tuple[int, int, str]] = []
    for s in strings:
        idx = [i for i, (t, _) in enumerate(rows) if t == s]
        lengths = {rows[i][1] for i in idx}
        if len(lengths) != 1:
            raise LayoutError(f"string {s}: all its segments must have one length")
        side = 0                                        # 0 left, 1 right: entry side of the segment
        ends.append((side, idx[0], terminals[s][0]))
        for k in range(len(idx) - 1):
            side = 1 - side                             # exit side of segment k = entry side of k+1
            net = f"{s}_{k + 1}"
            if idx[k + 1] == idx[k] + 1:
                sh.add(L.LI, heads[idx[k]][side].union(heads[idx[k + 1]][side]), net)
            else:
                links.append((side, idx[k], idx[k + 1], net))
        ends.append((1 - side, idx[-1], terminals[s][1]))
    top_edge, bot_edge = inner.y1 + guard.TAP_RING_W, inner.y0 - guard.TAP_RING_W
    # slot columns: group heads of one side by x position
    items: dict[tuple[int, int, int], list] = {}
    spans = {}
    for side, a, b, net in links:
        y0, y1 = heads[a][side].cy - PAD_W // 2, heads[b][side].cy + PAD_W // 2
        spans[("link", side, a, b)] = (y0, y1, net)
    for side, r, net in ends:
        c = heads[r][side].cy
        y0, y1 = (bot_edge, c + PAD_W // 2) if net == "VSS" else (c - PAD_W // 2, top_edge)
        spans[("end", side, r)] = (y0, y1, net)
    # Heads of one side whose x positions lie within a spacing of each other form one column group
    # (strings of equal or nearly equal length); their slot columns start at the group's rightmost x0.
    groups: list[tuple[int, int, int]] = []        # (side, x0 of the columns, x1 bound)
    for side in (0, 1):
        for x0, x1 in sorted({(hd[side].x0, hd[side].x1) for hd in heads}):
            last = groups[-1] if groups and groups[-1][0] == side else None
            if last and x0 - last[1] <= nm(R.M1_SPACE):
                groups[-1] = (side, x0, min(last[2], x1))
            elif last and x0 < last[2] + SLOT_PITCH:
                raise LayoutError("strings of an array must have equal or clearly different lengths (heads overlap)")
            else:
                groups.append((side, x0, x1))

    def group_of(side: int, hd: Box) -> tuple[int, int, int]:
        return next(g for g in groups if g[0] == side and g[1] - nm(R.M1_SPACE) <= hd.x0 <= g[1])

    for key, (y0, y1, _) in spans.items():
        side, r = key[1], key[2]
        items.setdefault(group_of(side, heads[r][side]), []).append((y0, y1, key))
    exits: list[tuple[str, Box]] = []
    for (side, hx, hx1), its in items.items():
        slots = (hx1 - hx - nm(R.M1_SPACE)) // SLOT_PITCH
        colour = _slot_colour(its, slots, f"resistor array, {'left' if side == 0 else 'right'} heads")
        for y0, y1, key in its:
            net = spans[key][2]
            x0 = hx + nm(R.M1_SPACE) + colour[key] * SLOT_PITCH
            col = sh.add(L.MET1, Box(x0, y0, x0 + PAD_W, y1), net)
            rows_here = [key[2], key[3]] if key[0] == "link" else [key[2]]
            for r in rows_here:
                c = heads[r][side].cy
                sh.add(L.MCON, Box(x0 + nm(R.M1_MCON_ENC_DIR), c - MCON // 2, x0 + nm(R.M1_MCON_ENC_DIR) + MCON,
                                   c - MCON // 2 + MCON), net)
            if key[0] == "end" and net != "VSS":
                exits.append((net, Box(col.x0, col.y1 - PAD_W, col.x1, col.y1) if col.y1 == top_edge else
                              Box(col.x0, col.y0, col.x1, col.y0 + PAD_W)))
    # dummies: both heads into the ring side next to them, in li
    for i in dummies:
        for hd in heads[i]:
            edge = inner.y1 + guard.TAP_RING_W // 2 if i == len(rows) - 1 else inner.y0 - guard.TAP_RING_W // 2
            sh.add(L.LI, Box(hd.x0, min(hd.y0, edge), hd.x1, max(hd.y1, edge)), "VSS")
    sh.add(L.NPC, poly.grow(nm(R.NPC_ENC_RES)))
    sh.add(L.PSDM, poly.grow(PSDM_ENC))
    urpm = poly.grow(nm(R.URPM_ENC))
    sh.add(L.URPM, urpm)
    ring = guard.tap_ring(inner, "p", "VSS", "bottom")
    sh.extend(ring)
    rise = guard.riser(sh, inner, "VSS", top_edge)
    exits.append(("VSS", Box(rise.x0, top_edge - PAD_W, rise.x1, top_edge)))
    return ResArray(sh, inner, guard.ring_outer(inner), exits, list(ring.on(L.MET1, "supply")),
                    [s for s, _ in rows])


def interleave(counts: dict[str, int]) -> list[str]:
    """A mirror-symmetric sequence holding each string `counts[s]` times, spread evenly (each
    string's rows share one centroid, the middle of the array)."""
    half: dict[str, int] = {s: n // 2 for s, n in counts.items()}
    odd = [s for s, n in counts.items() if n % 2]
    total = sum(half.values())
    seq: list[str] = []
    placed = {s: 0 for s in counts}
    for k in range(total):
        # the string furthest behind its even share goes next
        s = max((s for s in counts if placed[s] < half[s]),
                key=lambda s: ((k + 1) * half[s] / total - placed[s], half[s]))
        placed[s] += 1
        seq.append(s)
    return seq + odd + seq[::-1]


@dataclass
class TappedString:
    shapes: Shapes
    outer: Box                                     # outside of the guard ring
    taps: list[tuple[str, Box]]                    # (node net, met2 track stub at the ring's right edge)
    vss: list[Box]                                 # met1 supply strip of the ring (bottom)
    vss_terminal: Box                              # the ring's met1 riser end at the top edge


def tapped_string(width: float, lengths: list[float], nets: list[str], dummy_length: float) -> TappedString:
    """A series string (segment k from nets[k] to nets[k + 1], stacked upwards, joined at alternating
    ends in li) with every node brought out as a met2 track to the right edge of its guard ring, at
    the node's height. A dummy segment (tied to the ring, VSS) above and below; the segments are
    left-aligned and their joins use the heads' common x range, so steps of unequal length work."""
    if len(nets) != len(lengths) + 1:
        raise LayoutError("a string of n segments has n + 1 nodes")
    if round(width, 3) not in R.XHRPO_WIDTHS:
        raise LayoutError(f"res_xhigh_po width {width} um: the kit models {R.XHRPO_WIDTHS}")
    w = nm(width)
    track = VIA1_PAD
    # the end nodes sit half a pitch from their neighbours, and a switch tree takes a track between
    # two neighbouring nodes: half a pitch holds two met2 track pitches
    pitch = snap_up(max(w + nm(R.XHRPO_SPACE), 4 * (track + nm(R.M2_SPACE))))
    sh = Shapes()
    rows = [nm(dummy_length)] + [nm(v) for v in lengths] + [nm(dummy_length)]
    heads = [segment(sh, 0, i * pitch, w, body) for i, body in enumerate(rows)]
    for lh, rh in heads:
        sh.add(L.LI, lh)
        sh.add(L.LI, rh)
    poly = sh.bbox(L.POLY)
    inner = poly.grow(TAP_CLEARANCE)
    outer = guard.ring_outer(inner)
    node_at: list[tuple[Box, int]] = []              # (li region holding the node, y of its track)
    first, last = 1, len(rows) - 2
    node_at.append((heads[first][0], heads[first][0].cy))
    side = 0
    for k in range(first, last):
        side = 1 - side
        a, b = heads[k][side], heads[k + 1][side]
        if max(a.x0, b.x0) < min(a.x1, b.x1):       # heads overlap in x: one li bridge
            join = sh.add(L.LI, Box(max(a.x0, b.x0), a.y0, min(a.x1, b.x1), b.y1), nets[k])
        else:                                        # the shorter row's head reaches over in li
            far, near = (a, b) if a.x0 > b.x0 else (b, a)
            sh.add(L.LI, Box(near.x0, near.y0, far.x1, near.y1), nets[k])
            join = sh.add(L.LI, Box(far.x0, a.y0, far.x1, b.y1), nets[k])
        node_at.append((join, (a.y1 + b.y0) // 2))
    node_at.append((heads[last][1 - side], heads[last][1 - side].cy))
    taps = []
    for net, (region, yc) in zip(nets, node_at):
        y0 = yc - track // 2
        x0 = region.x0 + nm(R.M1_SPACE) if region.x0 < poly.cx else region.x1 - nm(R.M1_SPACE) - track
        pad = sh.add(L.MET1, Box(x0, y0, x0 + track, y0 + track), net)
        for c in cut_array(pad.grow(-nm(R.M1_MCON_ENC)), MCON, CONTACT_SPACE):
            sh.add(L.MCON, c, net)
        via1_array(sh, pad, net)
        taps.append((net, sh.add(L.MET2, Box(x0, y0, outer.x1, y0 + track), net)))
    for i in (0, len(rows) - 1):                     # dummies into the ring
        edge = inner.y1 + guard.TAP_RING_W // 2 if i else inner.y0 - guard.TAP_RING_W // 2
        for hd in heads[i]:
            sh.add(L.LI, Box(hd.x0, min(hd.y0, edge), hd.x1, max(hd.y1, edge)), "VSS")
    sh.add(L.NPC, poly.grow(nm(R.NPC_ENC_RES)))
    sh.add(L.PSDM, poly.grow(PSDM_ENC))
    sh.add(L.URPM, poly.grow(nm(R.URPM_ENC)))
    ring = guard.tap_ring(inner, "p", "VSS", "bottom")
    sh.extend(ring)
    rise = guard.riser(sh, inner, "VSS", outer.y1)
    return TappedString(sh, outer, [(n, Box(outer.x1 - track, b.y0, outer.x1, b.y1)) for n, b in taps],
                        list(ring.on(L.MET1, "supply")), Box(rise.x0, outer.y1 - PAD_W, rise.x1, outer.y1))
