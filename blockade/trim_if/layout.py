"""Layout (GDS) and abstract (LEF) of the trim interface, drawn from plain layers.

Floorplan (y up):
    D<k> and T<k> pins: met3 pads on the top edge, over the two ends of channel k's track field
    vb bus, VDD2 bus (met2)
    vb bias: each series PMOS in a row of its own over the channels, then its holding capacitor and
       diode NMOS (routed in channel 0's track field)
    3.3 V band: per channel a column of receiver devices in rows
    -- domain boundary: the 1.8 V band lies under a substrate-cut marker (areaid.substrateCut,
       Magic "isosub"), so its P+ rings extract as the separate ground VSS1 --
    1.8 V band: per channel the driver (blocking resistor, PMOS, NMOS)
    VDD1 bus, VSS1 bus (met2)
    diode band: the pw2nd pair, DF (anode VSS1, inside the substrate cut) and DR (anode VSS2);
       VSS2 plate above the fingers' middle, VSS1 plate below it (met3, the VSS2 / VSS1 pins)

Every transistor sits in its own tap ring (blockade.layout.device), so the driver's PMOS and NMOS,
and every receiver and secondary-clamp device, are each fenced by a ring; every resistor is one
upright res_xhigh_po segment. Routing: each terminal lands (via1) on a met2 stub that runs left to
its net's vertical met3 track in the track field left of the column (via2); the device stack keeps
every terminal at its own height, and devices side by side in a row are lifted until their
terminals are apart, so stubs never meet. Nets whose heights do not overlap share a track slot.
Supply tracks end on the buses or the plates; D and T tracks run up to their pads, which the tile
reaches from above with met4 (blockade.tile.assemble).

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
from blockade.layout.device import FIELD_GAP, PAD, TRACK_PITCH, TRACK_W, Device, landings
from blockade.layout.diode import Diode, junction_diode
from blockade.layout.primitives import (VIA2, Box, LayoutError, Shapes, bbox, nm, pin, snap_up, um,
                                        via1_array, via2_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.trim_if.netlist import (DIODES, Mos, Res, bias_devices, channel_resistors, diode,
                                      driver_devices, receiver_devices)
from blockade.trim_if.params import TrimIfParams

BUS_W = nm(1.0)                                     # met2 buses inside the block (VSS1, vb)
# The VDD1 and VDD2 buses are the block's supply pins: the tile lands a 4 um met4 strap on them with
# the via3 that 0.1 A needs (50 at the tile's rule, README "slot into the tile"), five rows deep.
PIN_BUS_W = nm(2.5)
BUS_SPACE = nm(0.5)
MARGIN = nm(0.5)
DOMAIN_GAP = nm(3.0)           # 1.8 V band to 3.3 V band; the substrate cut's edge runs in the middle
SUBCUT_ENC = nm(1.0)           # substrate cut around the 1.8 V devices and DF
PLATE_GAP = nm(0.5)            # VSS1 plate to VSS2 plate (>= met3.3d 0.4)
STRAP_W = nm(1.0)
DIODE_GAP = nm(3.0)            # DF to DR: the substrate cut ends between them
LV_HVI_GAP = nm(1.0)           # the 5 V (hvi) area to the diode band (standard-diffusion diodes)
STRIPE_CURRENT_FRACTION = 0.5  # each stripe lands on its plate over half its length

# Rows of each column, bottom to top (prefixes of the instance names of blockade.trim_if.netlist).
# Devices of a row stand side by side, the first nearest the track field: the stubs of the others
# pass over it on met2, at heights kept clear of its own terminals (place_row).
D1_ROWS = (("RB", "MDP"), ("MDN",))
D2_ROWS = (("RI", "M2"), ("RGN", "MGN"), ("RGP", "MGP"), ("RSN",), ("RSD", "M1", "MPI"), ("RSP",), ("P1",),
           ("P2",), ("MOP", "MON"))
BIAS_GAP = max(device.NEIGHBOUR_GAP.values())   # the channels' top row to the bias rows, whatever faces them
FAULTS = ("no_driver_ring", "short", "open")
# Signal pins: met3 pads on the top edge over the two ends of a channel's track field, each holding
# the tile's 1.5 um met4 riser, a riser's width apart (blockade.tile.assemble).
PIN_SIGNAL = nm(1.6)
PIN_GAP = nm(1.6)
PAD_SLOTS = -(-(2 * PIN_SIGNAL + PIN_GAP + nm(R.M3_SPACE)) // TRACK_PITCH)
STUB_CLEAR = PAD + nm(R.M2_SPACE)      # two stubs of different nets whose x ranges overlap: centre to centre
ROW_SHIFT_STEP = nm(0.05)
MIN_TRACK_LEN = snap_up(-(-round(R.M3_MIN_AREA * 1e6) // TRACK_W))


def _prefix(inst: str) -> str:
    return inst.split("_")[0] if "_" in inst else inst.rstrip("0123456789")


def element(x: Mos | Res) -> Device:
    if isinstance(x, Mos):
        return device.small_mos(x.inst, x.kind, x.w, x.l, x.nf, dict(d=x.d, g=x.g, s=x.s, b=x.b))
    return device.vertical_resistor(x.inst, x.width, x.length, (x.a, x.b))


def _stubs_clash(a: Device, b: Device) -> bool:
    """A terminal of b within a stub's reach (height) of a terminal of a, unless both are of one net
    at one height (their stubs and via2 then coincide)."""
    return any(0 < abs(la.y0 - lb.y0) < STUB_CLEAR or (na != nb and la.y0 == lb.y0)
               for na, la in landings(a) for nb, lb in landings(b))


def _gap(a: Device, b: Device) -> int:
    """Keep-out gap of two neighbours; two PMOS on one body net share their N-well (keep-outs touch)."""
    if a.kind == b.kind == "p" and a.nets["b"] == b.nets["b"]:
        return 0
    return device.gap(a.kind, b.kind)


def place_row(devs: list[Device], y0: int) -> list[Device]:
    """devs side by side from x = 0 (keep-out edges), bottoms at y0; a device whose stubs would meet
    one of its left neighbours' is lifted in ROW_SHIFT_STEP steps until they clear."""
    out: list[Device] = []
    x = 0
    for d in devs:
        if out:
            x = out[-1].keepout.x1 + _gap(out[-1], d)
        base = d.moved(x - d.keepout.x0, y0 - d.keepout.y0)
        for k in range(int(nm(10.0) // ROW_SHIFT_STEP)):
            cand = base.moved(0, k * ROW_SHIFT_STEP)
            if not any(_stubs_clash(o, cand) for o in out):
                break
        else:
            raise LayoutError(f"{d.name}: no height in its row keeps its stubs off its neighbours'")
        out.append(cand)
    return out


def _row_gap(lower: list[Device], upper: list[Device]) -> int:
    """Keep-out gap between two rows: the largest neighbour gap of two devices that face each other."""
    g = 0
    for a in lower:
        for b in upper:
            need = _gap(a, b)
            if a.keepout.x0 - need < b.keepout.x1 and b.keepout.x0 < a.keepout.x1 + need:
                g = max(g, need)
    return g


def stack_rows(rows: list[list[Device]], y0: int) -> list[Device]:
    """Rows placed bottom to top from y0, each device's keep-out left edge measured from x = 0."""
    out: list[Device] = []
    prev: list[Device] = []
    y = y0
    for row in rows:
        if prev:
            y = max(d.keepout.y1 for d in prev) + _row_gap(prev, place_row(row, 0))
        placed = place_row(row, y)
        _bridge_wells(prev, placed)
        prev = placed
        out += prev
    return out


def _bridge_wells(lower: list[Device], upper: list[Device]) -> None:
    """Two PMOS on one body net facing each other across a row gap narrower than the N-well spacing
    get their N-wells joined (one well), by an N-well strip over their common x range."""
    for a in lower:
        for b in upper:
            if a.kind == b.kind == "p" and a.nets["b"] == b.nets["b"]:
                x0, x1 = max(a.keepout.x0, b.keepout.x0), min(a.keepout.x1, b.keepout.x1)
                if x0 < x1 and 0 < b.keepout.y0 - a.keepout.y1 < nm(R.NWELL_MV_SPACE):
                    b.shapes.add(L.NWELL, Box(x0, a.keepout.y1, x1, b.keepout.y0))


def _via_y(land: Box) -> int:
    cy = land.y0 + PAD // 2
    return snap_up(cy) if cy % 5 else cy


@dataclass
class Column:
    """Devices of one column and the track field left of them. Tracks of nets whose heights do not
    overlap share a slot (an x position) of the field."""
    devices: list[Device]
    tracks: dict[str, Box] = field(default_factory=dict)     # net -> met3 track
    stubs: list[tuple[str, Box, Box]] = field(default_factory=list)   # (net, landing, met2 stub)
    x0: int = 0
    field_x1: int = 0


def net_spans(devs: list[Device], extend: dict[str, tuple[int, int]]) -> dict[str, tuple[int, int]]:
    """Height range of each net's track: its via2 landings and the `extend` ranges of its nets."""
    half = VIA2 // 2 + nm(R.VIA2_M3_ENC)
    ys: dict[str, list[int]] = {}
    for d in devs:
        for net, land in landings(d):
            ys.setdefault(net, []).extend([_via_y(land) - half, _via_y(land) + half])
    for net in ys:
        if net in extend:
            ys[net] += list(extend[net])
    spans = {}
    for n, v in ys.items():      # a track at least met3's minimum area
        lo, hi = min(v), max(v)
        short = max(0, MIN_TRACK_LEN - (hi - lo))
        spans[n] = (lo - snap_up(short // 2), hi + snap_up(short // 2))
    return spans


def pack_tracks(spans: dict[str, tuple[int, int]], first: str | None, last: str | None,
                min_slots: int = 0) -> dict[str, int]:
    """Slot of each net: left-edge packing (by lower end, each into the first slot whose last track
    ends a wide met3 spacing below it); then the slot holding `first` moves to the left end of the
    field and the one holding `last` to the right end (the pins' pads sit over them)."""
    slots: list[list[str]] = []
    ends: list[int] = []
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        lo, hi = spans[net]
        for i, e in enumerate(ends):
            if e + nm(R.M3_WIDE_SPACE) <= lo:
                slots[i].append(net)
                ends[i] = hi
                break
        else:
            slots.append([net])
            ends.append(hi)
    while len(slots) < min_slots:
        slots.insert(len(slots) - 1 if last else len(slots), [])
    order = list(range(len(slots)))
    for net, pos in ((first, 0), (last, len(slots) - 1)):
        if net is not None:
            i = next(i for i, s in enumerate(slots) if net in s)
            order.remove(i)
            order.insert(pos, i)
    return {net: order.index(i) for i, s in enumerate(slots) for net in s}


def column(devs: list[Device], x0: int, extend: dict[str, tuple[int, int]], first: str | None = None,
           last: str | None = None, min_slots: int = 0) -> tuple[Column, int]:
    """Track field from x0, then the devices (already placed in y, keep-outs from x = 0) from its right
    edge; returns the column and the x where the next column may start."""
    spans = net_spans(devs, extend)
    slot = pack_tracks(spans, first, last, min_slots)
    n_slots = max(slot.values()) + 1
    col = Column([], x0=x0)
    for net, i in slot.items():
        tx = x0 + i * TRACK_PITCH
        col.tracks[net] = Box(tx, spans[net][0], tx + TRACK_W, spans[net][1])
    col.field_x1 = x0 + n_slots * TRACK_PITCH - nm(R.M3_SPACE)
    dev_x0 = col.field_x1 + FIELD_GAP
    col.devices = [d.moved(dev_x0, 0) for d in devs]
    right = max(d.keepout.x1 for d in col.devices)
    return col, right


def _via2_on(track: Box, y: int) -> Box:
    x = track.x0 + (track.w - VIA2) // 2
    return Box(x, y - VIA2 // 2, x + VIA2, y - VIA2 // 2 + VIA2)


def route_column(sh: Shapes, col: Column) -> None:
    """Stubs from every landing to its track, and the tracks."""
    for d in col.devices:
        for net, land in landings(d):
            via = _via2_on(col.tracks[net], _via_y(land))
            stub = Box(via.x0 - nm(R.VIA2_ENC), land.y0, land.x1, land.y1)
            sh.add(L.MET2, stub, net)
            via1_array(sh, land, net)
            sh.add(L.VIA2, via, net)
            col.stubs.append((net, land, stub))
    for net, t in col.tracks.items():
        sh.add(L.MET3, t, net)
    _check_stubs(col)


def _check_stubs(col: Column) -> None:
    """No two stubs of different nets overlap or come closer than met2 spacing."""
    stubs = sorted(col.stubs, key=lambda s: s[2].y0)
    for i, (n1, _, a) in enumerate(stubs):
        for n2, _, b in stubs[i + 1:]:
            if b.y0 - a.y1 >= nm(R.M2_SPACE):
                break
            if n1 != n2 and min(a.x1, b.x1) + nm(R.M2_SPACE) > max(a.x0, b.x0):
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
    # --- devices of every column placed in y (rows), then the buses above them
    d1s, d2s = [], []
    for k in range(p.channels):
        by_prefix = {_prefix(x_.inst): x_ for x_ in driver_devices(p, k) + receiver_devices(p, k)
                     + channel_resistors(p, k)}
        d1 = stack_rows([[element(by_prefix[n]) for n in row] for row in D1_ROWS], d1_y0)
        d1s.append(d1)
        d2_y0 = max(dv.keepout.y1 for dv in d1) + DOMAIN_GAP
        d2s.append(stack_rows([[element(by_prefix[n]) for n in row if n in by_prefix] for row in D2_ROWS], d2_y0))
        if fault == "no_driver_ring" and k == 0:
            for dv in d1:
                if dv.name in ("MDP_0", "MDN_0"):
                    dv.shapes = Shapes([s for s in dv.shapes.items if s.layer != L.TAP], dv.shapes.labels)
    # the shared vb bias in rows above every channel (its 20 um long devices span the channels' width);
    # its stubs run left to channel 0's track field, whose slots its nets share
    ch_top = max(dv.keepout.y1 for d2 in d2s for dv in d2)
    # (each series PMOS in a row of its own, so that the stubs of their inner nodes stay as short as the
    # device: side by side, MBP2's ran 80 um over its neighbours, and the 15-24 fF that put on the inner
    # nodes, which the model drives far beyond the rails under stress (section 3.4), stalled the
    # extracted VDD1-to-VDD2 TLP bench at 1 ns; then the holding capacitor and the diode NMOS)
    mos = {m.inst: element(m) for m in bias_devices(p)}
    bias = stack_rows([*([d] for d in mos.values() if d.kind == "p"), [mos["MBC"], mos["MBN"]]],
                      ch_top + BIAS_GAP)
    bias_names = set(mos)
    top_dev = max(dv.keepout.y1 for dv in bias)
    vdd2_bus_y = (top_dev + BUS_SPACE, top_dev + BUS_SPACE + PIN_BUS_W)
    vb_bus_y = (vdd2_bus_y[1] + BUS_SPACE, vdd2_bus_y[1] + BUS_SPACE + BUS_W)
    pad_y = (vb_bus_y[1] + nm(R.M3_WIDE_SPACE) + BUS_SPACE, vb_bus_y[1] + nm(R.M3_WIDE_SPACE) + BUS_SPACE + PIN_SIGNAL)
    H = pad_y[1] + MARGIN
    # --- columns in x: each track field (nets whose heights do not overlap share a slot), its devices
    plate_top = band_top
    buses = {"VSS1": vss1_bus_y, "VDD1": vdd1_bus_y, "VDD2": vdd2_bus_y, "vb": vb_bus_y}
    extend = dict(buses, VSS2=(split + PLATE_GAP // 2 + nm(0.5), split + PLATE_GAP // 2 + nm(1.0)))
    chans, x, right = [], MARGIN, 0
    for k in range(p.channels):
        ext = dict(extend, **{f"D{k}": pad_y, f"T{k}": pad_y})
        col, _ = column(d1s[k] + d2s[k] + (bias if k == 0 else []), x, ext, first=f"D{k}", last=f"T{k}",
                        min_slots=PAD_SLOTS)
        chans.append(col)
        right = max([right] + [dv.keepout.x1 for dv in col.devices])
        # the next track field (met3 and met2 stubs only) right of this channel's own devices
        x = max(dv.keepout.x1 for dv in col.devices if dv.name not in bias_names)
    cols = chans
    W = max(right, dr.outer.x1) + MARGIN
    for col in cols:
        route_column(sh, col)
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
    all_devices: list[Device] = []
    for col in cols:
        for dv in col.devices:
            sh.extend(dv.shapes)
            all_devices.append(dv)
    d1_devices = [dv for c in chans for dv in c.devices if _prefix(dv.name) in {n for r in D1_ROWS for n in r}]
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
    for k, col in enumerate(chans):      # pads over the two ends of the track field, clear of every other track
        d, t = col.tracks[f"D{k}"], col.tracks[f"T{k}"]
        pins[f"D{k}"] = ("met3", sh.add(L.MET3, Box(d.x0, pad_y[0], d.x0 + PIN_SIGNAL, pad_y[1]), f"D{k}"))
        pins[f"T{k}"] = ("met3", sh.add(L.MET3, Box(t.x1 - PIN_SIGNAL, pad_y[0], t.x1, pad_y[1]), f"T{k}"))
    for col in cols:
        for net, t in col.tracks.items():
            if net not in pins:
                sh.label(L.LABEL["met3"], net, t.cx, t.cy)
    for name, (metal, box) in pins.items():
        pin(sh, metal, box, name)
    if fault == "short":        # M1_0's gate stub runs on to the VSS2 track: ar0 shorted to VSS2
        gate = next(dv for dv in chans[0].devices if dv.name == "M1_0").terminals["g"]
        net, land, stub = next(st for st in chans[0].stubs if (st[1].x0, st[1].y0) == (gate.x0, gate.y0))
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
