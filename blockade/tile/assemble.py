"""Tile assembly: the SPICE netlist, GDS and LEF of the tile from the blocks built so far.

The two clamps sit side by side; each domain's rails become tile pins on the clamps' met3 plates.
Blocks not built yet (trim interface, bandgap, calibration) are absent from the tile and reported as
missing by sign-off. Tile-level DRC, LVS and straps come with the whole-tile milestone.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from blockade.clamp.layout import ClampLayout, build_clamp
from blockade.clamp.netlist import write_netlist as clamp_netlist
from blockade.layout import lef
from blockade.layout.primitives import Box, Shapes, bbox, nm, pin
from blockade.pdk import layers as L
from blockade.tile.params import TileParams

BLOCK_GAP = nm(2.0)  # between block boundaries: their outer tap rings sit 0.5 um inside each boundary

# Tile port of each (clamp instance, clamp port): analog domain A (3.3 V), digital domain D (1.8 V).
DOMAIN_PORTS = {"clamp_3v3": {"VDD": "VDDA", "VSS": "VSSA"}, "clamp_1v8": {"VDD": "VDDD", "VSS": "VSSD"}}
PORTS = ["VDDA", "VSSA", "VDDD", "VSSD"]


@dataclass
class TileLayout:
    library: gdstk.Library
    boundary: Box
    pins: dict[str, Box]
    blocks: dict[str, Box]


def tile_netlist(tp: TileParams) -> str:
    sub = [clamp_netlist(tp.clamp_3v3), clamp_netlist(tp.clamp_1v8)]
    top = [f"* blockade-ref tile {tp.name}", f".subckt {tp.name} {' '.join(PORTS)}"]
    for role, p in (("clamp_3v3", tp.clamp_3v3), ("clamp_1v8", tp.clamp_1v8)):
        ports = DOMAIN_PORTS[role]
        top.append(f"X{p.name} {ports['VDD']} {ports['VSS']} {p.name}")
    top += [f".ends {tp.name}", ""]
    return "\n".join(sub + top)


def build_tile(tp: TileParams) -> TileLayout:
    lib = gdstk.Library(tp.name)
    top = gdstk.Cell(tp.name)
    sh = Shapes()
    placed: dict[str, Box] = {}
    pins: dict[str, Box] = {}
    x = 0
    for role, p in (("clamp_3v3", tp.clamp_3v3), ("clamp_1v8", tp.clamp_1v8)):
        lay: ClampLayout = build_clamp(p)
        for cell in lay.library.cells:
            lib.add(cell)
        dx, dy = x - lay.boundary.x0, -lay.boundary.y0
        top.add(gdstk.Reference(lay.cell, (dx / 1000.0, dy / 1000.0)))
        placed[p.name] = lay.boundary.moved(dx, dy)
        for port, box in lay.pins.items():
            name = DOMAIN_PORTS[role][port]
            pins[name] = box.moved(dx, dy)
            pin(sh, "met3", pins[name], name)
        x = placed[p.name].x1 + BLOCK_GAP
    boundary = bbox(placed.values())
    sh.add(L.BOUNDARY, boundary)
    sh.to_cell(top)
    lib.add(top)
    return TileLayout(lib, boundary, pins, placed)


def tile_lef(tp: TileParams, lay: TileLayout) -> str:
    pins = {name: lef.Pin("INOUT", "POWER" if name.startswith("VDD") else "GROUND", [("met3", box)])
            for name, box in lay.pins.items()}
    return lef.macro(tp.name, lay.boundary, pins, {"met3": list(lay.blocks.values())})
