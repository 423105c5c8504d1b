"""Tile assembly: the SPICE netlist, GDS and LEF of the tile from the blocks registered in
blockade.blocks (a block not built yet is absent, never half drawn).

Floorplan (x right, y up):

    +----------------------------------------------------------------+  <- signal pins (met4) on the top edge
    | channel: one met3 track per net joining two or more blocks      |
    +------------+---------------------------------------------------+
    | clamp_1v8  |  bandgap | comparator | trim interface ...          |  met5 rails VSSA VDDA VSSD VDDD
    +------------+  (the other blocks in a row, bottom-aligned)        |  run across the whole width, over
    | clamp_3v3  |                                                    |  every block (blocks use met4 at most)
    +------------+---------------------------------------------------+

Power: each supply rail (met5, the tile's supply pin) lies over its own clamp's met3 plate and is
stitched to it along the clamp's width by via3/met4/via4 stacks. The other blocks reach a rail by a
met4 branch from the rail straight up or down to their supply pin. Rails, branches and via stacks
are sized for their stress current (blockade.tile.power states the rule and the currents), and the
sizing is checked (`TileLayout.budget`), not assumed.

Signals: every block pin of a signal net gets a met4 riser to the channel above the blocks; a net of
two or more pins (VREF to the comparator, the trim bits) is joined by a met3 track there, and a net
that is a tile pin (VREF, the external reference VEXT, the controller's ports CMP, AZ, SELA, SELB and CODE<k>)
ends in a met4 pin on the top edge. The controller itself is Verilog (blockade/calibration/calib_ctrl.v):
its ports to the tile are the tile pins CODE<k> (trim code in), AZ, SELA, SELB (comparator phases in) and CMP
(comparator out).

What the tile needs of a block's pins: a pin rectangle with its label on the pin datatype in the
block's top cell, on met1 to met4, for every port of its netlist. The tile reaches each pin from above
with a vertical met4 strap inside the pin's x-range, so two pins must not share an x-range unless
the lower one's strap can pass over the upper one (pins along a block's top or bottom edge, side by
side, suit it). A pin narrower than the strap gets a pad when the block's own metal leaves room.

Grounds: VSSA and VSSD join only through the substrate. The 1.8 V clamp sits under a substrate-cut
marker (blockade.pdk.layers.SUBCUT), so extraction sees its p-substrate as VSSD, not as the global
substrate (VSSA). Blocks spanning both domains mark their own 1.8 V part.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Any

import gdstk
import numpy as np

from blockade.layout import lef
from blockade.layout.primitives import Box, LayoutError, Shapes, bbox, nm, pin, snap_down, snap_up
from blockade.params import ParamError
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.tile import power
from blockade.tile.params import TRIM_BITS, TileParams

BLOCK_GAP = nm(2.0)          # between block boundaries (their outer rings sit 0.5 um inside them)
EDGE = nm(R.M5_SPACE) // 2   # tile metal stays half a met5 spacing inside the boundary
STITCH_W = nm(4.0)           # met4 patch of a rail-to-plate via stack (two via4 columns)
STITCH_PITCH = nm(12.0)
RISER_W = nm(1.5)            # met4 signal riser: holds a via3 pad and a via4 pad
TRACK_W = nm(1.0)            # met3 channel track
TRACK_SPACE = nm(0.4)        # >= met3.2 (0.3)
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
ROW_ORDER = ("bandgap", "calibration", "trim_if")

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


def floorplan(tp: TileParams, placed: list[Placed]) -> list[Placed]:
    """Clamps stacked in the left column (3.3 V at the bottom), the other blocks in a row to its right."""
    clamps = sorted((p for p in placed if p.inst.block == "clamp"), key=lambda p: domain(tp, p.inst))
    row = sorted((p for p in placed if p.inst.block != "clamp"), key=lambda p: ROW_ORDER.index(p.inst.block))
    out, y, right = [], 0, 0
    for p in clamps:
        q = move(p, -p.boundary.x0, y - p.boundary.y0)
        out.append(q)
        y, right = q.boundary.y1 + BLOCK_GAP, max(right, q.boundary.x1)
    x = right + BLOCK_GAP if clamps else 0
    for p in row:
        q = move(p, x - p.boundary.x0, -p.boundary.y0)
        out.append(q)
        x = q.boundary.x1 + BLOCK_GAP
    return out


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
    """A supply rail (met5): over its clamp's plate (the tile pin) and beyond the clamp column."""

    net: str
    pin: Box                       # over the clamps
    beyond: Box | None             # over the other blocks

    @property
    def boxes(self) -> list[Box]:
        return [self.pin] + ([self.beyond] if self.beyond else [])


