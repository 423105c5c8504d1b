"""Small layout building blocks shared by every generator: boxes on the manufacturing grid, a
shape collector that knows layers and nets, contact and via arrays, pins and labels.

Coordinates are integer nanometres inside the generators (so that sums of rules never drift off
the 5 nm grid); `um()` / `nm()` convert at the edges. A shape carries an optional net name so
that assembly code can ask "where is net X on met1" and keep-out rules can tell supply metal
from signal metal.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from typing import Iterable, Iterator

import gdstk

from blockade.pdk import layers as L
from blockade.pdk import rules as R

GRID_NM = round(R.GRID * 1000)


class LayoutError(ValueError):
    """A generator was asked for geometry it cannot draw legally."""


def nm(value_um: float) -> int:
    """um -> nm, checked to sit on the manufacturing grid."""
    v = round(value_um * 1000)
    if abs(value_um * 1000 - v) > 1e-6 or v % GRID_NM:
        raise LayoutError(f"{value_um} um is off the {R.GRID} um grid")
    return v


def snap_up(v: int) -> int:
    return -(-v // GRID_NM) * GRID_NM


def snap_down(v: int) -> int:
    return (v // GRID_NM) * GRID_NM


def um(v_nm: int) -> float:
    return v_nm / 1000.0


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"inverted box {self}")
        for v in (self.x0, self.y0, self.x1, self.y1):
            if v % GRID_NM:
                raise LayoutError(f"box {self} off grid")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return snap_down((self.x0 + self.x1) // 2)

    @property
    def cy(self) -> int:
        return snap_down((self.y0 + self.y1) // 2)

    def grow(self, dx: int, dy: int | None = None) -> Box:
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> Box:
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_y(self) -> Box:
        """Mirror about y = 0."""
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def area_um2(self) -> float:
        return self.w * self.h / 1e6


def bbox(boxes: Iterable[Box]) -> Box:
    it = iter(boxes)
    out = next(it)
    for b in it:
        out = out.union(b)
    return out


@dataclass(frozen=True)
class Shape:
    layer: L.Layer
    box: Box
    net: str | None = None


@dataclass
class Shapes:
    """An ordered bag of rectangles; generators return one, assembly moves and merges them."""

    items: list[Shape] = field(default_factory=list)
    labels: list[tuple[L.Layer, str, int, int]] = field(default_factory=list)

    def add(self, layer: L.Layer, box: Box, net: str | None = None) -> Box:
        self.items.append(Shape(layer, box, net))
        return box

    def extend(self, other: Shapes) -> None:
        self.items.extend(other.items)
        self.labels.extend(other.labels)

    def label(self, layer: L.Layer, text: str, x: int, y: int) -> None:
        self.labels.append((layer, text, x, y))

    def on(self, layer: L.Layer, net: str | None = None) -> Iterator[Box]:
        for s in self.items:
            if s.layer == layer and (net is None or s.net == net):
                yield s.box

    def bbox(self, layer: L.Layer | None = None) -> Box:
        return bbox(s.box for s in self.items if layer is None or s.layer == layer)

    def moved(self, dx: int, dy: int) -> Shapes:
        return Shapes([replace(s, box=s.box.moved(dx, dy)) for s in self.items],
                      [(lay, t, x + dx, y + dy) for lay, t, x, y in self.labels])

    def mirrored_y(self) -> Shapes:
        return Shapes([replace(s, box=s.box.mirrored_y()) for s in self.items],
                      [(lay, t, x, -y) for lay, t, x, y in self.labels])

    def to_cell(self, cell: gdstk.Cell) -> gdstk.Cell:
        for s in self.items:
            b = s.box
            cell.add(gdstk.rectangle((um(b.x0), um(b.y0)), (um(b.x1), um(b.y1)),
                                     layer=s.layer.layer, datatype=s.layer.datatype))
        for lay, text, x, y in self.labels:
            cell.add(gdstk.Label(text, (um(x), um(y)), layer=lay.layer, texttype=lay.datatype))
        return cell


# ---------------------------------------------------------------- cut arrays

def cut_positions(lo: int, hi: int, cut: int, space: int) -> list[int]:
    """Left edges of as many cuts of size `cut` at `space` as fit in [lo, hi], centred."""
    avail = hi - lo
    if avail < cut:
        return []
    n = (avail + space) // (cut + space)
    span = n * cut + (n - 1) * space
    start = lo + snap_down((avail - span) // 2)
    return [start + k * (cut + space) for k in range(n)]


def cut_array(area: Box, cut: int, space: int) -> list[Box]:
    """Cuts filling `area` (already shrunk by the enclosure) on a cut+space pitch."""
    xs = cut_positions(area.x0, area.x1, cut, space)
    ys = cut_positions(area.y0, area.y1, cut, space)
    return [Box(x, y, x + cut, y + cut) for y in ys for x in xs]


LICON = nm(R.LICON_W)
MCON = nm(R.MCON_W)
# licon and mcon share one pitch so that every mcon sits on a licon (li then carries no lateral
# current: it matters for the ESD path, li being 0.1 um thick).
CONTACT_SPACE = max(nm(R.LICON_SPACE), nm(R.MCON_SPACE))
VIA1 = nm(R.VIA1_W)
VIA1_SPACE = nm(R.VIA1_SPACE)
VIA1_ENC = nm(R.VIA1_ENC)
VIA2 = nm(R.VIA2_W)
VIA2_SPACE = nm(R.VIA2_SPACE)
VIA2_ENC = nm(R.VIA2_ENC)
VIA1_PAD = VIA1 + 2 * VIA1_ENC       # smallest met1/met2 square holding one via1


def via1_array(sh: Shapes, area: Box, net: str | None = None, enc: tuple[int, int] | None = None) -> int:
    """via1 cuts in `area` (met1 and met2 drawn by the caller, enclosing by `enc` = (x, y));
    returns the count."""
    ex, ey = enc or (VIA1_ENC, VIA1_ENC)
    cuts = cut_array(area.grow(-ex, -ey), VIA1, VIA1_SPACE)
    for c in cuts:
        sh.add(L.VIA1, c, net)
    return len(cuts)


def via2_array(sh: Shapes, area: Box, net: str | None = None, enc: tuple[int, int] | None = None) -> int:
    ex, ey = enc or (VIA2_ENC, VIA2_ENC)
    cuts = cut_array(area.grow(-ex, -ey), VIA2, VIA2_SPACE)
    for c in cuts:
        sh.add(L.VIA2, c, net)
    return len(cuts)


def pin(sh: Shapes, metal: str, box: Box, name: str) -> None:
    """A port Magic and KLayout both read: pin rectangle plus text on the pin datatype (Magic
    makes ports from pin-datatype text; flow notes) and the same text on the label datatype."""
    sh.add(L.PIN[metal], box, name)
    sh.label(L.PIN[metal], name, box.cx, box.cy)
    sh.label(L.LABEL[metal], name, box.cx, box.cy)
