"""Stand-in blocks for the tile tests: small, real (one xhigh_po resistor in a P+ ring), with pins named
like a real block's so that the tile places, powers and routes them as it will the real ones.

They exercise what the clamps alone cannot: the row of blocks right of the clamps, met4 branches
from the rails to a block's supply pins, and signal risers, channel tracks and top-edge pins.
A stand-in is never part of a product tile: tests pass them to assemble.build_tile explicitly.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from blockade.blocks import Instance
from blockade.layout import guard, resistor
from blockade.layout.primitives import Box, Shapes, nm, pin
from blockade.pdk import layers as L
from blockade.spice import Subckt
from blockade.tile import power

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


@dataclass(frozen=True)
class StandIn:
    """A resistor from port `a` to port `b`, body and ring on port `ring`."""

    name: str
    block: str
    a: str
    b: str
    ring: str
    length: float = 12.0
    pad: float = 4.0                   # um: met1..met3 landing square of each pin


@dataclass
class StandInLayout:
    library: gdstk.Library
    boundary: Box


def netlist(s: StandIn) -> str:
    sc = Subckt(s.name, [s.a, s.b, s.ring], comment=f"tile test stand-in for {s.block}")
    sc.res("R1", s.a, s.b, s.ring, MODEL, s.length)
    return sc.text()


def _land(sh: Shapes, m1: Box, name: str) -> None:
    """A met1 square on `m1`, stacked to met3, with the met3 pin."""
    sh.add(L.MET1, m1, name)
    sh.add(L.MET3, m1, name)
    power.via_stack(sh, m1, "met1", "met3", name)
    pin(sh, "met3", m1, name)


def layout(s: StandIn) -> StandInLayout:
    res = resistor.serpentine(0.35, s.length, 1, (s.a, s.b))
    sh = Shapes()
    sh.extend(res.shapes)
    inner = guard.ring_inner(res.shapes, "p", "bottom", s.ring, keep={L.POLY: resistor.TAP_CLEARANCE})
    ring = guard.tap_ring(inner, "p", s.ring, "bottom")
    sh.extend(ring)
    outer = guard.ring_outer(inner)
    top = outer.y1 + nm(1.0)
    size = nm(s.pad)
    for pad, name in ((res.a_pad, s.a), (res.b_pad, s.b)):
        sh.add(L.MET1, Box(pad.x0, pad.y0, pad.x0 + nm(1.5), top), name)
        _land(sh, Box(pad.x0, top, pad.x0 + size, top + size), name)
    (strip,) = list(ring.on(L.MET1, "supply"))
    _land(sh, Box(strip.cx - size // 2, strip.y0 - size, strip.cx + size - size // 2, strip.y1), s.ring)
    boundary = sh.bbox().grow(nm(0.5))
    sh.add(L.BOUNDARY, boundary)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    sh.to_cell(lib.new_cell(s.name))
    return StandInLayout(lib, boundary)


def instance(s: StandIn) -> Instance:
    return Instance(s.block, s.name, s, netlist, layout, lambda p, lay: "", lambda *a, **k: [])


# A bandgap-like block (VDD, VSS, VREF) and a comparator-like block (INP = VREF, INN = VEXT, VSS2):
# VREF joins two blocks and is a tile pin; VEXT is a tile pin of one block.
BANDGAP = StandIn("sb_bandgap", "bandgap", "VDD", "VREF", "VSS")
COMPARATOR = StandIn("sb_comparator", "calibration", "INP", "INN", "VSS2")
