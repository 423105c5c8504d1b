"""Layout (GDS) and abstract (LEF) of the auto-zeroed calibration comparator with its down-shifter.

Floorplan (y up):
    pin row        one met3 pad per port on the top edge (the tile reaches it from above with met4),
                   each with a met3 drop to its port's bus row
    bus rows       met2 lines, one per port (packed), joining every track of the port
    columns        devices stacked bottom to top, each column with its met3 track field on its left:
                   every terminal lands at its own height on a met2 stub that runs left to its net's
                   track; tracks span only their net's heights and share lanes (first fit), a net in
                   several columns crosses between them on a met2 line at a height free of stubs;
                   MIM capacitors lie over the devices

Every transistor sits in its own tap ring (blockade.layout.device.small_mos), every resistor is one
upright res_xhigh_po segment. Columns by supply domain:
    1.8 V columns  the down-shifter (thick oxide, under its own hvi), the output inverter, the phase
                   logic and the capacitor switches (thin oxide: no hvi, ZONE_GAP from any hvi); the
                   substrate under them is cut off (areaid.substrateCut, Magic "isosub") so that
                   extraction keeps VSS1 apart from VSS2, as the schematic does;
    3.3 V columns  bias, gain stages, OTA, inverter (thick oxide, one hvi per column) and the resistors.

MIM capacitors over a column: the bottom plate (met3, the driven node) and the top plate (met4, the
floating node) come down beside the column's devices: a via2 from the bottom plate, and from the
top plate a met4 strap, via3, a met3 island and a via2, each onto a met1 landing that the column
routes like a device terminal. Landings sit right of the devices, at heights where no device
terminal is, so their stubs cross the devices on met2 without meeting another stub. The column
keeps its tracks CAPM_TO_M3 from every capm.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from blockade import pdk
from blockade.calibration.comparator import FLOATING, FLOATING_PAIRS, PORTS, comparator_subckt
from blockade.calibration.params import CalibrationParams
from blockade.layout import device, lef
from blockade.layout.device import PAD, Device
from blockade.layout.primitives import (GRID_NM, VIA2, Box, LayoutError, Shapes, bbox, cut_array, nm, pin, snap_up, um,
                                        via1_array, via2_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.layout.device import FIELD_GAP, TRACK_PITCH, TRACK_W, landings

MARGIN = nm(0.5)
ZONE_GAP = nm(3.0)             # thick (hvi) group to thin group in one column: hvi.5, nwell.8, hvi to LV diffusion
assert ZONE_GAP >= nm(R.NWELL_MV_SPACE) + nm(R.HVI_ENC) and ZONE_GAP >= nm(R.MV_DIFF_TO_LV_NWELL) + nm(R.HVI_ENC)
COLUMN_GAP = nm(R.M3_SPACE) + FIELD_GAP     # a column's right edge to the next column's first track
SUBCUT_ENC = nm(1.0)           # substrate cut around the 1.8 V devices
BUS_W = VIA2 + 2 * nm(R.VIA2_ENC)          # met2 bus line holding a via2 (0.37)
BUS_PITCH = BUS_W + nm(R.M2_SPACE)
BUS_GAP = nm(0.6)              # devices' top to the first bus line; last bus line to the pin row
# Pin pads (met3, on the top edge): a signal pad holds the tile's 1.5 um met4 riser, a supply pad the
# 50 via3 of the tile's 0.1 A branch (blockade.tile.power); the tile's straps need 2.2 um between pads.
PIN_SIGNAL = nm(1.6)
PIN_SUPPLY = nm(3.6)
PIN_GAP = nm(2.2)
# Floating nodes (the stages' auto-zeroed inputs) pick up any charge coupled from a switching net:
# their met2 (stubs and lines) keeps FLOAT_CLEAR beyond met2 spacing from other met2 at the same
# level, and their tracks sit beside quiet ones only (SHIELDS: the first one a column has fences them).
FLOAT_CLEAR = nm(0.5)
SHIELDS = ("VSS2", "VSS1", "VDD1", "VDD2")
MIN_TRACK = nm(0.8)            # met3.6: a track of TRACK_W at least 0.24 um^2
DROP_W = VIA2 + 2 * nm(R.VIA2_M3_ENC) + nm(0.05)   # met3 drop from a pad down to its bus line
SUPPLIES = ("VDD2", "VSS2", "VDD1", "VSS1")
# MIM capacitor overlay (column frame: x = 0 at the devices' left edge, the last track ends FIELD_GAP left of it)
CAP_PLATE_X0 = snap_up(nm(R.CAPM_TO_M3) - FIELD_GAP - nm(R.M3_ENC_CAPM)) + nm(0.1)
CAP_GAP = nm(R.M3_BOT_PLATE_SPACE) + nm(0.2)   # bottom plate to bottom plate of two caps in one column
ISLAND = (nm(0.5), nm(1.1))    # met3 island under the top plate's strap: via2 in its lower, via3 in its upper part
STRAP_H = nm(0.5)              # met4 strap from the top plate to the island
# capm.8 (0.1 um) as Magic measures it: from its via2 contact type, the cut grown by 0.04 um
# (measured: a via2 0.1 um from the capm was flagged 0.04 um short)
CAPM_TO_VIA2 = nm(R.CAPM_TO_VIA2) + nm(0.05)


# ------------------------------------------------------------------------------ devices

def mos_instances(p: CalibrationParams) -> list[tuple[str, str, dict[str, str], float, float, int]]:
    """(name, model, terminals d/g/s/b, w, l, nf) of every MOS line of the schematic, so that layout
    and LVS reference cannot drift apart."""
    out = []
    for line in comparator_subckt(p).lines:
        tok = line.split()
        if not tok[0].startswith("XM"):
            continue
        kv = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        out.append((tok[0][1:], tok[5], dict(zip("dgsb", tok[1:5])), float(kv["w"]), float(kv["l"]), int(kv["nf"])))
    return out


def res_instances(p: CalibrationParams) -> list[tuple[str, str, str, float, float]]:
    """(name, a, b, width, length) of every resistor segment of the schematic."""
    out = []
    for line in comparator_subckt(p).lines:
        tok = line.split()
        if tok[0].startswith("XR"):
            kv = dict(t.split("=", 1) for t in tok[5:] if "=" in t)
            width = float(tok[4].rsplit("_", 1)[1].replace("p", "."))
            out.append((tok[0][1:], tok[1], tok[2], width, float(kv["l"])))
    return out


def cap_instances(p: CalibrationParams) -> dict[str, tuple[str, str, float, float]]:
    """name -> (top net, bottom net, w, l) of every MIM capacitor of the schematic."""
    out = {}
    for line in comparator_subckt(p).lines:
        tok = line.split()
        if tok[0].startswith("XC"):
            kv = dict(t.split("=", 1) for t in tok[4:] if "=" in t)
            out[tok[0][1:]] = (tok[1], tok[2], float(kv["w"]), float(kv["l"]))
    return out


def mos_device(name: str, model: str, t: dict[str, str], w: float, l: float, nf: int) -> Device:
    kind = "n" if "nfet" in model else "p"
    return device.small_mos(name, kind, w, l, nf, t, thick=model in (pdk.NFET_5V, pdk.PFET_5V))


Row = str | tuple[str, str]     # one device, or two side by side (the right one's stubs cross the left one)


@dataclass(frozen=True)
class ColumnPlan:
    """Rows of one column, bottom to top: a thick-oxide group, then a thin-oxide group (ZONE_GAP
    between them), then the MIM capacitors laid over the column. A row is one instance name or two
    side by side. low_voltage: under the substrate cut (the VSS1 devices)."""

    thick: tuple[Row, ...]
    thin: tuple[Row, ...] = ()
    caps: tuple[str, ...] = ()
    low_voltage: bool = False

    def names(self, group: tuple[Row, ...]) -> list[str]:
        return [n for row in group for n in ((row,) if isinstance(row, str) else row)]


def plan(p: CalibrationParams) -> list[ColumnPlan]:
    """Columns left to right, in the signal's order backwards, so that each stage's outputs reach the
    next one in the neighbouring column: the 1.8 V phase logic, down-shifter and the input
    capacitors' switches; the decision OTA, its reset, the common source and the 3.3 V inverter;
    bias, tails and the third stage with its auto-zero switches and C3A/C3B over them; the first two
    stages with their switches and C2A/C2B; the resistors with CA/CB over them. The OTA's output N2
    and the common source's O1 (full-swing, high-gain nodes) stay two columns away from the first
    stages' floating nodes. The two halves of each differential pair (switches, input devices,
    capacitors) sit one above the other, so that the wiring of each floating node matches its
    partner's; devices that carry no floating node go two to a row."""
    res = tuple(r[0] for r in res_instances(p))
    return [
        ColumnPlan(("MP8", "MN8"), (("MN9", "MP9"), ("MNAZ", "MPAZ"), ("MNSB", "MPSB"), ("MNSAA", "MNSAB"),
                                    ("MPSAA", "MPSAB"), ("MNSAP", "MPSAP")),
                   low_voltage=True),
        ColumnPlan((("MN7", "MP7"), ("MN5", "MNR"), ("MN4A", "MN4B"), ("MP4A", "MP4B"), ("MPT4", "MP5")),
                   (("MSAE", "MSAR"), ("MSBR", "MSBE"))),
        ColumnPlan(("MPB", "MPT1", "MPT2", "MPT3", "MP3A", "MP3B"), ("MZ3A", "MZ3B"), caps=("C3A", "C3B")),
        ColumnPlan(("MP1A", "MP1B", "MP2A", "MP2B"), ("MZ1A", "MZ1B", "MZ2A", "MZ2B"), caps=("C2A", "C2B")),
        ColumnPlan(res, caps=("CA", "CB")),
    ]


