"""Tile assembly: the SPICE netlist, GDS and LEF of the tile from the blocks registered in
blockade.blocks (a block not built yet is absent, never half drawn).

Floorplan (x right, y up), computed from the blocks' real boundaries and pins (`floorplans`): every
order of the blocks is placed bottom-left (each at the lowest, then leftmost, free spot) within a range
of tile widths, and the smallest tile whose routing succeeds is kept. A placement is refused where a
block would lie on the path of another's signal riser over met4 of its own or over another riser, or
where the two clamps' rails would meet. For example (blocks 2 um apart):

    +-----------------------------------------+  <- signal pins (met4) on the top edge
    |   met3 tracks, each above the blocks    |
    |   under its own x-span                  |
    +-------------+------------+--------------+
    | comparator  | clamp_1v8  |              |   met5 rails VSSA VDDA VSSD VDDD run across the
    +-------------+------------+  bandgap     |   whole tile over their clamp's plates (blocks
    | trim_if     | clamp_3v3  |              |   use met4 at most)
    +-------------+------------+--------------+  <- CODE<k> pins (met4) on the bottom edge

Power: each supply rail (met5, the tile's supply pin over its clamp) lies over its own clamp's met3
plate and is stitched to it along the clamp's width by via3/met4/via4 stacks. The other blocks reach a
rail by a met4 branch from the rail straight up or down to their supply pin (across other blocks'
area, which has no met4 there), split in several straps where signal risers cross the pin. Rails,
branches and via stacks are sized for their stress current (blockade.tile.power states the rule and
the currents), and the sizing is checked (`TileLayout.budget`), not assumed.

Signals: every block pin of a signal net gets a met4 riser: up from a pin on the block's upper half,
down to the tile's bottom edge from one on its lower half (the trim interface's D<k> lie under its
T<k>). A net of two or more pins (VREF to the comparator, the trim bits) is joined by a met3 track
above the blocks its track spans; a net that is a tile pin (VREF, the external reference VEXT, the
controller's ports CMP, AZ, SELA, SELB and CODE<k>) ends in a met4 pin on the top or bottom edge. The controller
itself is Verilog (blockade/calibration/calib_ctrl.v): its ports to the tile are the tile pins CODE<k>
(trim code in), AZ, SELA, SELB (comparator phases in) and CMP (comparator out).

What the tile needs of a block's pins: a pin rectangle with its label on the pin datatype in the
block's top cell, on met1 to met4, for every port of its netlist. The tile reaches each pin with a
vertical met4 strap inside the pin's x-range, so two pins must not share an x-range unless one's
strap can pass the other (pins along a block's top or bottom edge, side by side, suit it). A pin
narrower than the strap gets a pad when the block's own metal leaves room.

Grounds: VSSA and VSSD join only through the substrate. The 1.8 V clamp sits under a substrate-cut
marker (blockade.pdk.layers.SUBCUT), so extraction sees its p-substrate as VSSD, not as the global
substrate (VSSA). Blocks spanning both domains mark their own 1.8 V part. Every block keeps each of
its devices in a tap ring of its own, so blocks of the two domains may sit side by side, BLOCK_GAP
apart (the latch-up rule runs on the whole tile).
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from typing import Any

import gdstk
import numpy as np

from blockade.layout import lef
from blockade.layout.primitives import Box, LayoutError, Shapes, nm, pin, snap_down, snap_up
from blockade.params import ParamError
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.tile import fill, power
from blockade.tile.params import TRIM_BITS, TileParams

BLOCK_GAP = nm(2.0)          # between block boundaries (their outer rings sit 0.5 um inside them)
EDGE = nm(R.M5_SPACE) // 2   # tile metal stays half a met5 spacing inside the boundary
STITCH_W = nm(4.0)           # met4 patch of a rail-to-plate via stack (two via4 columns)
STITCH_PITCH = nm(12.0)
RISER_W = nm(1.5)            # met4 signal riser: holds a via3 pad and a via4 pad
# met3 channel track: a via3 with its 0.09 um met3 enclosure (via3.5) under a riser, 0.06 um to spare;
# the tracks carry signals only
TRACK_W = nm(0.5)
TRACK_SPACE = nm(R.M3_SPACE)
TRACK_GAP = nm(0.5)          # block boundary to the first track (blocks keep their met3 inside the boundary)
M4_KEEP = nm(R.M4_WIDE_SPACE)
BRANCH_W = nm(4.0)           # met4 branch width when its current needs less and the pin is wider
PIN_LEN = nm(2.0)
# A pad the tile adds over a pin too narrow for its via stack: one via3 (0.2 um) with 0.09 um of met3
# around it, 0.1 um to spare; kept a met3 spacing (met3.2: 0.3 um, more than met1/met2's) from the
# block's own metal.
PAD_MIN = nm(0.48)
PAD_KEEP = nm(0.3)            # length of a signal pin at the top edge

SUPPLIES = ("VDDA", "VSSA", "VDDD", "VSSD")
RAIL_KIND = {"VDDA": "supply", "VSSA": "ground", "VDDD": "supply", "VSSD": "ground"}
SIGNAL_PINS = ("VREF", "VEXT", "CMP", "AZ", "SELA", "SELB", *[f"CODE{k}" for k in range(TRIM_BITS)])
PIN_DIRECTION = {"VREF": "OUTPUT", "VEXT": "INPUT", "CMP": "OUTPUT", "AZ": "INPUT", "SELA": "INPUT", "SELB": "INPUT",
                 **{f"CODE{k}": "INPUT" for k in range(TRIM_BITS)}}

# Tile net of every port of a block ("<k>" stands for a bit index). Clamps: VDD/VSS of their domain.
PORT_NETS = {
    "trim_if": {"VDD1": "VDDD", "VSS1": "VSSD", "VDD2": "VDDA", "VSS2": "VSSA", "D<k>": "CODE<k>", "T<k>": "TRIM<k>"},
    "bandgap": {"VDD": "VDDA", "VSS": "VSSA", "VREF": "VREF", "TRIM<k>": "TRIM<k>"},
    "calibration": {"VDD2": "VDDA", "VSS2": "VSSA", "INP": "VREF", "INN": "VEXT", "VDD1": "VDDD", "VSS1": "VSSD",
                    "AZ": "AZ", "SELA": "SELA", "SELB": "SELB", "OUT": "CMP"},
}
# Supply pins that carry the whole stress pulse: the ground diode pair of the trim interface.
PEAK_PORTS = {("trim_if", "VSS1"), ("trim_if", "VSS2")}

PIN_METAL = {L.PIN[m].spec: m for m in L.PIN}
METAL_LAYER = {"li1": L.LI, **power.METAL_LAYER}


# ---------------------------------------------------------------- nets

def subckt_ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
    if not m:
        raise ValueError(f"{cell}: no .subckt {cell} in its netlist")
    return m.group(1).split()


def domain(tp: TileParams, inst: Any) -> str:
    """A for the 3.3 V clamp, D for the 1.8 V clamp."""
    return "A" if inst.cell == tp.clamp_3v3.name else "D"


def port_nets(tp: TileParams, inst: Any, ports: list[str]) -> dict[str, str]:
    """Tile net of each port of a block instance; a port the tile does not know is an error."""
    if inst.block == "clamp":
        table = {"VDD": f"VDD{domain(tp, inst)}", "VSS": f"VSS{domain(tp, inst)}"}
    else:
        table = PORT_NETS[inst.block]
    out = {}
    for port in ports:
        for pat, net in table.items():
            m = re.fullmatch(pat.replace("<k>", r"(\d+)"), port)
            if m:
                out[port] = net.replace("<k>", m.group(1)) if m.groups() else net
                break
        else:
            raise LayoutError(f"{inst.cell}: port {port} has no tile net (blockade.tile.assemble.PORT_NETS)")
    return out


def tile_ports(nets: set[str]) -> list[str]:
    return [n for n in (*SUPPLIES, *SIGNAL_PINS) if n in nets]


def tile_netlist(tp: TileParams, insts: list | None = None) -> str:
    from blockade import blocks

    insts = blocks.instances(tp) if insts is None else insts
    sub, calls, used = [], [], set()
    for inst in insts:
        text = inst.netlist(inst.params)
        ports = subckt_ports(text, inst.cell)
        nets = port_nets(tp, inst, ports)
        used |= set(nets.values())
        sub.append(text)
        calls.append(f"X{inst.cell} {' '.join(nets[p] for p in ports)} {inst.cell}")
    top = [f"* blockade-ref tile {tp.name}", f".subckt {tp.name} {' '.join(tile_ports(used))}", *calls,
           f".ends {tp.name}", ""]
    return "\n".join(sub + top)


# ---------------------------------------------------------------- blocks as placed cells

def _box(points) -> Box:
    (x0, y0), (x1, y1) = points.min(axis=0), points.max(axis=0)
    return Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def cell_pins(cell: gdstk.Cell) -> dict[str, list[tuple[str, Box]]]:
    """Ports of a block's top cell: pin-datatype rectangles named by a pin-datatype label inside them."""
    rects = [(PIN_METAL[(p.layer, p.datatype)], _box(p.points)) for p in cell.polygons
             if (p.layer, p.datatype) in PIN_METAL]
    pins: dict[str, list[tuple[str, Box]]] = {}
    for lb in cell.labels:
        metal = PIN_METAL.get((lb.layer, lb.texttype))
        if metal is None:
            continue
        x, y = round(lb.origin[0] * 1000), round(lb.origin[1] * 1000)
        for m, b in rects:
            if m == metal and b.x0 <= x <= b.x1 and b.y0 <= y <= b.y1 and (m, b) not in pins.get(lb.text, []):
                pins.setdefault(lb.text, []).append((m, b))
    return pins


