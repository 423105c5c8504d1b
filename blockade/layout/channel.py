"""A two-layer routing channel: horizontal met2 tracks, vertical met1 stubs, via1 where they meet.

Terminals are met1 stub ends on the channel's lower edge (from the parts below, pointing up) or
upper edge (parts above, pointing down). Each net gets one track from its leftmost to its rightmost
terminal (or to the channel's left/right end for nets that leave there); nets whose x ranges do not
overlap share a track (left-edge packing). Where a stub from below and a stub from above of
different nets would overlap in x, the lower stub's net must take a lower track (the vertical
constraint); a cycle of such constraints cannot be routed and raises LayoutError naming the nets.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from blockade.layout.primitives import VIA1_PAD, Box, LayoutError, Shapes, snap_down, via1_array
from blockade.pdk import layers as L
from blockade.pdk import rules as R

TRACK = VIA1_PAD
SPACE = max(round(R.M2_SPACE * 1000), round(R.M1_SPACE * 1000))
PITCH = TRACK + SPACE


@dataclass
class Channel:
    shapes: Shapes
    height: int                                   # from the lower edge to the upper edge, nm
    tracks: dict[str, Box] = field(default_factory=dict)   # net -> its met2 track


def _pad_x(b: Box) -> tuple[int, int]:
    """x range of the via1 landing where a stub meets its track (at least a via1 pad wide)."""
    x0 = snap_down(b.cx - TRACK // 2)
    return min(x0, b.x0), max(x0 + TRACK, b.x1)


def _overlap(a: Box, b: Box, space: int) -> bool:
    """Stubs a and b come closer than `space` somewhere (their via landings count: wider than a stub)."""
    (a0, a1), (b0, b1) = _pad_x(a), _pad_x(b)
    return a0 < b1 + space and b0 < a1 + space


def route(below: list[tuple[str, Box]], above: list[tuple[str, Box]], y_low: int, x_left: int, x_right: int,
          left: list[str] = (), right: list[str] = ()) -> Channel:
    """Route the terminals. below: (net, stub end box) whose top is at or under y_low; above: stub
    ends at or over the channel's upper edge (y_low + the returned height: route once to learn it).
    left/right: nets whose track runs to x_left/x_right (pins, connections beyond the channel)."""
    terms = [(n, b, "below") for n, b in below] + [(n, b, "above") for n, b in above]
    nets = list(dict.fromkeys([n for n, _, _ in terms] + list(left) + list(right)))
    span: dict[str, list[int]] = {}
    for n in nets:
        xs = [x for m, b, _ in terms if m == n for x in _pad_x(b)]
        if n in left:
            xs.append(x_left)
        if n in right:
            xs.append(x_right)
        span[n] = [min(xs), max(xs)]
    # vertical constraints: net of a lower stub below the net of an upper stub it overlaps
    under: dict[str, set[str]] = {n: set() for n in nets}      # n -> nets that must be below n
    for na, ba, sa in terms:
        if sa != "below":
            continue
        for nb, bb, sb in terms:
            if sb == "above" and nb != na and _overlap(ba, bb, SPACE):
                under[nb].add(na)
    track_of: dict[str, int] = {}
    todo = sorted(nets, key=lambda n: span[n][0])
    t = 0
    while todo:
        last_x1 = None
        placed = []
        for n in todo:
            if not under[n] <= set(track_of):
                continue
            if any(track_of[m] == t for m in under[n]):
                continue
            if last_x1 is not None and span[n][0] < last_x1 + SPACE + TRACK:
                continue
            track_of[n] = t
            last_x1 = span[n][1]
            placed.append(n)
        if not placed:
            raise LayoutError(f"channel: vertical constraints form a cycle among {sorted(todo)}")
        todo = [n for n in todo if n not in placed]
        t += 1
    sh = Shapes()
    y0 = y_low + SPACE
    tracks = {}
    for n in nets:
        ty = y0 + track_of[n] * PITCH
        x0, x1 = span[n]
        tracks[n] = sh.add(L.MET2, Box(x0, ty, x1, ty + TRACK), n)
    height = SPACE + t * PITCH
    y_high = y_low + height
    pads: dict[str, list[Box]] = {}
    for n, b, side in terms:
        tr = tracks[n]
        px0, px1 = _pad_x(b)
        pads.setdefault(n, []).append(Box(px0, tr.y0, px1, tr.y1))
        if side == "below":
            sh.add(L.MET1, Box(b.x0, b.y0, b.x1, tr.y1), n)
        else:
            if b.y0 < y_high:
                raise LayoutError(f"channel: terminal {n} above at {b} is below the channel's upper edge {y_high}")
            sh.add(L.MET1, Box(b.x0, tr.y0, b.x1, b.y1), n)
    for n, boxes in pads.items():            # landings of one net closer than a spacing merge into one
        boxes.sort(key=lambda b: b.x0)
        merged = [boxes[0]]
        for b in boxes[1:]:
            if b.x0 < merged[-1].x1 + SPACE:
                merged[-1] = merged[-1].union(b)
            else:
                merged.append(b)
        for pad in merged:
            sh.add(L.MET1, pad, n)
            via1_array(sh, pad, n)
    return Channel(sh, height, tracks)