def _side_gap(a: Device, b: Device) -> int:
    """Keep-out gap between two neighbours; two PMOS on the same body share their N-well."""
    return 0 if a.kind == b.kind == "p" and a.nets["b"] == b.nets["b"] else device.gap(a.kind, b.kind)


def _clear_of(d: Device, busy: list[tuple[int, int]]) -> bool:
    s = nm(R.M2_SPACE)
    return all(b.y1 + s <= lo or b.y0 - s >= hi for _, b in landings(d) for lo, hi in busy)


def _stack(rows: list[list[Device]], y0: int, thick: bool) -> list[Device]:
    """Rows bottom to top, left edges of their keep-outs at x = 0, the first at y0. A row of two
    makes two stacks side by side: the right one's stubs run left over the left one, so no terminal
    of one stack shares a height with one of the other (each device rises until it is clear); a
    single device spans both stacks. Two PMOS on the same body share their N-well (their keep-outs
    touch; the rings stay 2 x NWELL_ENC_MV apart)."""
    right_x = max((r[0].keepout.w + _side_gap(r[0], r[1]) for r in rows if len(r) == 2), default=0)
    out: list[Device] = []
    tops: list[Device | None] = [None, None]        # last device of the left and the right stack

    def floor(d: Device, below: list[Device | None]) -> int:
        return max([y0] + [q.keepout.y1 + _side_gap(q, d) for q in below if q is not None])

    for row in rows:
        if len(row) == 1:
            d = row[0]
            m = d.moved(-d.keepout.x0, floor(d, tops) - d.keepout.y0)
            out.append(m)
            tops = [m, m]
            continue
        for side, d in enumerate(row):
            dy = floor(d, [tops[side]])
            other = [(b.y0, b.y1) for q in out for _, b in landings(q)]
            while True:
                m = d.moved(side * right_x - d.keepout.x0, dy - d.keepout.y0)
                if _clear_of(m, other):
                    break
                dy += GRID_NM
            out.append(m)
            tops[side] = m
    _merge_wells(out, thick)
    return out