def cell_boundary(cell: gdstk.Cell) -> Box:
    """The block's prBoundary rectangle, else its bounding box."""
    marks = [p for p in cell.polygons if (p.layer, p.datatype) == L.BOUNDARY.spec]
    return _box(marks[0].points if marks else np.array(cell.bounding_box()))


@dataclass
class Placed:
    inst: Any
    cell: gdstk.Cell
    library: gdstk.Library
    boundary: Box                                   # tile coordinates
    pins: dict[str, list[tuple[str, Box]]]          # port -> [(metal, box)], tile coordinates
    nets: dict[str, str]                            # port -> tile net
    met4: list[Box]                                 # the block's own met4 (keep-out for tile met4)
    metal: dict[str, list[Box]] = field(default_factory=dict)  # its met1..met3 and via1..via3 (keep-outs)
    dx: int = 0
    dy: int = 0


def load_block(tp: TileParams, inst: Any) -> Placed:
    lay = inst.layout(inst.params)
    cell = next((c for c in lay.library.cells if c.name == inst.cell), None)
    if cell is None:
        raise LayoutError(f"{inst.block}: its layout has no top cell {inst.cell}")
    b = cell_boundary(cell)
    ports = subckt_ports(inst.netlist(inst.params), inst.cell)
    pins = cell_pins(cell)
    missing = [p for p in ports if p not in pins]
    if missing:
        raise LayoutError(f"{inst.cell}: port(s) {', '.join(missing)} have no pin shape in its layout")
    met4 = [_box(p.points) for p in cell.get_polygons(layer=L.MET4.layer, datatype=L.MET4.datatype)]
    metal = {name: [_box(p.points) for p in cell.get_polygons(layer=lay.layer, datatype=lay.datatype)]
             for name, lay in (("met1", L.MET1), ("met2", L.MET2), ("met3", L.MET3), ("via1", L.VIA1),
                               ("via2", L.VIA2), ("via3", L.VIA3))}
    placed = Placed(inst, cell, lay.library, b, pins, port_nets(tp, inst, ports), met4, metal)
    return move(placed, -b.x0, -b.y0)


