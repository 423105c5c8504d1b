"""Layout (GDS) and abstract (LEF) of the trim interface, drawn from plain layers.

Floorplan (y up):
    vb bus, VDD2 bus (met2)                                     T<k> pins at the top edge (met3)
    3.3 V band: per channel a column of receiver devices; the shared vb bias column on the right
    -- domain boundary: the 1.8 V band lies under a substrate-cut marker (areaid.substrateCut,
       Magic "isosub"), so its P+ rings extract as the separate ground VSS1 --
    1.8 V band: per channel the driver (blocking resistor, PMOS, NMOS)
    VDD1 bus, VSS1 bus (met2)                                   D<k> pins on their tracks (met3)
    diode band: the pw2nd pair, DF (anode VSS1, inside the substrate cut) and DR (anode VSS2);
       VSS2 plate above the fingers' middle, VSS1 plate below it (met3, the VSS2 / VSS1 pins)

Every transistor sits in its own tap ring (blockade.layout.device), so the driver's PMOS and NMOS,
and every receiver and secondary-clamp device, are each fenced by a ring; every resistor is one
upright res_xhigh_po segment. Routing: each terminal lands (via1) on a met2 stub that runs left to
its net's vertical met3 track in the track field left of the column (via2); the device stack keeps
every terminal at its own height, so stubs never meet. Supply tracks end on the buses or the plates.

ESD current: the VDD1-to-VSS2 and VDD1-to-VDD2 stress current crosses the block only through the
diode pair (plate -> stripe -> finger -> tap -> stripe -> plate), held to the clamp's current rule
(blockade.clamp.layout: J_ESD per conductor, per cut); diode_budget() checks it. The channels carry
mA under stress (the blocking and input resistors limit it).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from blockade.clamp.layout import CUT_CURRENT, PEAK_CURRENT, metal_current_per_um
from blockade.layout import device, lef
from blockade.layout.device import PAD, Device
from blockade.layout.diode import Diode, junction_diode
from blockade.layout.primitives import (VIA2, Box, LayoutError, Shapes, bbox, nm, pin, snap_up, um,
                                        via1_array, via2_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.trim_if.netlist import (DIODES, Mos, Res, bias_devices, channel_resistors, diode,
                                      driver_devices, receiver_devices)
from blockade.trim_if.params import TrimIfParams

TRACK_W = VIA2 + 2 * nm(R.VIA2_M3_ENC)             # a met3 track holding a via2
TRACK_PITCH = TRACK_W + nm(R.M3_SPACE)
BUS_W = nm(1.0)                                     # met2 buses inside the block (VSS1, vb)
# The VDD1 and VDD2 buses are the block's supply pins: the tile lands a 4 um met4 strap on them with
# the via3 that 0.1 A needs (50 at the tile's rule, README "slot into the tile"), five rows deep.
PIN_BUS_W = nm(2.5)
BUS_SPACE = nm(0.5)
MARGIN = nm(0.5)
FIELD_GAP = nm(0.6)            # track field to its column's devices
DOMAIN_GAP = nm(3.0)           # 1.8 V band to 3.3 V band; the substrate cut's edge runs in the middle
SUBCUT_ENC = nm(1.0)           # substrate cut around the 1.8 V devices and DF
PLATE_GAP = nm(0.5)            # VSS1 plate to VSS2 plate (>= met3.3d 0.4)
STRAP_W = nm(1.0)
DIODE_GAP = nm(3.0)            # DF to DR: the substrate cut ends between them
LV_HVI_GAP = nm(1.0)           # the 5 V (hvi) area to the diode band (standard-diffusion diodes)
STRIPE_CURRENT_FRACTION = 0.5  # each stripe lands on its plate over half its length

# Column order, bottom to top (prefix of the instance names of blockade.trim_if.netlist).
D1_ORDER = ("RB", "MDP", "MDN")
D2_ORDER = ("RI", "MGN", "RGN", "MGP", "RGP", "RSN", "M1", "RSD", "M2", "MPI", "RSP", "P1", "MON", "P2", "MOP")
FAULTS = ("no_driver_ring", "short", "open")


def _prefix(inst: str) -> str:
    return inst.split("_")[0] if "_" in inst else inst.rstrip("0123456789")


def element(x: Mos | Res) -> Device:
    if isinstance(x, Mos):
        return device.small_mos(x.inst, x.kind, x.w, x.l, x.nf, dict(d=x.d, g=x.g, s=x.s, b=x.b))
    return device.vertical_resistor(x.inst, x.width, x.length, (x.a, x.b))


def stack(devs: list[Device], x0: int, y0: int) -> list[Device]:
    """devs placed bottom to top, left edges of their keep-outs at x0, the first at y0."""
    out, y, prev = [], y0, None
    for d in devs:
        if prev is not None:
            y += device.gap(prev.kind, d.kind)
        out.append(d.moved(x0 - d.keepout.x0, y - d.keepout.y0))
        y, prev = out[-1].keepout.y1, d
    return out


def landings(d: Device) -> list[tuple[str, Box]]:
    """(net, met1 landing square) of each terminal; a source that is the body lands once."""
    out, seen = [], set()
    for t, box in d.terminals.items():
        if (box.x0, box.y0) in seen:
            continue
        seen.add((box.x0, box.y0))
        out.append((d.nets[t], Box(box.x0, box.y0, box.x0 + PAD, box.y0 + PAD)))
    return out


@dataclass
class Column:
    """Devices of one column and the track field left of them."""
    devices: list[Device]
    tracks: dict[str, Box] = field(default_factory=dict)     # net -> met3 track (x range; y filled later)
    stubs: list[tuple[str, Box, Box]] = field(default_factory=list)   # (net, landing, met2 stub)


def column(devs: list[Device], x0: int, order: list[str]) -> tuple[Column, int]:
    """Track field from x0 (one track per net, in `order` first, then by first use), then the devices
    placed from its right edge; returns the column and the x where the next column may start."""
    nets = list(dict.fromkeys(order + [n for d in devs for n, _ in landings(d)]))
    used = {n for d in devs for n, _ in landings(d)} | set(order)
    nets = [n for n in nets if n in used]
    col = Column([])
    for i, n in enumerate(nets):
        tx = x0 + i * TRACK_PITCH
        col.tracks[n] = Box(tx, 0, tx + TRACK_W, 0)
    dev_x0 = x0 + len(nets) * TRACK_PITCH - nm(R.M3_SPACE) + FIELD_GAP
    col.devices = [d.moved(dev_x0, 0) for d in devs]
    right = max(d.keepout.x1 for d in col.devices)
    return col, right


def _via2_on(track: Box, y: int) -> Box:
    x = track.x0 + (track.w - VIA2) // 2
    return Box(x, y - VIA2 // 2, x + VIA2, y - VIA2 // 2 + VIA2)


def route_column(sh: Shapes, col: Column, extend: dict[str, tuple[int, int]]) -> None:
    """Stubs from every landing to its track, the tracks (spanning their stubs and `extend` ranges)."""
    spans: dict[str, list[int]] = {}
    for d in col.devices:
        for net, land in landings(d):
            track = col.tracks[net]
            cy = land.y0 + PAD // 2
            via = _via2_on(track, snap_up(cy) if cy % 5 else cy)
            stub = Box(via.x0 - nm(R.VIA2_ENC), land.y0, land.x1, land.y1)
            sh.add(L.MET2, stub, net)
            via1_array(sh, land, net)
            sh.add(L.VIA2, via, net)
            col.stubs.append((net, land, stub))
            spans.setdefault(net, []).extend([via.y0 - nm(R.VIA2_M3_ENC), via.y1 + nm(R.VIA2_M3_ENC)])
    for net, (lo, hi) in extend.items():
        if net in col.tracks:
            spans.setdefault(net, []).extend([lo, hi])
    for net, ys in spans.items():
        t = col.tracks[net]
        col.tracks[net] = Box(t.x0, min(ys), t.x1, max(ys))
        sh.add(L.MET3, col.tracks[net], net)
    _check_stubs(col)


def _check_stubs(col: Column) -> None:
    """No two stubs of different nets overlap or come closer than met2 spacing."""
    stubs = sorted(col.stubs, key=lambda s: s[2].y0)
    for (n1, _, a), (n2, _, b) in zip(stubs, stubs[1:]):
        if b.y0 - a.y1 < nm(R.M2_SPACE) and min(a.x1, b.x1) > max(a.x0, b.x0) and n1 != n2:
            raise LayoutError(f"met2 stubs of {n1} and {n2} collide at y = {um(b.y0)} um")


@dataclass
class TrimIfLayout:
    params: TrimIfParams
    library: gdstk.Library
    cell: gdstk.Cell
    boundary: Box
    pins: dict[str, tuple[str, Box]]          # pin -> (metal, box)
    devices: list[Device]
    diodes: list[Diode]
    budget: list["StripeBudget"]
    obstructions: dict[str, Box]

    @property
    def area_um2(self) -> float:
        return self.boundary.area_um2


@dataclass
class StripeBudget:
    diode: str
    role: str                 # "finger" or "tap"
    current: float            # A
    width: float
    width_needed: float
    via1: int
    via1_needed: int
    via2: int
    via2_needed: int
    contacts: int
    contacts_needed: int

    @property
    def ok(self) -> bool:
        return (self.width >= self.width_needed - 1e-9 and self.via1 >= self.via1_needed
                and self.via2 >= self.via2_needed and self.contacts >= self.contacts_needed)


def diode_stripe_width(p: TrimIfParams) -> float:
    """met1 + met2 stripe width (um) for a finger's share of the peak current, of which half flows
    along the stripe before it reaches its plate; at least a via1 landing."""
    share = PEAK_CURRENT / p.diode_fingers
    need = share * STRIPE_CURRENT_FRACTION / (metal_current_per_um("met1") + metal_current_per_um("met2"))
    return um(max(PAD, snap_up(math.ceil(need * 1000 / 10) * 10)))


def diode_budget(d: Diode, name: str, sh: Shapes) -> list[StripeBudget]:
    """Per stripe of diode d: the share of the peak current it carries and what it has (via1, via2
    and mcon cuts in sh that lie on it)."""
    cuts = {lay: [] for lay in (L.VIA1, L.VIA2, L.MCON)}
    for it in sh.items:
        if it.layer in cuts and d.outer.x0 <= it.box.x0 and it.box.x1 <= d.outer.x1:
            cuts[it.layer].append(it.box)

    def count(layer: L.Layer, st: Box) -> int:
        return sum(1 for b in cuts[layer] if st.x0 <= b.x0 and b.x1 <= st.x1 and st.y0 <= b.y0 and b.y1 <= st.y1)

    per_um = metal_current_per_um("met1") + metal_current_per_um("met2")
    out = []
    for role, stripes in (("finger", d.finger_stripes), ("tap", d.tap_stripes)):
        share = PEAK_CURRENT / len(stripes)
        for st in stripes:
            out.append(StripeBudget(
                name, role, share, um(st.w), share * STRIPE_CURRENT_FRACTION / per_um,
                count(L.VIA1, st), math.ceil(share / CUT_CURRENT["via1"]),
                count(L.VIA2, st), math.ceil(share / CUT_CURRENT["via2"]),
                count(L.MCON, st), math.ceil(share / CUT_CURRENT["mcon"])))
    return out


def _plate_vias(sh: Shapes, stripes: list[Box], lo: int, hi: int, net: str) -> None:
    """via2 along the part of each stripe that lies in [lo, hi] (met2 0.04 across, 0.085 along)."""
    for st in stripes:
        region = Box(st.x0, max(st.y0, lo), st.x1, min(st.y1, hi))
        if region.h > VIA2 + 2 * nm(R.VIA2_ENC):
            via2_array(sh, region, net, enc=(nm(R.VIA2_M2_ENC), nm(R.VIA2_ENC)))


def build_trim_if(p: TrimIfParams, fault: str | None = None) -> TrimIfLayout:
    """The block of parameter set p. fault (tests only): "no_driver_ring" draws channel 0's driver
    PMOS and NMOS without their tap rings; "short" runs M1_0's gate stub (ar0) on to the VSS2 track
    with a via2 there; "open" leaves out that stub (the receiver input of channel 0 no longer
    reaches M1_0's gate)."""
    if fault not in (None, *FAULTS):
        raise LayoutError(f"fault {fault!r}: allowed {FAULTS}")
    sh = Shapes()
    g = diode(p)
    stripe_w = diode_stripe_width(p)
    # --- diode band at the bottom: DF (fingers VSS2, taps VSS1) then DR (fingers VSS1, taps VSS2)
    # pw2nd: the N+ fingers are the cathode, the P+ taps (the substrate) the anode
    df, dr = (junction_diode("pw2nd", g, cathode, anode, stripe_w) for _, anode, cathode in DIODES)
    strap_x = (MARGIN, MARGIN + STRAP_W)          # VSS1 bus down to the VSS1 plate, left of DF
    df = df.moved(strap_x[1] + SUBCUT_ENC - df.outer.x0, MARGIN + SUBCUT_ENC - df.outer.y0)
    dr = dr.moved(df.outer.x1 + DIODE_GAP - dr.outer.x0, df.outer.y0 - dr.outer.y0)
    fingers = df.finger_stripes[0]
    split = snap_up((fingers.y0 + fingers.y1) // 2)
    band_top = max(df.outer.y1, dr.outer.y1)
    # --- supply buses above the diode band, then the columns
    y = band_top + nm(R.M3_WIDE_SPACE) + BUS_SPACE
    vss1_bus_y = (y, y + BUS_W)
    vdd1_bus_y = (y + BUS_W + BUS_SPACE, y + BUS_W + BUS_SPACE + PIN_BUS_W)
    d1_y0 = vdd1_bus_y[1] + BUS_SPACE + LV_HVI_GAP
    chans, x = [], MARGIN
    order = ["VSS2", "VSS1", "VDD1", "VDD2", "vb"]
    all_devices: list[Device] = []
    d1_top = d1_y0
    for k in range(p.channels):
        by_prefix = {_prefix(x_.inst): x_ for x_ in driver_devices(p, k) + receiver_devices(p, k)
                     + channel_resistors(p, k)}
        d1 = stack([element(by_prefix[n]) for n in D1_ORDER], 0, d1_y0)
        d1_top = max(dv.keepout.y1 for dv in d1)
        d2 = stack([element(by_prefix[n]) for n in D2_ORDER if n in by_prefix], 0, d1_top + DOMAIN_GAP)
        if fault == "no_driver_ring" and k == 0:
            for dv in d1:
                if dv.name in ("MDP_0", "MDN_0"):
                    dv.shapes = Shapes([s for s in dv.shapes.items if s.layer != L.TAP], dv.shapes.labels)
        col, right = column(d1 + d2, x, order + [f"D{k}", f"T{k}"])
        chans.append(col)
        x = right + nm(R.M3_SPACE) + FIELD_GAP
    bias = stack([element(m) for m in bias_devices(p)], 0, d1_top + DOMAIN_GAP)
    bias_col, right = column(bias, x, order)
    cols = chans + [bias_col]
    top_dev = max(dv.keepout.y1 for c in cols for dv in c.devices)
    vdd2_bus_y = (top_dev + BUS_SPACE, top_dev + BUS_SPACE + PIN_BUS_W)
    vb_bus_y = (vdd2_bus_y[1] + BUS_SPACE, vdd2_bus_y[1] + BUS_SPACE + BUS_W)
    H = vb_bus_y[1] + BUS_SPACE + MARGIN
    W = max(right, dr.outer.x1) + MARGIN
    # --- routing: tracks run to their buses / plates / pins
    plate_top = band_top
    buses = {"VSS1": vss1_bus_y, "VDD1": vdd1_bus_y, "VDD2": vdd2_bus_y, "vb": vb_bus_y}
    extend = {net: span for net, span in buses.items()}
    extend["VSS2"] = (split + PLATE_GAP // 2 + nm(0.5), split + PLATE_GAP // 2 + nm(1.0))
    for k, col in enumerate(chans):
        ext = dict(extend, **{f"T{k}": (H - MARGIN - nm(1.0), H)})
        route_column(sh, col, ext)
    route_column(sh, bias_col, extend)
    x_left, x_right = MARGIN, W - MARGIN
    for net, (y0, y1) in buses.items():
        sh.add(L.MET2, Box(x_left, y0, x_right, y1), net)
        for col in cols:
            if net in col.tracks:
                t = col.tracks[net]
                via2_array(sh, Box(t.x0, y0, t.x1, y1), net, enc=(nm(R.VIA2_M3_ENC), nm(R.VIA2_ENC)))
    # --- diode plates: VSS2 above the split (fingers of DF, taps of DR), VSS1 below
    plates = {"VSS1": Box(x_left, MARGIN, x_right, split - PLATE_GAP // 2),
              "VSS2": Box(x_left, split + PLATE_GAP // 2, x_right, plate_top)}
    for d in (df, dr):
        sh.extend(d.shapes)
    _plate_vias(sh, df.finger_stripes + dr.tap_stripes, plates["VSS2"].y0, plates["VSS2"].y1, "VSS2")
    _plate_vias(sh, df.tap_stripes + dr.finger_stripes, plates["VSS1"].y0, plates["VSS1"].y1, "VSS1")
    for net, b in plates.items():
        sh.add(L.MET3, b, net)
    # VSS1 bus down to the VSS1 plate beside DF (met2 under the VSS2 plate, via2 below the split)
    strap = Box(strap_x[0], plates["VSS1"].y0, strap_x[1], vss1_bus_y[1])
    sh.add(L.MET2, strap, "VSS1")
    via2_array(sh, Box(strap.x0, plates["VSS1"].y0, strap.x1, plates["VSS1"].y1), "VSS1",
               enc=(nm(R.VIA2_ENC), nm(R.VIA2_ENC)))
    # --- devices, substrate cut, thick oxide
    for col in cols:
        for dv in col.devices:
            sh.extend(dv.shapes)
            all_devices.append(dv)
    d1_devices = [dv for c in chans for dv in c.devices if _prefix(dv.name) in D1_ORDER]
    cut = bbox([dv.keepout for dv in d1_devices]).grow(SUBCUT_ENC)
    cut = Box(x_left, min(cut.y0, vss1_bus_y[0]), cut.x1, cut.y1)
    sh.add(L.SUBCUT, cut)
    sh.add(L.SUBCUT, Box(df.outer.x0 - SUBCUT_ENC, df.outer.y0 - SUBCUT_ENC, df.outer.x1 + SUBCUT_ENC, cut.y0))
    hv = bbox([dv.keepout for dv in all_devices]).grow(nm(R.HVI_ENC))
    device.thick_oxide(sh, hv)
    # --- labels of every routed net (the benches probe internal nodes by name), pins
    pins: dict[str, tuple[str, Box]] = {"VDD1": ("met2", Box(x_left, vdd1_bus_y[0], x_right, vdd1_bus_y[1])),
                                        "VDD2": ("met2", Box(x_left, vdd2_bus_y[0], x_right, vdd2_bus_y[1])),
                                        "VSS1": ("met3", plates["VSS1"]), "VSS2": ("met3", plates["VSS2"])}
    for k, col in enumerate(chans):
        pins[f"D{k}"] = ("met3", col.tracks[f"D{k}"])
        t = col.tracks[f"T{k}"]
        pins[f"T{k}"] = ("met3", Box(t.x0, H - MARGIN - nm(1.0), t.x1, H))
    for col in cols:
        for net, t in col.tracks.items():
            if net not in pins:
                sh.label(L.LABEL["met3"], net, t.cx, t.cy)
    for name, (metal, box) in pins.items():
        pin(sh, metal, box, name)
    if fault == "short":        # M1_0's gate stub runs on to the VSS2 track: ar0 shorted to VSS2
        net, land, stub = next(st for st in chans[0].stubs if st[0] == "ar0" and
                               st[1].y0 >= next(dv for dv in chans[0].devices if dv.name == "M1_0").outer.y0)
        vss2 = chans[0].tracks["VSS2"]
        via = _via2_on(vss2, land.y0 + PAD // 2)
        sh.add(L.MET2, Box(via.x0 - nm(R.VIA2_ENC), stub.y0, stub.x1, stub.y1), "short")
        sh.add(L.VIA2, via, "short")
    if fault == "open":         # M1_0's gate stub left out: ar0 no longer reaches M1_0's gate
        gate = next(dv for dv in chans[0].devices if dv.name == "M1_0").terminals["g"]
        sh.items = [s for s in sh.items if not (s.layer in (L.MET2, L.VIA1) and s.box.y0 >= gate.y0
                                                 and s.box.y1 <= gate.y1 and s.box.x1 <= gate.x1)]
    boundary = sh.add(L.BOUNDARY, Box(0, 0, W, H))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(p.name))
    device.name_devices(cell, all_devices)
    budget = diode_budget(df, "DF", sh) + diode_budget(dr, "DR", sh)
    obs = {"li1": boundary, "met1": boundary, "met2": boundary, "met3": boundary}
    return TrimIfLayout(p, lib, cell, boundary, pins, all_devices, [df, dr], budget, obs)


def trim_if_lef(p: TrimIfParams, lay: TrimIfLayout | None = None) -> str:
    lay = lay or build_trim_if(p)
    use = {"VDD1": "POWER", "VDD2": "POWER", "VSS1": "GROUND", "VSS2": "GROUND"}
    pins = {}
    for name, (metal, box) in lay.pins.items():
        direction = "INPUT" if name.startswith("D") else "OUTPUT" if name.startswith("T") else "INOUT"
        pins[name] = lef.Pin(direction, use.get(name, "SIGNAL"), [(metal, box)])
    return lef.macro(p.name, lay.boundary, pins, lay.obstructions)


def write_trim_if(p: TrimIfParams, out_dir: str | Path, fault: str | None = None) -> tuple[Path, Path]:
    lay = build_trim_if(p, fault)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{p.name}.gds"
    lay.library.write_gds(str(gds))
    lef_path = gds.with_suffix(".lef")
    lef_path.write_text(trim_if_lef(p, lay))
    return gds, lef_path
