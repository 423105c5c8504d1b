"""The tile's own fill: floating squares on the kit's fill layers (blockade.pdk.layers.FILL), drawn
only on the layers whose drawn density is below the kit's minimum, and only as much as lifts them a
margin above it, so no layer is pushed over its maximum.

Why not the kit's fill: Magic's "wafflefill" style fills every layer wherever there is room. On the
tile that lifted met3 from 0.42 (drawn) to 0.65, over the 0.60 maximum (the clamps' met3 plates already
cover 98 % of the clamps), while li, drawn at 0.08, still stayed under its 0.35 minimum.

The rules are the kit's, from the wafflefill style of libs.tech/magic/sky130A.tech (cifoutput, "style
wafflefill"): per layer, passes of squares from coarse to fine ("slots 0 <size> <space> ..."), each
kept a distance from the drawn layer and from the fill of the earlier passes (the "grow" amounts of its
"obstruct_*" templayer, summed as written beside each pass below), li fill and diffusion fill kept off
diffusion and poly, and diffusion fill out of a band around every n-well edge ("well_guardband"). Every
square keeps at least its layer's spacing rule from the drawn metal (the smallest keep, 0.3 um, is
above every spacing rule of li to met4; met5's 3 um above its 1.6 um), so the fill touches no net:
each square is a net of its own with no device, which LVS does not list.

Geometry: every shape of the tile is a rectangle on the 5 nm grid, so the layout is rasterised on a
0.1 um grid (a cell is blocked when any shape reaches into it, so the rasterising only adds keep-out);
a square is placed when no blocked cell lies under it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk
import numpy as np

from blockade.layout.primitives import Box, Shapes, nm
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.runners.density import LIMITS

CELL = 100                      # raster step, nm
MARGIN = 0.05                   # fill lifts a layer this far above the kit's minimum density


@dataclass(frozen=True)
class Pass:
    """Squares of `size` at `space` apart, `keep` from the drawn layer and `keep_fill` from the fill
    of earlier passes (um; the wafflefill style's "slots" and "grow" values)."""
    size: float
    space: float
    keep: float
    keep_fill: float = 0.0


@dataclass(frozen=True)
class FillRule:
    cover: str                              # the density layer it lifts (blockade.runners.density.LIMITS)
    fill: L.Layer
    drawn: tuple[L.Layer, ...]              # what the density counts besides the fill
    passes: tuple[Pass, ...]
    edge: float                             # kept inside the tile boundary: half the layer's spacing
    avoid: tuple[tuple[L.Layer, ...], float] | None = None   # other layers kept off, and by how much
    well_band: tuple[float, float] | None = None             # n-well edge band: (outside, inside) um


def _metal(name: str, metal: L.Layer, *passes: Pass, edge: float, avoid=None) -> FillRule:
    return FillRule(name, L.FILL[metal.name], (metal, L.PIN[metal.name]), passes, edge, avoid)


# Each pass: size and space from "slots", keeps from the "grow" steps of its obstruct_* layer.
RULES = (
    # obstruct_fom: alldiff, allpoly, pnp grow 500, or well_guardband (nwell grown 340 minus the MV
    # nwell shrunk 250 + 180); pass2, coarse, fine: the earlier fill grown 1290 + 300
    FillRule("fom_all", L.FILL["diff"], (L.DIFF, L.TAP),
             (Pass(4.08, 1.6, 0.5), Pass(2.5, 1.32, 0.5, 1.59), Pass(1.5, 1.32, 0.5, 1.59),
              Pass(0.5, 0.4, 0.5, 1.59)),
             edge=0.14, avoid=((L.DIFF, L.TAP, L.POLY, L.PNP_MARK), 0.5), well_band=(0.34, 0.43)),
    # li: the style's square sizes (coarse 3.0, medium 1.5, fine 0.58) and its fine pass's keep from
    # drawn li (300 + 200) for every pass, alldiff and allpoly grown 200; 0.4 um apart instead of
    # 0.9/0.5 (li.3: 0.17). The style's own keeps (li grown 2800 + 200 for coarse squares) reach 0.31
    # on the tile, under the 0.35 minimum: diffusion and poly cover half of it.
    FillRule("li_all", L.FILL["li1"], (L.LI, L.PIN["li1"]),
             (Pass(3.0, 0.4, 0.5), Pass(1.5, 0.4, 0.5, 0.4), Pass(0.58, 0.4, 0.5, 0.4)),
             edge=0.085, avoid=((L.DIFF, L.TAP, L.POLY), 0.2)),
    # met1/met2: coarse grow 3000; medium 2800 + 200; fine 300 + 200; veryfine 100 + 200
    _metal("m1_all", L.MET1, Pass(2.0, 0.8, 3.0), Pass(1.0, 0.2, 3.0, 0.2), Pass(0.58, 0.2, 0.5, 0.2),
           Pass(0.3, 0.2, 0.3, 0.2), edge=0.07),
    _metal("m2_all", L.MET2, Pass(2.0, 0.8, 3.0), Pass(1.0, 0.2, 3.0, 0.2), Pass(0.58, 0.2, 0.5, 0.2),
           Pass(0.3, 0.2, 0.3, 0.2), edge=0.07),
    # met3/met4: coarse grow 3000; medium 2700 + 300; fine 200 + 300; veryfine 100 + 300; met3 fill
    # also off a MIM top plate by more than Magic's capm.11 "MiM cap spacing to unrelated metal3" (1.34)
    _metal("m3_all", L.MET3, Pass(2.0, 0.8, 3.0), Pass(1.0, 0.3, 3.0, 0.3), Pass(0.58, 0.3, 0.5, 0.3),
           Pass(0.5, 0.3, 0.4, 0.3), edge=0.15, avoid=((L.CAPM,), R.CAPM_TO_M3 + 0.1)),
    _metal("m4_all", L.MET4, Pass(2.0, 0.8, 3.0), Pass(1.0, 0.3, 3.0, 0.3), Pass(0.58, 0.3, 0.5, 0.3),
           Pass(0.5, 0.3, 0.4, 0.3), edge=0.15),
    # met5: coarse grow 3000; medium 1400 + 1600
    _metal("m5_all", L.MET5, Pass(5.0, 1.6, 3.0), Pass(3.0, 1.6, 3.0, 1.6), edge=0.8),
)


@dataclass
class FillResult:
    shapes: Shapes = field(default_factory=Shapes)
    drawn: dict[str, float] = field(default_factory=dict)     # cover layer -> drawn density
    added: dict[str, float] = field(default_factory=dict)     # cover layer -> fill density


def _prefix(a: np.ndarray) -> np.ndarray:
    """2-D running sum (int32); row by row, several times faster than numpy's cumsum down axis 0."""
    out = np.cumsum(a, axis=1, dtype=np.int32)
    for i in range(1, len(out)):
        np.add(out[i], out[i - 1], out=out[i])
    return out


class Raster:
    """Rectangles of the layout on a CELL grid over the tile's boundary, with box sums."""

    def __init__(self, boundary: Box):
        self.b = boundary
        self.nx, self.ny = -(-boundary.w // CELL), -(-boundary.h // CELL)

    def mask(self, rects: np.ndarray, grow: int) -> np.ndarray:
        """Cells reached by any of `rects` (n x 4 nm: x0 y0 x1 y1) grown by `grow` nm."""
        m = np.zeros((self.ny + 1, self.nx + 1), np.int32)
        if len(rects):
            x0 = np.clip((rects[:, 0] - grow - self.b.x0) // CELL, 0, self.nx)
            y0 = np.clip((rects[:, 1] - grow - self.b.y0) // CELL, 0, self.ny)
            x1 = np.clip(-(-(rects[:, 2] + grow - self.b.x0) // CELL), 0, self.nx)
            y1 = np.clip(-(-(rects[:, 3] + grow - self.b.y0) // CELL), 0, self.ny)
            for xs, ys, v in ((x0, y0, 1), (x1, y0, -1), (x0, y1, -1), (x1, y1, 1)):
                np.add.at(m, (ys, xs), v)
        return _prefix(m)[:-1, :-1] > 0

    def inner(self, rects: np.ndarray, shrink: int) -> np.ndarray:
        """Cells wholly inside one of `rects` shrunk by `shrink` nm."""
        m = np.zeros((self.ny, self.nx), bool)
        for x0, y0, x1, y1 in rects:
            i0, j0 = -(-(x0 + shrink - self.b.x0) // CELL), -(-(y0 + shrink - self.b.y0) // CELL)
            i1, j1 = (x1 - shrink - self.b.x0) // CELL, (y1 - shrink - self.b.y0) // CELL
            if i1 > i0 and j1 > j0:
                m[max(j0, 0):j1, max(i0, 0):i1] = True
        return m

    def clear(self, blocked: np.ndarray, xs: np.ndarray, ys: np.ndarray, size: int) -> np.ndarray:
        """Which squares (lower-left xs, ys nm, side `size`) lie on no blocked cell."""
        s = np.zeros((self.ny + 1, self.nx + 1), np.int32)
        s[1:, 1:] = _prefix(blocked)
        i0, j0 = (xs - self.b.x0) // CELL, (ys - self.b.y0) // CELL
        i1 = np.minimum(-(-(xs + size - self.b.x0) // CELL), self.nx)
        j1 = np.minimum(-(-(ys + size - self.b.y0) // CELL), self.ny)
        return (s[j1, i1] - s[j0, i1] - s[j1, i0] + s[j0, i0]) == 0


def rects_of(cell: gdstk.Cell, layers: tuple[L.Layer, ...]) -> np.ndarray:
    """Bounding boxes (nm) of the flattened shapes of `cell` on `layers` (the tile's are rectangles)."""
    out = []
    for lay in layers:
        for p in cell.get_polygons(layer=lay.layer, datatype=lay.datatype):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return np.array(out, np.int64).reshape(-1, 4)


def covered_um2(rects: np.ndarray) -> float:
    """Area of the union of rectangles (nm), um2."""
    if not len(rects):
        return 0.0
    polys = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rects / 1000]
    return sum(p.area() for p in gdstk.boolean(polys, [], "or"))


def squares(boundary: Box, edge: int, size: int, pitch: int) -> tuple[np.ndarray, np.ndarray]:
    """Lower-left corners of a grid of squares inside the boundary, `edge` in from it."""
    xs = np.arange(boundary.x0 + edge, boundary.x1 - edge - size + 1, pitch)
    ys = np.arange(boundary.y0 + edge, boundary.y1 - edge - size + 1, pitch)
    gx, gy = np.meshgrid(xs, ys)
    return gx.ravel(), gy.ravel()


def fill_layer(rule: FillRule, cell: gdstk.Cell, boundary: Box, result: FillResult) -> None:
    """The squares of one rule, added to `result` until the layer reaches its minimum plus MARGIN."""
    lo, hi = LIMITS[rule.cover]
    area = boundary.area_um2
    drawn = rects_of(cell, rule.drawn)
    density = covered_um2(drawn) / area
    result.drawn[rule.cover] = density
    result.added[rule.cover] = 0.0
    target = min(lo + MARGIN, (lo + hi) / 2)
    if density >= lo:
        return
    r = Raster(boundary)
    fixed = np.zeros((r.ny, r.nx), bool)
    if rule.avoid:
        fixed |= r.mask(rects_of(cell, rule.avoid[0]), nm(rule.avoid[1]))
    if rule.well_band:
        wells = rects_of(cell, (L.NWELL,))
        fixed |= r.mask(wells, nm(rule.well_band[0])) & ~r.inner(wells, nm(rule.well_band[1]))
    placed = np.zeros((0, 4), np.int64)
    near: dict[float, np.ndarray] = {}      # keep -> cells blocked by the drawn layer and `fixed`
    for p in rule.passes:
        need = (target - density) * area
        if need <= 0:
            break
        size = nm(p.size)
        if p.keep not in near:
            near[p.keep] = fixed | r.mask(drawn, nm(p.keep))
        blocked = near[p.keep] | r.mask(placed, nm(p.keep_fill))
        xs, ys = squares(boundary, nm(rule.edge), size, size + nm(p.space))
        ok = r.clear(blocked, xs, ys, size)
        xs, ys = xs[ok], ys[ok]
        take = min(len(xs), int(np.ceil(need / (size * size / 1e6))))
        if take < len(xs):                       # spread the squares a part of the layer needs evenly
            pick = np.unique(np.linspace(0, len(xs) - 1, take).round().astype(int))
            xs, ys = xs[pick], ys[pick]
        new = np.stack([xs, ys, xs + size, ys + size], axis=1)
        placed = np.concatenate([placed, new])
        density += len(new) * size * size / 1e6 / area
        for x0, y0, x1, y1 in new:
            result.shapes.add(rule.fill, Box(int(x0), int(y0), int(x1), int(y1)))
    result.added[rule.cover] = density - result.drawn[rule.cover]


def tile_fill(cell: gdstk.Cell, boundary: Box) -> FillResult:
    """Fill for every layer of the flattened `cell` below the kit's minimum density."""
    result = FillResult()
    for rule in RULES:
        fill_layer(rule, cell, boundary, result)
    return result


def rows(boxes: list[Box]) -> list[Box]:
    """Squares of one pass merged into one rectangle per row (for the LEF's obstructions)."""
    out: dict[tuple[int, int], Box] = {}
    for b in boxes:
        key = (b.y0, b.y1)
        out[key] = out[key].union(b) if key in out else b
    return list(out.values())