def place_rails(tp: TileParams, clamps: list[Placed], col_right: int, width: int) -> dict[str, Rail]:
    """Each rail centred on its clamp's plate; rails pushed up where two would come too close."""
    want = []
    for p in clamps:
        for port, net in p.nets.items():
            plate = max((b for _, b in p.pins[port]), key=lambda b: b.area_um2)
            kind = RAIL_KIND[net]
            w = {"ground": tp.ground_rail_w, "supply": tp.supply_rail_w}[kind] or power.rail_width_needed(kind)
            want.append((plate.cy, nm(power.pin_rail_width_needed(plate.h / 1000)), nm(round(w, 2)), net))
    rails, top = {}, EDGE - nm(R.M5_SPACE)
    for cy, w_pin, w_beyond, net in sorted(want):
        w = max(w_pin, w_beyond)
        y0 = max(snap_down(cy - w // 2), top + nm(R.M5_SPACE), EDGE)
        cy = y0 + w // 2
        pin_box = Box(EDGE, snap_down(cy - w_pin // 2), col_right, snap_down(cy - w_pin // 2) + w_pin)
        beyond = None
        if width - EDGE > col_right:
            beyond = Box(col_right, snap_down(cy - w_beyond // 2), width - EDGE,
                         snap_down(cy - w_beyond // 2) + w_beyond)
        else:
            pin_box = Box(EDGE, pin_box.y0, width - EDGE, pin_box.y1)
        rails[net] = Rail(net, pin_box, beyond)
        top = y0 + w
    return rails


def stitch_rail(sh: Shapes, rail: Box, plate: Box, net: str, what: str) -> list[power.StrapBudget]:
    """A clamp's met3 plate into the rail over it: via3/met4/via4 stacks in strips across the plate.
    Rail and plate then carry the pin's current side by side."""
    ov = _overlap(rail, plate)
    counts = {"via3": 0, "via4": 0}
    if ov is not None and ov.w >= STITCH_W:
        n = max(1, (ov.w - STITCH_W) // STITCH_PITCH + 1)
        pitch = (ov.w - STITCH_W) // (n - 1) if n > 1 else 0
        for k in range(n):
            x = snap_down(ov.x0 + k * pitch)
            for via, c in power.via_stack(sh, Box(x, ov.y0, x + STITCH_W, ov.y1), "met3", "met5", net).items():
                counts[via] += c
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


def branch(sh: Shapes, plan: Met4Plan, p: Placed, port: str, rail: Box) -> power.StrapBudget:
    """met4 from the rail to a supply pin of a row block, sized for the pin's stress current."""
    net = p.nets[port]
    current = power.PEAK_CURRENT if (p.inst.block, port) in PEAK_PORTS else power.SUPPLY_STRESS
    metal, pb = max(p.pins[port], key=lambda mb: mb[1].area_um2)
    if metal not in ("met1", "met2", "met3", "met4"):
        raise LayoutError(f"{p.inst.cell}: supply pin {port} on {metal}; the tile reaches pins on met1 to met4")
    width = max(power.strap_width_needed(current), nm(R.VIA4_W) + 2 * nm(R.VIA4_M5_ENC))
    width = max(width, min(pb.w, BRANCH_W))  # as wide as the pin allows, up to BRANCH_W
    lo, hi = max(pb.x0, p.boundary.x0), min(pb.x1, p.boundary.x1)
    strap = plan.place(_candidates(lo, hi, width), width, min(rail.y0, pb.y0), max(rail.y1, pb.y1),
                       f"branch {net} to {p.inst.cell}.{port}", lambda b: unreachable(b, metal, pb, net, p))
    sh.add(L.MET4, strap, net)
    counts = connect_down(sh, strap, metal, pb, net, p)
    counts.update(power.via_stack(sh, _overlap(strap, rail), "met4", "met5", net))
    return power.StrapBudget(f"{net} rail -> {p.inst.cell}.{port}", current,
                             power.capacity({"met4": strap.w / 1000}), f"met4 {strap.w / 1000:.2f} um",
                             counts.get("via3", 0), power.cuts_needed(current, "via3") if metal != "met4" else 0,
                             counts.get("via4", 0), power.cuts_needed(current, "via4"))


def build_tile(tp: TileParams, insts: list | None = None) -> TileLayout:
    """The tile of the registered blocks (or of `insts`, a list of blocks.Instance)."""
    from blockade import blocks

    insts = blocks.instances(tp) if insts is None else insts
    placed = floorplan(tp, [load_block(tp, i) for i in insts])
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
    row = [p for p in placed if p.inst.block != "clamp"]
    for p in clamps:
        if domain(tp, p.inst) == "D":
            sh.add(L.SUBCUT, p.boundary)
    blocks_top = max((p.boundary.y1 for p in placed), default=0)
    width = max((p.boundary.x1 for p in placed), default=0)
    col_right = max((p.boundary.x1 for p in clamps), default=0)
    rails = place_rails(tp, clamps, col_right, width)
    rail_top = max((b.y1 for r in rails.values() for b in r.boxes), default=0) + EDGE
    budget = []
    for n, r in rails.items():
        if r.beyond:
            kind = RAIL_KIND[n]
            budget.append(power.StrapBudget(f"{n} rail beyond the clamps", power.RAIL_CURRENT[kind],
                                            power.capacity({"met5": r.beyond.h / 1000}), f"met5 {r.beyond.h / 1000:.2f} um"))
    for p in clamps:
        for port, net in p.nets.items():
            plate = max((b for _, b in p.pins[port]), key=lambda b: b.area_um2)
            stitched = stitch_rail(sh, rails[net].pin, plate, net, f"{net} rail over {p.inst.cell}.{port}")
            if not all(b.ok for b in stitched):
                raise clamp_too_small(tp, p, port, plate, stitched)
            budget += stitched
    plan = Met4Plan([m for p in placed for m in p.met4])
    # signals first (a signal pin leaves its riser little choice of place; a supply pin more):
    # risers to the channel, tracks joining a net's risers, pins on the top edge
    signal: dict[str, list[tuple[Placed, str]]] = {}
    for p in row:
        for port, net in p.nets.items():
            if net not in SUPPLIES:
                signal.setdefault(net, []).append((p, port))
    routed = [n for n in (*SIGNAL_PINS, *sorted(signal)) if n in signal and (n in SIGNAL_PINS or len(signal[n]) > 1)]
    routed = list(dict.fromkeys(routed))
    tracked = [n for n in routed if len(signal[n]) > 1]
    ch0 = max(blocks_top, rail_top) + BLOCK_GAP
    track_y = {n: ch0 + k * (TRACK_W + TRACK_SPACE) for k, n in enumerate(tracked)}
    height = (ch0 + len(tracked) * (TRACK_W + TRACK_SPACE) + PIN_LEN + BLOCK_GAP) if routed else max(blocks_top, rail_top)
    pins: dict[str, tuple[str, Box]] = {}
    for net in routed:
        risers = []
        for k, (p, port) in enumerate(signal[net]):
            metal, pb = max(p.pins[port], key=lambda mb: mb[1].area_um2)
            goes_to_edge = net in SIGNAL_PINS and k == 0
            y1 = height if goes_to_edge else track_y[net] + TRACK_W
            r = plan.place(_candidates(max(pb.x0, p.boundary.x0), min(pb.x1, p.boundary.x1), RISER_W), RISER_W,
                           pb.y0, y1, f"riser of {net} from {p.inst.cell}.{port}",
                           lambda b: unreachable(b, metal, pb, net, p))
            sh.add(L.MET4, r, net)
            connect_down(sh, r, metal, pb, net, p)
            risers.append(r)
            if goes_to_edge:
                pins[net] = ("met4", Box(r.x0, height - PIN_LEN, r.x1, height))
        if net in track_y:
            y = track_y[net]
            t = sh.add(L.MET3, Box(min(r.x0 for r in risers), y, max(r.x1 for r in risers), y + TRACK_W), net)
            for r in risers:
                power.via_stack(sh, Box(r.x0, t.y0, r.x1, t.y1), "met3", "met4", net)
    for p in row:
        for port, net in p.nets.items():
            if net in rails:
                budget.append(branch(sh, plan, p, port, rails[net].beyond))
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
    return TileLayout(lib, boundary, pins, {p.inst.cell: p.boundary for p in placed}, rails, budget, plan.boxes)


def tile_lef(tp: TileParams, lay: TileLayout) -> str:
    pins = {}
    for name, (metal, box) in lay.pins.items():
        if name in SUPPLIES:
            pins[name] = lef.Pin("INOUT", "GROUND" if name.startswith("VSS") else "POWER", [(metal, box)])
        else:
            pins[name] = lef.Pin(PIN_DIRECTION[name], "SIGNAL", [(metal, box)])
    obs = {m: lay.boundary for m in ("li1", "met1", "met2", "met3")}
    # met4: the blocks (they may use it) and the tile's own met4, short of the signal pins on the top edge
    top = lay.boundary.y1 - PIN_LEN - M4_KEEP
    obs["met4"] = list(lay.blocks.values()) + [Box(b.x0, b.y0, b.x1, min(b.y1, top)) for b in lay.met4]
    return lef.macro(tp.name, lay.boundary, pins, obs)