def _merge_wells(devs: list[Device], thick: bool) -> None:
    """Two PMOS on the same body that came closer than the N-well spacing (a device of one stack
    rose to clear the other's terminals) get their wells joined by a bridge: across the gap, as wide
    as both wells together where one sits above the other, as tall as their common part side by side."""
    wells = [(d, d.shapes.bbox(L.NWELL)) for d in devs if d.kind == "p"]
    for k, (a, wa) in enumerate(wells):
        for b, wb in wells[k + 1:]:
            if a.nets["b"] != b.nets["b"]:
                continue
            space = nm(R.NWELL_MV_SPACE) if thick else nm(R.NWELL_SPACE)
            gx = max(wa.x0, wb.x0) - min(wa.x1, wb.x1)       # > 0: apart in x
            gy = max(wa.y0, wb.y0) - min(wa.y1, wb.y1)
            if gx >= space or gy >= space or (gx <= 0 and gy <= 0):
                continue
            if gx > 0 and gy > 0:
                if gx * gx + gy * gy >= space * space:
                    continue
                raise LayoutError(f"N-wells of {a.name} and {b.name} {um(gx)} / {um(gy)} um apart diagonally")
            lo, hi = (wa, wb) if (wa.y1 <= wb.y0 if gy > 0 else wa.x1 <= wb.x0) else (wb, wa)
            if gy > 0:
                bridge = Box(min(wa.x0, wb.x0), lo.y1, max(wa.x1, wb.x1), hi.y0)
            else:
                bridge = Box(lo.x1, max(wa.y0, wb.y0), hi.x0, min(wa.y1, wb.y1))
            a.shapes.add(L.NWELL, bridge)