def move(p: Placed, dx: int, dy: int) -> Placed:
    return Placed(p.inst, p.cell, p.library, p.boundary.moved(dx, dy),
                  {k: [(m, b.moved(dx, dy)) for m, b in v] for k, v in p.pins.items()}, p.nets,
                  [b.moved(dx, dy) for b in p.met4],
                  {m: [b.moved(dx, dy) for b in v] for m, v in p.metal.items()}, p.dx + dx, p.dy + dy)


def signal_ports(p: Placed) -> list[str]:
    return [port for port, net in p.nets.items() if net not in SUPPLIES]


def goes_down(p: Placed, port: str) -> bool:
    """A signal pin in the lower half of its block is reached from below (a riser going up would
    cross the block's pins above it, e.g. the trim interface's D<k> under its T<k>)."""
    _, pb = max(p.pins[port], key=lambda mb: mb[1].area_um2)
    return pb.cy < p.boundary.cy


@dataclass
class Floorplan:
    """Where each block goes. The clamps' supply rails run across the whole tile over their plates,
    so the two clamps sit at heights where their rails do not meet."""

    offsets: dict[str, tuple[int, int]]    # cell -> where its boundary's lower left corner goes
    order: list[str]                       # the order the blocks were placed in
    width: int
    height: int                            # blocks, tracks and edge pins (rails come on top when taller)
    tracks: dict[str, Box]                 # net joining two or more blocks -> its met3 track

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6


def _pin_box(p: Placed, port: str) -> Box:
    return max(p.pins[port], key=lambda mb: mb[1].area_um2)[1]


def _meet(a: tuple, b: tuple) -> bool:
    """Two (x0, y0, x1, y1) rectangles overlap."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Packing:
    """What the floorplan needs of each block (at the origin), computed once: size, signal pins with
    the way each is reached, its met4, and the heights of the clamps' rails. Rectangles are plain
    (x0, y0, x1, y1) tuples here: thousands of placements are tried."""

    def __init__(self, tp: TileParams, blocks: list[Placed]):
        self.size = {p.inst.cell: (p.boundary.w, p.boundary.h) for p in blocks}
        self.signals = {p.inst.cell: [(p.nets[s], _pin_box(p, s), goes_down(p, s)) for s in signal_ports(p)]
                        for p in blocks}
        # risers may run a riser's width either side of their pin: up from a pin reached from above,
        # down to the tile's edge from one reached from below
        self.risers = {c: [(pb.x0 - RISER_W, pb.x1 + RISER_W, pb.y1 if down else pb.y0, down)
                           for _, pb, down in sigs] for c, sigs in self.signals.items()}
        self.met4 = {p.inst.cell: [(b.x0 - M4_KEEP, b.y0 - M4_KEEP, b.x1 + M4_KEEP, b.y1 + M4_KEEP) for b in p.met4]
                     for p in blocks}
        self.rails = {p.inst.cell: rail_bands(tp, p) for p in blocks if p.inst.block == "clamp"}
        self.rail_of = {net: (p.inst.cell, k) for p in blocks if p.inst.block == "clamp"
                        for k, net in enumerate(p.nets.values())}
        self.supplies = {p.inst.cell: [(net, max(p.pins[port], key=lambda mb: mb[1].area_um2)[1],
                                        power.strap_width_needed(power.PEAK_CURRENT if (p.inst.block, port) in PEAK_PORTS
                                                                 else power.SUPPLY_STRESS))
                                       for port, net in p.nets.items() if net in SUPPLIES]
                         for p in blocks if p.inst.block != "clamp"}

    def shadows(self, c: str, x: int, y: int) -> list[tuple]:
        return [(x + a, 0, x + b, y + yy) if down else (x + a, y + yy, x + b, 10 ** 9)
                for a, b, yy, down in self.risers[c]]

    def place(self, order: list[str], width: int) -> dict[str, Box] | None:
        """Bottom-left placement of the cells in `order` within `width`: each at the lowest, then
        leftmost, spot where its risers and those of the blocks placed before cross no block's met4
        nor each other, and the two clamps' rails do not meet."""
        spans: dict[str, tuple] = {}
        for c in order:
            w, h = self.size[c]
            spots = []
            for x in sorted({0, *(s[2] + BLOCK_GAP for s in spans.values())}):
                if x + w <= width:
                    y = max((s[3] + BLOCK_GAP for s in spans.values() if s[0] < x + w and x < s[2]), default=0)
                    spots.append((y, x))
            for y, x in sorted(spots):
                if self.fits(c, x, y, spans):
                    spans[c] = (x, y, x + w, y + h)
                    break
            else:
                return None
        return {c: Box(*s) for c, s in spans.items()}

    def fits(self, c: str, x: int, y: int, spans: dict[str, tuple]) -> bool:
        mine = self.shadows(c, x, y)
        my_m4 = [(a + x, b + y, cc + x, d + y) for a, b, cc, d in self.met4[c]]
        for o, s in spans.items():
            theirs = self.shadows(o, s[0], s[1])
            if any(_meet(r, q) for r in mine for q in theirs):
                return False
            if any(_meet(r, (a + s[0], b + s[1], cc + s[0], d + s[1])) for r in mine for a, b, cc, d in self.met4[o]):
                return False
            if any(_meet(r, m) for r in theirs for m in my_m4):
                return False
            if c in self.rails and o in self.rails:
                space = nm(R.M5_SPACE)
                if any(a + y < b1 + s[1] + space and a1 + s[1] < b + y + space
                       for a, b in self.rails[c] for a1, b1 in self.rails[o]):
                    return False
        return True

    def branches_clear(self, spans: dict[str, Box]) -> bool:
        """Whether each supply pin keeps, between itself and its rail, a free met4 span as wide as
        its branch needs (or as the pin) beside every block's met4 on the way."""
        for c, pins in self.supplies.items():
            for net, pb, need in pins:
                if net not in self.rail_of:
                    continue
                clamp, k = self.rail_of[net]
                band = self.rails[clamp][k]
                ry0, ry1 = spans[clamp].y0 + band[0], spans[clamp].y0 + band[1]
                x0, x1 = spans[c].x0 + pb.x0, spans[c].x0 + pb.x1
                y0, y1 = min(ry0, spans[c].y0 + pb.y0), max(ry1, spans[c].y0 + pb.y1)
                cuts = sorted((a + spans[o].x0, cc + spans[o].x0) for o in self.met4 for a, b, cc, d in self.met4[o]
                              if b + spans[o].y0 < y1 and y0 < d + spans[o].y0 and a + spans[o].x0 < x1
                              and x0 < cc + spans[o].x0)
                free, x = 0, x0
                for a, b in cuts:
                    free += max(0, min(a, x1) - x)
                    x = max(x, b)
                free += max(0, x1 - x)
                if free < min(need, x1 - x0):
                    return False
        return True

    def plan(self, spans: dict[str, Box], order: list[str]) -> Floorplan:
        """Tracks and edge pins around placed blocks: a track per net joining two or more blocks, above
        the blocks under its x-span (TRACK_GAP above them) and clear of the other tracks; a tile pin
        reached from above lies on the top edge, at least EDGE above its block (the pin is the top
        PIN_LEN of its riser)."""
        width, height = max(b.x1 for b in spans.values()), max(b.y1 for b in spans.values())
        nets: dict[str, list[Box]] = {}
        for c, sigs in self.signals.items():
            for net, pb, down in sigs:
                nets.setdefault(net, []).append(pb.moved(spans[c].x0, spans[c].y0))
                if net in SIGNAL_PINS and not down:
                    height = max(height, spans[c].y1 + EDGE)
        tracks: dict[str, Box] = {}
        for net in sorted((n for n, v in nets.items() if len(v) > 1), key=lambda n: (min(b.x0 for b in nets[n]), n)):
            x0, x1 = min(b.x0 for b in nets[net]), max(b.x1 for b in nets[net])
            y = max(s.y1 for s in spans.values() if s.x0 < x1 and x0 < s.x1) + TRACK_GAP
            while True:
                t = Box(x0, y, x1, y + TRACK_W)
                clash = [o for o in tracks.values() if _overlap(o.grow(TRACK_SPACE), t)]
                if not clash:
                    break
                y = max(o.y1 for o in clash) + TRACK_SPACE
            tracks[net] = t
            height = max(height, t.y1 + EDGE)
        return Floorplan({c: (b.x0, b.y0) for c, b in spans.items()}, order, width, height, tracks)


def rail_bands(tp: TileParams, p: Placed) -> list[tuple[int, int]]:
    """The heights (relative to the clamp) its two rails take at their widest."""
    out = []
    for port, net in p.nets.items():
        plate = max((b for _, b in p.pins[port]), key=lambda b: b.area_um2)
        w = max(rail_widths(tp, plate, net))
        out.append((plate.cy - w // 2 - p.boundary.y0, plate.cy + w // 2 - p.boundary.y0))
    return out


MAX_ORDERS = 120       # placement orders tried (all of them up to five blocks, the tile's)


def floorplans(tp: TileParams, blocks: list[Placed]) -> list[Floorplan]:
    """Bottom-left placements of the blocks in every order (largest first) within a range of tile
    widths (sums of the blocks' widths), smallest tile area first."""
    pack = Packing(tp, blocks)
    cells = sorted(pack.size, key=lambda c: -pack.size[c][0] * pack.size[c][1])
    widths = {sum(pack.size[c][0] + BLOCK_GAP for c in sub) - BLOCK_GAP
              for k in range(1, len(cells) + 1) for sub in itertools.combinations(cells, k)}
    widths = sorted(w for w in widths if w >= max(s[0] for s in pack.size.values()))
    seen, plans = set(), []
    for order in itertools.islice(itertools.permutations(cells), MAX_ORDERS):
        for width in widths:
            spans = pack.place(list(order), width)
            if spans is None or not pack.branches_clear(spans):
                continue
            key = tuple(sorted((c, b.x0, b.y0) for c, b in spans.items()))
            if key not in seen:
                seen.add(key)
                plans.append(pack.plan(spans, list(order)))
    if not plans:
        raise LayoutError("no floorplan leaves every block's signal risers and supply branches a path to their "
                          "pins clear of the blocks' met4 (no room for the met4 risers or branches)")
    return sorted(plans, key=lambda f: (f.area_um2, f.height, sorted(f.offsets.items())))


# ---------------------------------------------------------------- tile metal

@dataclass
class TileLayout:
    library: gdstk.Library
    boundary: Box
    pins: dict[str, tuple[str, Box]]                # tile pin -> (metal, box)
    blocks: dict[str, Box]                          # cell -> placed boundary
    rails: dict[str, "Rail"]
    budget: list[power.StrapBudget]
    met4: list[Box] = field(default_factory=list)   # tile-level met4 (branches, risers, stitches)
    order: list[str] = field(default_factory=list)           # the floorplan's placement order
    block_met4: list[Box] = field(default_factory=list)      # the blocks' own met4
    fill: fill.FillResult | None = None                     # the tile's fill and the densities it lifts

    @property
    def area_um2(self) -> float:
        return self.boundary.area_um2


class Met4Plan:
    """Tile met4 boxes, kept apart from each other and from the blocks' own met4."""

    def __init__(self, keepout: list[Box]):
        self.keepout = list(keepout)
        self.boxes: list[Box] = []

    def free(self, b: Box) -> bool:
        g = b.grow(M4_KEEP)
        return not any(g.x0 < k.x1 and k.x0 < g.x1 and g.y0 < k.y1 and k.y0 < g.y1
                       for k in self.keepout + self.boxes)

    def place(self, xs: list[int], width: int, y0: int, y1: int, what: str, fits=lambda b: None) -> Box:
        """The first free vertical strip of `width` at one of the candidate left edges `xs` for which
        `fits(strip)` finds nothing in the way (it returns why not, else None)."""
        why = "every position within the pin is taken or crosses the block's own met4"
        for x in xs:
            b = Box(x, y0, x + width, y1)
            if self.free(b):
                reason = fits(b)
                if reason is None:
                    self.boxes.append(b)
                    return b
                why = reason
        raise LayoutError(f"no room for the met4 {what}: {why}")

    def place_split(self, lo: int, hi: int, width: int, least: int, y0: int, y1: int, what: str,
                    fits=lambda b: None) -> list[Box]:
        """Vertical strips within [lo, hi] from y0 to y1, each at least `least` wide, together
        `width` wide, in the free spans between what is already there (widest span first)."""
        cuts = sorted((k.x0 - M4_KEEP, k.x1 + M4_KEEP) for k in self.keepout + self.boxes
                      if k.y0 < y1 + M4_KEEP and y0 - M4_KEEP < k.y1)
        spans, x = [], lo
        for a, b in cuts:
            if a > x:
                spans.append((x, min(a, hi)))
            x = max(x, b)
        spans.append((x, hi))
        spans = sorted(((snap_up(a), snap_down(b)) for a, b in spans if b - a >= least), key=lambda s: s[0] - s[1])
        got: list[Box] = []
        for a, b in spans:
            left = width - sum(g.w for g in got)
            if left <= 0:
                break
            strip = Box(a, y0, a + min(b - a, max(left, least)), y1)
            if self.free(strip) and fits(strip) is None:
                self.boxes.append(strip)
                got.append(strip)
        if sum(g.w for g in got) < width:
            raise LayoutError(f"no room for the met4 {what}: {sum(g.w for g in got) / 1000:.2f} um of free "
                              f"spans over the pin, {width / 1000:.2f} um needed")
        return got


def _candidates(lo: int, hi: int, width: int) -> list[int]:
    """Left edges of a strip of `width` inside [lo, hi] (or centred on it when wider), centre first."""
    step = nm(0.5)
    centre = snap_down((lo + hi - width) // 2)
    if hi - lo <= width:
        return [centre]
    out = [centre]
    for k in range(1, (hi - lo) // step + 1):
        for x in (centre - k * step, centre + k * step):
            if lo <= x and x + width <= hi:
                out.append(x)
    return out


@dataclass(frozen=True)
class Rail:
    """A supply rail (met5): over its clamp's plate (the tile pin) and on across the tile."""

    net: str
    pin: Box                       # over the clamp
    beyond: tuple[Box, ...]        # left and right of the clamp, to the tile's edges

    @property
    def boxes(self) -> list[Box]:
        return [self.pin, *self.beyond]


def stitch_count(plate: Box) -> int:
    """Via stacks across a plate of this width."""
    return max(1, (plate.w - STITCH_W) // STITCH_PITCH + 1)


def rail_widths(tp: TileParams, plate: Box, net: str) -> tuple[int, int]:
    """nm of met5 of a rail over its clamp's plate (with the plate it carries the full stress current,
    and its via stacks across the plate hold the via4 that current needs, a quarter to spare for
    stacks that tile met4 crossing the clamp displaces) and beyond the clamp (a parameter, or its
    current alone)."""
    kind = RAIL_KIND[net]
    pitch = nm(R.VIA4_W + R.VIA4_SPACE)
    cols = (STITCH_W - 2 * nm(R.VIA4_M5_ENC) + nm(R.VIA4_SPACE)) // pitch
    rows = math.ceil(1.25 * power.cuts_needed(power.PEAK_CURRENT, "via4") / (cols * stitch_count(plate)))
    over = max(nm(power.pin_rail_width_needed(plate.h / 1000)),
               snap_up(rows * pitch - nm(R.VIA4_SPACE) + 2 * nm(R.VIA4_M5_ENC)))
    beyond = {"ground": tp.ground_rail_w, "supply": tp.supply_rail_w}[kind] or power.rail_width_needed(kind)
    return over, nm(round(beyond, 2))


def place_rails(tp: TileParams, clamps: list[Placed], width: int) -> dict[str, Rail]:
    """Each rail centred on its clamp's plate, as wide as its current needs (wider beyond the clamp
    than over it, where the plate carries part of it); rails pushed up where two would come too close."""
    want = []
    for p in clamps:
        for port, net in p.nets.items():
            plate = max((b for _, b in p.pins[port]), key=lambda b: b.area_um2)
            want.append((plate.cy, *rail_widths(tp, plate, net), net, p))
    rails, top = {}, EDGE - nm(R.M5_SPACE)
    for cy, w_pin, w_beyond, net, p in sorted(want, key=lambda t: t[:4]):
        w = w_pin = max(w_pin, w_beyond)     # over the clamp as wide as anywhere: more room for stitches
        y0 = max(snap_down(cy - w // 2), top + nm(R.M5_SPACE), EDGE)
        cy = y0 + w // 2
        pin_y0, beyond_y0 = snap_down(cy - w_pin // 2), snap_down(cy - w_beyond // 2)
        x0, x1 = max(p.boundary.x0, EDGE), min(p.boundary.x1, width - EDGE)
        beyond = tuple(Box(a, beyond_y0, b, beyond_y0 + w_beyond) for a, b in ((EDGE, x0), (x1, width - EDGE)) if b > a)
        rails[net] = Rail(net, Box(x0, pin_y0, x1, pin_y0 + w_pin), beyond)
        top = y0 + w
    return rails


def stitch_rail(sh: Shapes, m4: Met4Plan, rail: Box, plate: Box, net: str, what: str) -> list[power.StrapBudget]:
    """A clamp's met3 plate into the rail over it: via3/met4/via4 stacks in strips across the plate,
    each moved aside (up to half a pitch) from tile met4 crossing there. Rail and plate then carry
    the pin's current side by side."""
    ov = _overlap(rail, plate)
    counts = {"via3": 0, "via4": 0}
    if ov is not None and ov.w >= STITCH_W:
        n = max(1, (ov.w - STITCH_W) // STITCH_PITCH + 1)
        pitch = (ov.w - STITCH_W) // (n - 1) if n > 1 else 0
        for k in range(n):
            x = snap_down(ov.x0 + k * pitch)
            lo, hi = max(ov.x0, x - STITCH_PITCH // 2), min(ov.x1, x + STITCH_W + STITCH_PITCH // 2)
            spot = next((Box(c, ov.y0, c + STITCH_W, ov.y1) for c in [x] + _candidates(lo, hi, STITCH_W)
                         if m4.free(Box(c, ov.y0, c + STITCH_W, ov.y1))), None)
            if spot is None:
                continue
            m4.boxes.append(spot)
            for via, c in power.via_stack(sh, spot, "met3", "met5", net).items():
                counts[via] += c
        x = ov.x0     # more stacks wherever the plate is still free, while the via4 are too few
        while counts["via4"] < power.cuts_needed(power.PEAK_CURRENT, "via4") and x + STITCH_W <= ov.x1:
            spot = Box(x, ov.y0, x + STITCH_W, ov.y1)
            if not m4.free(spot):
                x += nm(0.5)
                continue
            m4.boxes.append(spot)
            for via, c in power.via_stack(sh, spot, "met3", "met5", net).items():
                counts[via] += c
            x = spot.x1 + M4_KEEP
    current = power.PEAK_CURRENT
    widths = {"met5": rail.h / 1000, "met3": plate.h / 1000}
    return [power.StrapBudget(f"{what}: rail and plate", current, power.capacity(widths),
                              f"met5 {widths['met5']:.2f} um + met3 plate {widths['met3']:.2f} um"),
            power.StrapBudget(f"{what}: via stacks", current, float("inf"), "", counts["via3"],
                              power.cuts_needed(current, "via3"), counts["via4"], power.cuts_needed(current, "via4"))]


def clamp_too_small(tp: TileParams, p: Placed, port: str, plate: Box, budget: list) -> ParamError:
    """A clamp whose plates cannot take its rails: a parameter set the tile rejects, naming the field."""
    field_name = "clamp_3v3" if domain(tp, p.inst) == "A" else "clamp_1v8"
    return ParamError(
        f"{field_name}.clamp_finger_w = {p.inst.params.clamp_finger_w}: the clamp's {port} plate is "
        f"{plate.h / 1000:.2f} um tall, too small to carry the tile's {p.nets[port]} rail and its via stacks "
        f"({'; '.join(b.text() for b in budget if not b.ok)}); allowed: a clamp large enough for its rails "
        f"(a larger {field_name}.clamp_finger_w or clamp_fingers)")


def _overlap(a: Box, b: Box) -> Box | None:
    x0, y0, x1, y1 = max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1)
    return Box(x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


def unreachable(m4: Box, pin_metal: str, pin_box: Box, net: str, p: Placed) -> str | None:
    """Why a strap at `m4` cannot reach the pin, or None if it can."""
    try:
        connect_down(Shapes(), m4, pin_metal, pin_box, net, p)
    except LayoutError as exc:
        return str(exc)
    return None


def connect_down(sh: Shapes, m4: Box, pin_metal: str, pin_box: Box, net: str, p: Placed) -> dict[str, int]:
    """Via stack from a block pin up to a met4 strap over it. A pin too narrow for the stack gets a pad
    just wide enough for one column of cuts over it. The tile's metal under met4 (the pad, and the
    stack's metals above the pin's) must keep a spacing from the block's own metal, and its cuts from
    the block's cuts; else the pin is too small for the tile to reach."""
    if pin_metal == "met4":
        return {}
    region = _overlap(m4, pin_box)
    counts = power.via_stack(Shapes(), region, pin_metal, "met4", net, p.metal) if region else {}
    padded = region is None or not all(counts.values())
    if padded:
        region = pin_box
        if region.w < PAD_MIN:
            region = region.grow(snap_up((PAD_MIN - region.w + 1) // 2), 0)
        if region.h < PAD_MIN:
            region = region.grow(0, snap_up((PAD_MIN - region.h + 1) // 2))
        region = _overlap(region, m4) or region
    stack = power.METALS[power.METALS.index(pin_metal):power.METALS.index("met4")]
    for metal in stack if padded else stack[1:]:
        near = region.grow(PAD_KEEP)
        clash = [b for b in p.metal.get(metal, []) if _overlap(b, near)
                 and not (metal == pin_metal and _overlap(b, pin_box))]
        if clash:
            raise LayoutError(f"{p.inst.cell}: pin of {net} ({pin_box} on {pin_metal}) is too small for the tile "
                              f"to reach: its via stack would touch the block's {metal} at {clash[0]}")
    if padded:
        sh.add(METAL_LAYER[pin_metal], region, net)
    counts = power.via_stack(sh, region, pin_metal, "met4", net, p.metal)
    if not all(counts.values()):
        raise LayoutError(f"{p.inst.cell}: pin of {net} ({pin_box} on {pin_metal}) is too small for the tile to "
                          f"reach: no room for a via stack under the strap {m4} (cuts per via layer: {counts})")
    return counts


def landing(plan: Met4Plan, strap: Box, rail: Box, via4: int) -> Box:
    """Where a strap meets its rail: the strap itself when its overlap holds `via4` cuts, else a met4
    pad around the strap across the rail, as wide as those cuts need (when the place is free)."""
    ov = _overlap(strap, rail)
    pitch = nm(R.VIA4_W + R.VIA4_SPACE)
    rows = max(1, (ov.h - 2 * nm(R.VIA4_M5_ENC) + nm(R.VIA4_SPACE)) // pitch)
    cols = -(-via4 // rows)
    width = snap_up(cols * pitch - nm(R.VIA4_SPACE) + 2 * nm(R.VIA4_M5_ENC))
    if width <= strap.w:
        return strap
    plan.boxes.remove(strap)
    lo, hi = max(rail.x0, strap.x1 - width), min(rail.x1, strap.x0 + width)
    pad = next((b for x in _candidates(lo, hi, width)
                if plan.free(b := Box(x, ov.y0, x + width, ov.y1)) and b.x0 <= strap.x0 and strap.x1 <= b.x1), None)
    plan.boxes.append(strap)
    if pad is None:
        return strap
    plan.boxes.append(pad)
    return pad


def branch(sh: Shapes, plan: Met4Plan, p: Placed, port: str, rails: Rail) -> power.StrapBudget:
    """met4 from the rail to a supply pin of a block, sized for the pin's stress current, from the
    part of the rail (over the clamps or beyond) most of the pin lies along."""
    net = p.nets[port]
    current = power.PEAK_CURRENT if (p.inst.block, port) in PEAK_PORTS else power.SUPPLY_STRESS
    metal, pb = max(p.pins[port], key=lambda mb: mb[1].area_um2)
    rail = max(rails.boxes, key=lambda r: min(r.x1, pb.x1) - max(r.x0, pb.x0))
    if metal not in ("met1", "met2", "met3", "met4"):
        raise LayoutError(f"{p.inst.cell}: supply pin {port} on {metal}; the tile reaches pins on met1 to met4")
    width = max(power.strap_width_needed(current), nm(R.VIA4_W) + 2 * nm(R.VIA4_M5_ENC))
    width = max(width, min(pb.w, BRANCH_W))  # as wide as the pin allows, up to BRANCH_W
    lo, hi = max(pb.x0, p.boundary.x0, rail.x0), min(pb.x1, p.boundary.x1, rail.x1)
    y0, y1 = min(rail.y0, pb.y0), max(rail.y1, pb.y1)
    what = f"branch {net} to {p.inst.cell}.{port}"
    try:
        straps = [plan.place(_candidates(lo, hi, width), width, y0, y1, what, lambda b: unreachable(b, metal, pb, net, p))]
    except LayoutError:   # no single strap fits (the block's signal risers cross the pin): several side by side
        straps = plan.place_split(lo, hi, width, nm(R.VIA4_W) + 2 * nm(R.VIA4_M5_ENC), y0, y1, what,
                                  lambda b: unreachable(b, metal, pb, net, p))
    counts: dict[str, int] = {}
    for strap in straps:
        sh.add(L.MET4, strap, net)
        share = math.ceil(power.cuts_needed(current, "via4") * strap.w / sum(b.w for b in straps))
        land = landing(plan, strap, rail, share)
        if land != strap:
            sh.add(L.MET4, land, net)
        for via, n in {**connect_down(sh, strap, metal, pb, net, p),
                       **power.via_stack(sh, _overlap(land, rail), "met4", "met5", net)}.items():
            counts[via] = counts.get(via, 0) + n
    total = sum(b.w for b in straps)
    return power.StrapBudget(f"{net} rail -> {p.inst.cell}.{port}", current,
                             power.capacity({"met4": total / 1000}),
                             f"met4 {' + '.join(f'{b.w / 1000:.2f}' for b in straps)} um",
                             counts.get("via3", 0), power.cuts_needed(current, "via3") if metal != "met4" else 0,
                             counts.get("via4", 0), power.cuts_needed(current, "via4"))


TRIES = 12     # floorplans tried, smallest first, before giving up with the first one's reason


def build_tile(tp: TileParams, insts: list | None = None) -> TileLayout:
    """The tile of the registered blocks (or of `insts`, a list of blocks.Instance) in the smallest
    floorplan whose routing succeeds."""
    from blockade import blocks

    insts = blocks.instances(tp) if insts is None else insts
    full = [load_block(tp, i) for i in insts]
    errors = []
    for plan in floorplans(tp, full)[:TRIES]:
        placed = [move(p, *plan.offsets[p.inst.cell]) for p in full]
        try:
            lay = route(tp, placed, plan)
        except (LayoutError, ParamError) as exc:   # this floorplan leaves too little room: the next one
            errors.append(exc)
            continue
        add_fill(tp, lay)
        return lay
    raise errors[0]


def add_fill(tp: TileParams, lay: TileLayout) -> None:
    """The tile's fill (blockade.tile.fill) in a cell of its own under the top cell."""
    top = next(c for c in lay.library.cells if c.name == tp.name)
    lay.fill = fill.tile_fill(top, lay.boundary)
    cell = lay.fill.shapes.to_cell(gdstk.Cell(f"{tp.name}_fill"))
    lay.library.add(cell)
    top.add(gdstk.Reference(cell))


def route(tp: TileParams, placed: list[Placed], plan: Floorplan) -> TileLayout:
    """Rails, branches, risers, tracks and pins of the tile around blocks placed by `plan`."""
    lib = gdstk.Library(tp.name)
    top = gdstk.Cell(tp.name)
    names: dict[str, str] = {}
    for p in placed:
        for c in p.library.cells:
            if c.name in names and names[c.name] != p.inst.cell:
                raise LayoutError(f"cell name {c.name} is used by both {names[c.name]} and {p.inst.cell}")
            if c.name not in names:
                names[c.name] = p.inst.cell
                lib.add(c)
        top.add(gdstk.Reference(p.cell, (p.dx / 1000.0, p.dy / 1000.0)))
    sh = Shapes()
    clamps = [p for p in placed if p.inst.block == "clamp"]
    others = [p for p in placed if p.inst.block != "clamp"]
    for p in clamps:
        if domain(tp, p.inst) == "D":
            sh.add(L.SUBCUT, p.boundary)
    width = plan.width
    rails = place_rails(tp, clamps, width)
    height = max(plan.height, max((b.y1 for r in rails.values() for b in r.boxes), default=0) + EDGE)
    budget = []
    for n, r in rails.items():
        for b in r.beyond:
            kind = RAIL_KIND[n]
            budget.append(power.StrapBudget(f"{n} rail beyond the clamp ({'left' if b.x1 <= r.pin.x0 else 'right'})",
                                            power.RAIL_CURRENT[kind], power.capacity({"met5": b.h / 1000}),
                                            f"met5 {b.h / 1000:.2f} um"))
    m4 = Met4Plan([m for p in placed for m in p.met4])
    # signals first (a signal pin leaves its riser little choice of place; a supply pin more, a rail
    # stitch most): risers to the channel or to the tile's edge, tracks joining a net's risers
    signal: dict[str, list[tuple[Placed, str]]] = {}
    for p in others:
        for port in signal_ports(p):
            signal.setdefault(p.nets[port], []).append((p, port))
    routed = [n for n in (*SIGNAL_PINS, *sorted(signal)) if n in signal and (n in SIGNAL_PINS or len(signal[n]) > 1)]
    routed = list(dict.fromkeys(routed))
    tracked = [n for n in routed if len(signal[n]) > 1]
    for net in tracked:
        below = [p.inst.cell for p, port in signal[net] if goes_down(p, port)]
        if below:
            raise LayoutError(f"{net}: its pin on {below[0]} is reached from below, but the net joins two "
                              "blocks and its track runs in the channel above them")
    track_y = {n: t.y0 for n, t in plan.tracks.items()}
    pins: dict[str, tuple[str, Box]] = {}
    for net in routed:
        risers = []
        for k, (p, port) in enumerate(signal[net]):
            metal, pb = max(p.pins[port], key=lambda mb: mb[1].area_um2)
            goes_to_edge = net in SIGNAL_PINS and k == 0
            y0, y1 = pb.y0, height if goes_to_edge else track_y[net] + TRACK_W
            if goes_down(p, port):
                y0, y1 = 0, pb.y1
            r = m4.place(_candidates(max(pb.x0, p.boundary.x0), min(pb.x1, p.boundary.x1), RISER_W), RISER_W,
                         y0, y1, f"riser of {net} from {p.inst.cell}.{port}",
                         lambda b: unreachable(b, metal, pb, net, p))
            sh.add(L.MET4, r, net)
            connect_down(sh, r, metal, pb, net, p)
            risers.append(r)
            if goes_to_edge:
                pins[net] = ("met4", Box(r.x0, 0, r.x1, PIN_LEN) if y0 == 0 else
                             Box(r.x0, height - PIN_LEN, r.x1, height))
        if net in track_y:
            y = track_y[net]
            t = sh.add(L.MET3, Box(min(r.x0 for r in risers), y, max(r.x1 for r in risers), y + TRACK_W), net)
            for r in risers:
                power.via_stack(sh, Box(r.x0, t.y0, r.x1, t.y1), "met3", "met4", net)
    for p in others:
        for port, net in p.nets.items():
            if net in rails:
                budget.append(branch(sh, m4, p, port, rails[net]))
    for p in clamps:
        for port, net in p.nets.items():
            plate = max((b for _, b in p.pins[port]), key=lambda b: b.area_um2)
            stitched = stitch_rail(sh, m4, rails[net].pin, plate, net, f"{net} rail over {p.inst.cell}.{port}")
            if not all(b.ok for b in stitched):
                raise clamp_too_small(tp, p, port, plate, stitched)
            budget += stitched
    boundary = Box(0, 0, width, height)
    for net, r in rails.items():
        for b in r.boxes:
            sh.add(L.MET5, b, net)
        pin(sh, "met5", r.pin, net)
        pins[net] = ("met5", r.pin)
    for net, (metal, b) in pins.items():
        if metal == "met4":
            pin(sh, "met4", b, net)
    sh.add(L.BOUNDARY, boundary)
    sh.to_cell(top)
    lib.add(top)
    return TileLayout(lib, boundary, pins, {p.inst.cell: p.boundary for p in placed}, rails, budget, m4.boxes,
                      plan.order, [m for p in placed for m in p.met4])


def tile_lef(tp: TileParams, lay: TileLayout) -> str:
    pins = {}
    for name, (metal, box) in lay.pins.items():
        if name in SUPPLIES:
            pins[name] = lef.Pin("INOUT", "GROUND" if name.startswith("VSS") else "POWER", [(metal, box)])
        else:
            pins[name] = lef.Pin(PIN_DIRECTION[name], "SIGNAL", [(metal, box)])
    obs = {m: lay.boundary for m in ("li1", "met1", "met2", "met3")}
    # met4: the blocks' own and the tile's, short of the signal pins on the top and bottom edges
    top, bottom = lay.boundary.y1 - PIN_LEN - M4_KEEP, PIN_LEN + M4_KEEP
    obs["met4"] = lay.block_met4 + [Box(b.x0, max(b.y0, bottom) if b.y0 == 0 else b.y0, b.x1, min(b.y1, top))
                                    for b in lay.met4]
    if lay.fill:    # fill squares of met4 and met5, a row of them as one rectangle
        for metal in ("met4", "met5"):
            rows = fill.rows(list(lay.fill.shapes.on(L.FILL[metal])))
            if rows:
                obs[metal] = obs.get(metal, []) + rows
    return lef.macro(tp.name, lay.boundary, pins, obs)