def _resistor_row(p: CalibrationParams, names: tuple[str, ...]) -> list[Device]:
    """The resistor segments side by side at the poly spacing, under one urpm, psdm and npc, each
    raised a stub pitch above its left neighbour so that no two heads (terminals) share a height.
    Heads that need no track are joined in met1 where they are: a string's inner node (the segments
    alternate in direction, so that it joins two neighbouring heads at one end) and the heads of a
    net that several neighbours end on at their tops (the loads' VSS2), which then lands once."""
    segs = {r[0]: r for r in res_instances(p)}
    count: dict[str, int] = {}
    for _, a, b, _, _ in segs.values():
        count[a], count[b] = count.get(a, 0) + 1, count.get(b, 0) + 1
    elsewhere = {n for line in comparator_subckt(p).lines if not line.split()[0].startswith("XR")
                 for n in line.split()[1:5]}
    out, x = [], 0
    step = PAD + nm(R.M2_SPACE)
    prev: tuple[str, str] | None = None            # (bottom, top) nets of the left neighbour
    for k, name in enumerate(names):
        _, a, b, width, length = segs[name]
        # a net shared with the left neighbour goes to the same end as there; else a supply to the top
        shared = prev is not None and bool({a, b} & set(prev) - set(SUPPLIES))
        if (shared and (a == prev[1] or b == prev[0])) or (not shared and a in SUPPLIES):
            a, b = b, a
        d = device.vertical_resistor(name, width, length, (a, b))
        poly = d.shapes.bbox(L.POLY)
        d = d.moved(x - poly.x0, k * step - d.keepout.y0)
        out.append(d)
        prev = (a, b)
        x += poly.w + nm(R.XHRPO_SPACE)
    # joins: neighbours' heads at the same end on one net that no device outside the row has, or
    # that is a supply (VSS2 lands once)
    for end in ("a", "b"):
        k = 0
        while k < len(out):
            net = out[k].nets[end]
            j = k
            while j + 1 < len(out) and out[j + 1].nets[end] == net:
                j += 1
            local = net not in elsewhere and count[net] == j - k + 1
            if j > k and (local or net in SUPPLIES):
                heads = [out[i].terminals[end] for i in range(k, j + 1)]
                out[k].shapes.add(L.MET1, bbox(heads), net)
                for i in range(k + 1 if not local else k, j + 1):
                    del out[i].terminals[end]
            k = j + 1
    # one urpm, psdm and npc over the row: neighbours' implants merge instead of nearly touching
    for layer in (L.URPM, L.PSDM, L.NPC):
        out[0].shapes.add(layer, bbox(b for d in out for b in d.shapes.on(layer)))
    return out


# ------------------------------------------------------------------------------ MIM overlay

def _busy_heights(devs: list[Device]) -> list[tuple[int, int]]:
    """y ranges where a stub of a device terminal runs (a landing plus met2 spacing)."""
    s = nm(R.M2_SPACE)
    return [(b.y0 - s, b.y0 + PAD + s) for d in devs for _, b in landings(d)]


def _free_y(lo: int, hi: int, busy: list[tuple[int, int]], clear: int = 0) -> int:
    """The lowest landing y in [lo, hi - PAD] at least `clear` more than met2 spacing from every busy
    range (which it then joins, with that clearance)."""
    y = snap_up(lo)
    for a, b in sorted(busy):
        if y + PAD + clear > a and y - clear < b:
            y = snap_up(b + clear)
    if y + PAD > hi:
        raise LayoutError(f"no free landing height between {um(lo)} and {um(hi)} um")
    busy.append((y - nm(R.M2_SPACE) - clear, y + PAD + nm(R.M2_SPACE) + clear))
    return y


def _landing(sh: Shapes, x: int, y: int, net: str) -> Box:
    """met1 landing (the column adds via1 and the stub) with a via2 up to met3 in its middle."""
    land = sh.add(L.MET1, Box(x, y, x + PAD, y + PAD), net)
    c = land.cx - VIA2 // 2, land.cy - VIA2 // 2
    via = sh.add(L.VIA2, Box(c[0], c[1], c[0] + VIA2, c[1] + VIA2), net)
    sh.add(L.MET2, Box(via.x0 - nm(R.VIA2_ENC), land.y0, via.x1 + nm(R.VIA2_ENC), land.y1), net)
    return land


def mim_overlay(name: str, top: str, bottom: str, w: float, l: float, y0: int, x_right: int,
                busy: list[tuple[int, int]]) -> Device:
    """A MIM unit of w x l um (w along x) with its bottom plate's lower edge at y0, over a column whose
    devices end at x_right; landings right of x_right at free heights (busy grows)."""
    sh = Shapes()
    enc = nm(R.M3_ENC_CAPM)
    capm = sh.add(L.CAPM, Box(CAP_PLATE_X0 + enc, y0 + enc, CAP_PLATE_X0 + enc + nm(w), y0 + enc + nm(l)), top)
    for c in cut_array(capm.grow(-nm(R.CAPM_ENC_VIA3)), nm(R.VIA3_W), nm(R.VIA3_SPACE)):
        sh.add(L.VIA3, c, top)
    sh.add(L.MET4, capm, top)
    # bottom plate landing right of the devices and CAPM_TO_VIA2 right of the capm
    x1 = max(x_right + nm(R.M1_SPACE), capm.x1 + CAPM_TO_VIA2 - (PAD - VIA2) // 2)
    y_b = _free_y(capm.y0, capm.y1, busy)
    land_b = _landing(sh, x1, y_b, bottom)
    plate = sh.add(L.MET3, Box(CAP_PLATE_X0, y0, max(capm.x1 + enc, land_b.x1 + nm(0.05)), capm.y1 + enc), bottom)
    # top plate: met4 strap right onto a met3 island, via3 there, via2 down to its landing
    ix0 = snap_up(max(plate.x1 + nm(R.M3_WIDE_SPACE), capm.x1 + nm(R.CAPM_TO_M3)))
    y_t = _free_y(capm.y0, capm.y1 - ISLAND[1] + PAD, busy, FLOAT_CLEAR if top in FLOATING else 0)
    land_t = _landing(sh, ix0 + (ISLAND[0] - PAD) // 2, y_t, top)
    island = sh.add(L.MET3, Box(ix0, land_t.y0 - (ISLAND[0] - PAD) // 2, ix0 + ISLAND[0],
                                land_t.y0 - (ISLAND[0] - PAD) // 2 + ISLAND[1]), top)
    strap = sh.add(L.MET4, Box(capm.x1 - STRAP_H, island.y1 - STRAP_H, island.x1, island.y1), top)
    v3 = nm(R.VIA3_W)
    vx, vy = island.cx - v3 // 2, strap.cy - v3 // 2
    sh.add(L.VIA3, Box(vx, vy, vx + v3, vy + v3), top)
    outer = bbox([plate, island]).grow(nm(R.M3_SPACE) // 2)
    return Device(name, "c", sh, outer, {"t": land_t, "b": land_b}, {"t": top, "b": bottom})


# ------------------------------------------------------------------------------ block

@dataclass
class ComparatorLayout:
    params: CalibrationParams
    library: gdstk.Library
    cell: gdstk.Cell
    boundary: Box
    pins: dict[str, Box]
    devices: list[Device]
    obstructions: dict[str, Box | list[Box]]

    @property
    def area_um2(self) -> float:
        return self.boundary.area_um2


def _column_devices(p: CalibrationParams, cp: ColumnPlan) -> tuple[list[Device], list[Box]]:
    """Devices of one column (x = 0 at their left edge, bottom at MARGIN) and its hvi regions."""
    mos = {m[0]: m for m in mos_instances(p)}
    res = {r[0] for r in res_instances(p)}
    y = MARGIN + max(nm(R.HVI_ENC), SUBCUT_ENC)
    devs: list[Device] = []
    hvi: list[Box] = []
    rows = lambda group: [[mos_device(*mos[n]) for n in ((r,) if isinstance(r, str) else r)] for r in group]
    if cp.thick:
        if all(n in res for n in cp.names(cp.thick)):
            group = _resistor_row(p, cp.thick)
            group = [d.moved(0, y) for d in group]
        else:
            group = _stack(rows(cp.thick), y, thick=True)
        devs += group
        region = bbox(d.keepout for d in group).grow(nm(R.HVI_ENC))
        if not all(d.kind == "r" for d in group):
            hvi.append(region)
        y = region.y1 + ZONE_GAP
    if cp.thin:
        devs += _stack(rows(cp.thin), y, thick=False)
    return devs, hvi


@dataclass
class Field:
    """A column's devices (x = 0 at their left edge until placed) and its track field."""

    devices: list[Device]
    lanes: int = 0
    tracks: list[tuple[str, int, int, int]] = field(default_factory=list)   # (net, lane, y0, y1)
    x0: int = 0                                   # left edge of the field once placed

    def lane_x(self, lane: int) -> int:
        return self.x0 + lane * TRACK_PITCH

    @property
    def device_x0(self) -> int:
        return self.x0 + max(self.lanes, 1) * TRACK_PITCH - nm(R.M3_SPACE) + FIELD_GAP

    def track(self, net: str, y: int) -> Box:
        """The met3 track of net that covers height y."""
        for n, lane, y0, y1 in self.tracks:
            if n == net and y0 <= y <= y1:
                return Box(self.lane_x(lane), y0, self.lane_x(lane) + TRACK_W, y1)
        raise LayoutError(f"no track of {net} at y = {um(y)} um")


def _via_span(cy: int) -> tuple[int, int]:
    """y range a track needs around a via2 centred at cy."""
    h = VIA2 // 2 + nm(R.VIA2_M3_ENC)
    return cy - h, cy + h


def _cross_lines(fields: list[Field], nets: list[str]) -> dict[str, list[tuple[int, int, int]]]:
    """net -> [(y, first column, last column)]: met2 lines that join a net's tracks in neighbouring
    columns across the device area, each at a height where no stub (nor another line) of the columns
    it passes runs, as near the net's own stubs as possible."""
    space = nm(R.M2_SPACE)
    busy: list[list[tuple[int, int]]] = [[(b.y0 - space, b.y1 + space) for d in f.devices for _, b in landings(d)]
                                         for f in fields]
    top = max(d.keepout.y1 for f in fields for d in f.devices)
    out: dict[str, list[tuple[int, int, int]]] = {}
    for net in nets:
        cols = [k for k, f in enumerate(fields) if any(n == net for d in f.devices for n, _ in landings(d))]
        for a, b in zip(cols, cols[1:]):
            ranges = []
            for k in (a, b):
                ys = [l.cy for d in fields[k].devices for n, l in landings(d) if n == net]
                ranges.append((min(ys), max(ys)))

            def cost(y: int) -> int:
                """How far the two tracks must grow to reach a line at y."""
                c = y + BUS_W // 2
                return sum(max(0, lo - c, c - hi) for lo, hi in ranges)
            taken = [iv for k in range(a, b + 1) for iv in busy[k]]
            clear = FLOAT_CLEAR if net in FLOATING else 0
            best = None
            # above the devices every height is free but for other lines: a net finds a line there at worst
            for y in range(MARGIN, top + 20 * BUS_PITCH, 5):
                if any(y - clear < hi and y + BUS_W + clear > lo for lo, hi in taken):
                    continue
                if best is None or cost(y) < cost(best):
                    best = y
            for k in range(a, b + 1):
                busy[k].append((best - space - clear, best + BUS_W + space + clear))
            out.setdefault(net, []).append((best, a, b))
    return out


def _first_fit(items: list[tuple[int, int, str]], first_lane: int) -> list[tuple[str, int, int, int]]:
    """(lo, hi, net) into lanes from first_lane on, first fit by lower end, M3_SPACE between tracks."""
    ends: list[int] = []
    out = []
    for lo, hi, net in sorted(items):
        lane = next((k for k, e in enumerate(ends) if e + nm(R.M3_SPACE) <= lo), None)
        if lane is None:
            ends.append(hi)
            lane = len(ends) - 1
        ends[lane] = hi
        out.append((net, first_lane + lane, lo, hi))
    return out


def _pack_lanes(f: Field, spans: dict[str, list[tuple[int, int]]], top: int) -> None:
    """One track per net over its heights, packed into lanes. A column with floating nodes gives each
    differential pair of them two lanes of its own next to the devices (their stubs stay short), both
    tracks over the same heights, and fences every pair on both sides with a track of the column's
    quiet ground from the bottom to `top` (it joins the ground's bus row): a floating node has only its
    partner and quiet metal beside it, and the same capacitance to them as its partner (measured: a
    layout whose pairs differed by up to 5 fF to the quiet nets had a 0.74 mV offset, 59 uV once the
    extracted capacitances to quiet nets were made equal)."""
    items = []
    for net, ivs in spans.items():
        lo, hi = min(a for a, _ in ivs), max(b for _, b in ivs)
        if hi - lo < MIN_TRACK:
            lo = snap_up((lo + hi) // 2 - MIN_TRACK // 2)
            hi = lo + MIN_TRACK
        items.append((lo, hi, net))
    pairs = [pr for pr in FLOATING_PAIRS if any(it[2] in pr for it in items)]
    shield = next((g for g in SHIELDS if g in spans), None)
    if not pairs or shield is None:
        f.tracks = _first_fit(items, 0)
    else:
        # the fences carry the quiet net's own terminals too (the one next to the devices first: the
        # shortest stubs)
        f.tracks = _first_fit([it for it in items if it[2] != shield and not any(it[2] in pr for pr in pairs)], 0)
        lane = 1 + max((t[1] for t in f.tracks), default=-1)
        fences = []
        for pr in pairs:
            fences.append((shield, lane, MARGIN, top))
            ivs = [(lo, hi) for lo, hi, n in items if n in pr]
            lo, hi = min(a for a, _ in ivs), max(b for _, b in ivs)
            f.tracks += [(net, lane + 1 + k, lo, hi) for k, net in enumerate(pr)]
            lane += 3
        fences.append((shield, lane, MARGIN, top))
        f.tracks = fences[::-1] + f.tracks
    f.lanes = 1 + max(t[1] for t in f.tracks)


def build_comparator(p: CalibrationParams) -> ComparatorLayout:
    caps = cap_instances(p)
    fields: list[Field] = []
    hvi_of: list[list[Box]] = []
    plans = plan(p)
    for cp in plans:
        devs, hvi = _column_devices(p, cp)
        x_right = max(d.keepout.x1 for d in devs)
        busy = _busy_heights(devs)
        y = MARGIN
        for name in cp.caps:
            t, b, w, l = caps[name]
            cap = None
            for _ in range(200):        # up in 0.1 um steps until both landings find free heights
                trial = list(busy)
                try:
                    cap = mim_overlay(name, t, b, w, l, y, x_right, trial)
                    break
                except LayoutError:
                    y += nm(0.1)
            if cap is None:
                raise LayoutError(f"{name}: no free landing heights beside the devices of its column")
            busy[:] = trial
            devs.append(cap)
            y = cap.outer.y1 + CAP_GAP
        fields.append(Field(devs))
        hvi_of.append(hvi)
    nets = list(dict.fromkeys(n for f in fields for d in f.devices for n, _ in landings(d)))
    # floating nets first: they need the widest free heights
    lines = _cross_lines(fields, sorted((n for n in nets if n not in PORTS), key=lambda n: n not in FLOATING))
    dev_top = max([d.keepout.y1 for f in fields for d in f.devices] +
                  [y + BUS_W + nm(R.M2_SPACE) for ls in lines.values() for y, _, _ in ls])
    # ports: every track of a port rises above the devices to the port's bus row (its height is set
    # once the pads are placed; nothing else is up there)
    bus_y0 = dev_top + BUS_GAP
    for k, f in enumerate(fields):
        spans: dict[str, list[tuple[int, int]]] = {}
        for d in f.devices:
            for n, l in landings(d):
                spans.setdefault(n, []).append(_via_span(l.cy))
        for n, ls in lines.items():
            for y, a, b in ls:
                if k in (a, b):
                    spans[n].append((y, y + BUS_W))
        for n in PORTS:
            if n in spans:
                spans[n].append((bus_y0, bus_y0 + BUS_W))
        _pack_lanes(f, spans, bus_y0 + BUS_W)
    x = MARGIN
    for f in fields:
        f.x0 = x
        dx = f.device_x0
        f.devices = [d.moved(dx, 0) for d in f.devices]
        x = max(d.keepout.x1 for d in f.devices) + COLUMN_GAP
    sh = Shapes()
    all_devices: list[Device] = []
    for f, cp, hvi in zip(fields, plans, hvi_of):
        for d in f.devices:
            sh.extend(d.shapes)
        for h in hvi:
            device.thick_oxide(sh, h.moved(f.device_x0, 0))
        if cp.low_voltage:
            sh.add(L.SUBCUT, bbox(d.keepout for d in f.devices if d.kind != "c").grow(SUBCUT_ENC))
        all_devices += [d for d in f.devices if d.kind != "c"]
    lv = [f for f, cp in zip(fields, plans) if cp.low_voltage]
    if len(lv) > 1:
        sh.add(L.SUBCUT, bbox(d.keepout for f in lv for d in f.devices if d.kind != "c").grow(SUBCUT_ENC))
    for n, ls in lines.items():
        for y, a, b in ls:
            ta, tb = fields[a].track(n, y), fields[b].track(n, y)
            sh.add(L.MET2, Box(ta.x0, y, tb.x1, y + BUS_W), n)
            for t in (ta, tb):
                via2_array(sh, Box(t.x0, y, t.x1, y + BUS_W), n, enc=(nm(R.VIA2_M3_ENC), nm(R.VIA2_M2_ENC)))
    # pin pads left to right in the order of their tracks, each with a met3 drop beside every track
    # field down to its port's bus row; the rows packed left edge first
    field_boxes = [Box(f.x0, 0, f.lane_x(f.lanes - 1) + TRACK_W, 0) for f in fields]
    port_tracks = {n: [f.track(n, bus_y0) for f in fields if any(m == n for m, *_ in f.tracks)] for n in PORTS}
    order = sorted(PORTS, key=lambda n: sum(t.cx for t in port_tracks[n]) / len(port_tracks[n]))
    drops = _pin_drops(field_boxes, order)
    rows: list[int] = []
    port_y = {}
    for n in sorted(PORTS, key=lambda n: min(t.x0 for t in port_tracks[n] + [drops[n][1]])):
        x0 = min(t.x0 for t in port_tracks[n] + [drops[n][1]])
        r = next((k for k, end in enumerate(rows) if end + nm(R.M2_SPACE) <= x0), None)
        if r is None:
            rows.append(0)
            r = len(rows) - 1
        rows[r] = max(t.x1 for t in port_tracks[n] + [drops[n][1]])
        port_y[n] = bus_y0 + r * BUS_PITCH
    pin_y0 = bus_y0 + len(rows) * BUS_PITCH + BUS_GAP
    for f in fields:
        f.tracks = [(n, lane, y0, port_y[n] + BUS_W if n in PORTS and y1 == bus_y0 + BUS_W else y1)
                    for n, lane, y0, y1 in f.tracks]
        _route_field(sh, f)
    pin_boxes = {}
    for net, (pad_x0, drop) in drops.items():
        y = port_y[net]
        stops = [Box(f.lane_x(lane), y0, f.lane_x(lane) + TRACK_W, y1) for f in fields
                 for n, lane, y0, y1 in f.tracks if n == net and y0 <= y <= y1] + [Box(drop.x0, y, drop.x1, y)]
        sh.add(L.MET2, Box(min(t.x0 for t in stops), y, max(t.x1 for t in stops), y + BUS_W), net)
        for t in stops:
            via2_array(sh, Box(t.x0, y, t.x1, y + BUS_W), net, enc=(nm(R.VIA2_M3_ENC), nm(R.VIA2_M2_ENC)))
        side = PIN_SUPPLY if net in SUPPLIES else PIN_SIGNAL
        pad = sh.add(L.MET3, Box(pad_x0, pin_y0 + PIN_SUPPLY - side, pad_x0 + side, pin_y0 + PIN_SUPPLY), net)
        sh.add(L.MET3, Box(drop.x0, y, drop.x1, pad.y0 + nm(R.M3_SPACE)), net)
        pin(sh, "met3", pad, net)
        pin_boxes[net] = pad
    for f in fields:
        for net, lane, y0, y1 in f.tracks:
            if net not in pin_boxes:
                sh.label(L.LABEL["met3"], net, f.lane_x(lane) + TRACK_W // 2, (y0 + y1) // 2)
    top = pin_y0 + PIN_SUPPLY
    assert top % GRID_NM == 0
    right = max(max(b.x1 for b in sh.on(L.MET3)), max(d.keepout.x1 for f in fields for d in f.devices)) + MARGIN
    boundary = sh.add(L.BOUNDARY, Box(0, 0, snap_up(right), snap_up(top)))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(p.name))
    device.name_devices(cell, all_devices)
    inner = [s.box for s in sh.items if s.layer == L.MET3 and s.box not in pin_boxes.values()]
    obs = {"li1": boundary, "met1": boundary, "met2": boundary, "met3": inner, "met4": list(sh.on(L.MET4))}
    return ComparatorLayout(p, lib, cell, boundary, pin_boxes, all_devices, obs)


def _route_field(sh: Shapes, f: Field) -> None:
    """The field's tracks; from every landing a met2 stub left to its net's track (via1 at the
    landing, via2 at the track). A floating node's stub runs on to its pair's farther track, so that
    both halves' stubs are equally long beside their devices' other stubs (measured: the 0.63 um
    more of one half's stub along its switch's gate stub was 0.05-0.08 fF more from AZN, a 0.25 mV
    offset on the first stage's inputs)."""
    for net, lane, y0, y1 in f.tracks:
        sh.add(L.MET3, Box(f.lane_x(lane), y0, f.lane_x(lane) + TRACK_W, y1), net)
    partner = {a: b for pr in FLOATING_PAIRS for a, b in (pr, pr[::-1])}
    stubs = []
    for d in f.devices:
        for net, land in landings(d):
            t = f.track(net, land.cy)
            vx, vy = t.x0 + (TRACK_W - VIA2) // 2, land.cy - VIA2 // 2
            via = sh.add(L.VIA2, Box(vx, vy, vx + VIA2, vy + VIA2), net)
            x0 = via.x0 - nm(R.VIA2_ENC)
            if net in partner and any(n == partner[net] for n, *_ in f.tracks):
                x0 = min(x0, f.track(partner[net], land.cy).x0 + (TRACK_W - VIA2) // 2 - nm(R.VIA2_ENC))
            stub = sh.add(L.MET2, Box(x0, land.y0, land.x1, land.y1), net)
            via1_array(sh, land, net)
            stubs.append((net, stub))
    stubs.sort(key=lambda s: s[1].y0)
    for (n1, a), (n2, b) in zip(stubs, stubs[1:]):
        if n1 != n2 and b.y0 - a.y1 < nm(R.M2_SPACE) and min(a.x1, b.x1) > max(a.x0, b.x0):
            raise LayoutError(f"met2 stubs of {n1} and {n2} collide at y = {um(b.y0)} um")


def _pin_drops(fields: list[Box], order: list[str]) -> dict[str, tuple[int, Box]]:
    """Port -> (x of its pad's left edge, x range of its met3 drop). Pads in `order` from the left,
    PIN_GAP apart; a drop (DROP_W wide, inside its pad's x range) keeps met3 spacing from every track
    field (the tracks rise into the bus rows), the pad moving right until its drop fits."""
    out: dict[str, tuple[int, Box]] = {}
    x = MARGIN
    space = nm(R.M3_SPACE)
    for net in order:
        side = PIN_SUPPLY if net in SUPPLIES else PIN_SIGNAL
        while True:
            d0 = x + (side - DROP_W) // 2
            hit = [f for f in fields if d0 < f.x1 + space and f.x0 < d0 + DROP_W + space]
            if not hit:
                break
            x = max(x, max(f.x1 for f in hit) + space - (side - DROP_W) // 2)
        out[net] = (x, Box(d0, 0, d0 + DROP_W, 0))
        x += side + PIN_GAP
    return out


def write_gds(p: CalibrationParams, path: Path) -> Path:
    """<path> with the comparator's GDS (folders made as needed)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    build_comparator(p).library.write_gds(str(path))
    return path


DIRECTIONS = {"VDD2": ("INOUT", "POWER"), "VDD1": ("INOUT", "POWER"), "VSS2": ("INOUT", "GROUND"),
              "VSS1": ("INOUT", "GROUND"), "INP": ("INPUT", "SIGNAL"), "INN": ("INPUT", "SIGNAL"),
              "AZ": ("INPUT", "SIGNAL"), "SELA": ("INPUT", "SIGNAL"), "SELB": ("INPUT", "SIGNAL"),
              "OUT": ("OUTPUT", "SIGNAL")}


def comparator_lef(p: CalibrationParams, layout: ComparatorLayout | None = None) -> str:
    lay = layout or build_comparator(p)
    pins = {n: lef.Pin(*DIRECTIONS[n], [("met3", lay.pins[n])]) for n in PORTS}
    return lef.macro(p.name, lay.boundary, pins, lay.obstructions)
