"""MOS parts for analog blocks: islands of diffusion stacked upwards under shared vertical gate
columns, in one guard ring, with every connection brought to the part's top edge.

A stack: G gate columns (vertical poly strips, each with its own net and length) cross N islands
(horizontal diffusion strips of their own width W). Each island has G + 1 source/drain regions
(left to right) with their own nets, so one stack holds matched devices with a common gate (a
current mirror: every unit in one orientation), series chains, or differential pairs. The drawn
devices are what Magic extracts: one transistor per island and gate column.

Connections:
  - a region of the ring's net (the supply) runs in met1 down into the ring's supply strip (a column of
    the supply alone, or the bottom island's region); in a column it shares with other nets, the supply's
    regions above the bottom island leave like the others, to a bus line of their own;
  - every other region reaches a met1 bus line right of the ring through a met2 exit in the gap
    below its island (one exit per net and island; a region net shared by every island of a column
    runs in met1 over the column and leaves once);
  - each gate column ends above the top island in a poly head with a contact; its met1 stub and
    the bus lines end at the part's top edge: these are the part's terminals.
Layer use and spacings come from blockade.layout.mosfet (gate-bar geometry learned from Magic's
gencell) and blockade.pdk.rules.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from blockade.layout import guard
from blockade.layout.mosfet import BAR_CONTACT_GAP, source_drain
from blockade.layout.primitives import (LICON, MCON, VIA1_PAD, Box, LayoutError, Shapes, bbox,
                                        nm, snap_down, via1_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R

SD = VIA1_PAD                          # region width: one licon column, and met1 that holds a via1
TRACK = VIA1_PAD                       # met2 exit and met1 bus line width
TRACK_PITCH = TRACK + nm(R.M2_SPACE)
BUS_PITCH = TRACK + nm(R.M1_SPACE)
STUB_W = MCON + 2 * nm(R.M1_MCON_ENC)  # gate stub width (met1 around one mcon)
HEAD_ENC = nm(R.POLY_LICON_ENC_DIR)
ISLAND_SPACE = nm(R.MV_DIFF_SPACE)               # diff/tap.15a


@dataclass(frozen=True)
class Island:
    w: float                            # transistor width (diffusion height), um
    nets: tuple[str, ...]               # region nets, left to right


@dataclass(frozen=True)
class StackSpec:
    gates: tuple[tuple[str, float], ...]   # (gate net, length um), left to right
    islands: tuple[Island, ...]            # bottom to top
    internal: frozenset[str] = frozenset()  # region nets that stay inside (series nodes): no exit

    def check(self) -> None:
        if not self.gates or not self.islands:
            raise LayoutError("a stack needs at least one gate and one island")
        for isl in self.islands:
            if len(isl.nets) != len(self.gates) + 1:
                raise LayoutError(f"island {isl}: {len(self.gates) + 1} region nets needed")
            if isl.w < R.FET_W_MIN:
                raise LayoutError(f"island width {isl.w} um below {R.FET_W_MIN} um")
        for _, l in self.gates:
            if l < R.LMIN_MV:
                raise LayoutError(f"gate length {l} um below {R.LMIN_MV} um")


@dataclass
class Part:
    """A placed-later piece of a block: shapes in its own frame and its terminals."""
    shapes: Shapes
    outer: Box                                          # everything of the part
    terminals: list[tuple[str, Box]] = field(default_factory=list)   # (net, met1 stub end at the top edge)
    supply: list[Box] = field(default_factory=list)     # the ring's met1 supply strip

    def moved(self, dx: int, dy: int) -> Part:
        return Part(self.shapes.moved(dx, dy), self.outer.moved(dx, dy),
                    [(n, b.moved(dx, dy)) for n, b in self.terminals], [b.moved(dx, dy) for b in self.supply])

    def mirrored_y(self) -> Part:
        """Mirror about y = 0: the terminals end up on the bottom edge."""
        return Part(self.shapes.mirrored_y(), self.outer.mirrored_y(),
                    [(n, b.mirrored_y()) for n, b in self.terminals], [b.mirrored_y() for b in self.supply])


def contacts(sh: Shapes, region: Box, net: str) -> Box:
    """licon + mcon column over a source/drain region, li and a met1 stripe over them."""
    return source_drain(sh, region, "S", net, SD, 1).stripe


def gate_head(sh: Shapes, net: str, x0: int, x1: int, y0: int, head_y0: int) -> Box:
    """A vertical gate column (poly from y0) ending in a contact head whose licon starts at head_y0;
    returns the met1 pad over the contact (where the gate's stub starts)."""
    lic = Box(snap_down((x0 + x1 - LICON) // 2), head_y0, snap_down((x0 + x1 - LICON) // 2) + LICON, head_y0 + LICON)
    sh.add(L.POLY, Box(x0, y0, x1, lic.y1 + HEAD_ENC), net)
    sh.add(L.POLY, lic.grow(nm(R.POLY_LICON_ENC), HEAD_ENC).union(Box(x0, lic.y0 - HEAD_ENC, x1, lic.y0)), net)
    sh.add(L.LICON, lic, net)
    sh.add(L.NPC, lic.grow(nm(R.NPC_ENC_PC)))
    sh.add(L.LI, lic.grow(0, nm(R.LI_LICON_ENC_DIR)), net)
    sh.add(L.MCON, lic, net)
    return lic.grow(nm(R.M1_MCON_ENC), nm(R.M1_MCON_ENC_DIR))


def _exits_per_island(spec: StackSpec, supply: str) -> list[list[int]]:
    """Region indices that leave through the gap below each island."""
    cols = len(spec.gates) + 1
    out: list[list[int]] = [[] for _ in spec.islands]
    for r in range(cols):
        nets = [isl.nets[r] for isl in spec.islands]
        if all(n in spec.internal for n in nets):
            continue
        if nets[0] == supply and len(set(nets)) == 1:
            continue
        if len(set(nets)) == 1:
            out[0].append(r)                     # shared: one exit, below the bottom island
        else:
            for i, n in enumerate(nets):
                if n not in spec.internal and not (i == 0 and n == supply):
                    out[i].append(r)
    return out


def part(kind: str, ring_net: str, spec: StackSpec) -> Part:
    """One stack in its ring: kind "n" (P+ ring, NMOS) or "p" (N+ ring in an N-well, PMOS);
    ring_net is the ring's net (the body), the supply its regions drop into; it leaves at the top
    edge too, over the ring's left side."""
    if kind not in ("n", "p"):
        raise LayoutError(f"kind {kind!r}: use 'n' or 'p'")
    spec.check()
    sh = Shapes()
    implant = L.NSDM if kind == "n" else L.PSDM
    per_island = _exits_per_island(spec, ring_net)
    # island y positions: the gap below island i holds its exits
    ys = []
    y = 0
    for i, isl in enumerate(spec.islands):
        y += max(ISLAND_SPACE if i else 0, len(per_island[i]) * TRACK_PITCH + nm(R.M2_SPACE))
        ys.append(y)
        y += nm(isl.w)
    top = y
    rx = [0]                                   # left edge of each region
    for _, l in spec.gates:
        rx.append(rx[-1] + SD + nm(l))
    stripes: list[list[Box]] = []
    for i, isl in enumerate(spec.islands):
        w = nm(isl.w)
        sh.add(L.DIFF, Box(0, ys[i], rx[-1] + SD, ys[i] + w))
        stripes.append([contacts(sh, Box(x, ys[i], x + SD, ys[i] + w), isl.nets[r]) for r, x in enumerate(rx)])
    # one implant (and tip implant) box over all islands: their gaps are narrower than nsdm/psdm.1, hvntm.2
    diffs = bbox(sh.on(L.DIFF))
    sh.add(implant, diffs.grow(nm(R.SDM_ENC)))
    if kind == "n":
        sh.add(L.HVNTM, diffs.grow(nm(R.HVNTM_ENC)))
    # gate columns with a contact head above the top island
    gate_stubs: list[tuple[str, Box]] = []
    head_y0 = top + BAR_CONTACT_GAP
    for g, (net, _) in enumerate(spec.gates):
        gate_stubs.append((net, gate_head(sh, net, rx[g] + SD, rx[g + 1], ys[0] - nm(R.POLY_ENDCAP), head_y0)))
    # region wiring: supply regions down to the ring strip, the others to their exit in the gap below
    exits: list[tuple[str, Box]] = []
    supply_stripes: list[Box] = []
    for r in range(len(rx)):
        nets = [isl.nets[r] for isl in spec.islands]
        # series nodes: one stripe over each run of neighbouring islands that share the node
        i = 0
        while i < len(nets):
            j = i
            while j + 1 < len(nets) and nets[j + 1] == nets[i]:
                j += 1
            if nets[i] in spec.internal:
                sh.add(L.MET1, bbox(stripes[k][r] for k in range(i, j + 1)), nets[i])
            i = j + 1
        if all(n in spec.internal for n in nets):
            continue
        if len(set(nets)) == 1:
            col = bbox(stripes[i][r] for i in range(len(nets)))
            if nets[0] == ring_net:
                supply_stripes.append(sh.add(L.MET1, col, ring_net))
                continue
            owners = [(0, col)]
        else:        # the ring net above island 0 (a column it shares) leaves like any other net
            owners = []
            for i, n in enumerate(nets):
                if n in spec.internal:
                    continue
                if i == 0 and n == ring_net:          # the bottom island's supply region drops to the ring
                    supply_stripes.append(sh.add(L.MET1, stripes[i][r], n))
                else:
                    owners.append((i, stripes[i][r]))
        for i, st in owners:
            ey = ys[i] - (per_island[i].index(r) + 1) * TRACK_PITCH
            land = Box(st.x0, ey, st.x1, ey + TRACK)
            sh.add(L.MET1, st.union(land), nets[i])
            exits.append((nets[i], land))
    inner = guard.ring_inner(sh, "p" if kind == "n" else "n", "bottom", ring_net)
    ring = guard.tap_ring(inner, "p" if kind == "n" else "n", ring_net, "bottom")
    sh.extend(ring)
    strip = next(ring.on(L.MET1, "supply"))
    for s in supply_stripes:
        sh.add(L.MET1, Box(s.x0, strip.y0, s.x1, s.y1), ring_net)
    outer = guard.ring_outer(inner)
    rise = guard.riser(sh, inner, ring_net, outer.y1)
    terminals = [(ring_net, Box(rise.x0, outer.y1 - STUB_W, rise.x1, outer.y1))]
    for net, stub in gate_stubs:
        sh.add(L.MET1, Box(stub.x0, stub.y0, stub.x1, outer.y1), net)
        terminals.append((net, Box(stub.x0, outer.y1 - STUB_W, stub.x1, outer.y1)))
    # Bus: one met1 line per exit net right of the ring; the exits run to it in met2.
    bus_nets = list(dict.fromkeys(n for n, _ in sorted(exits, key=lambda e: e[1].y0)))
    bus_x = {n: outer.x1 + nm(R.M1_SPACE) + k * BUS_PITCH for k, n in enumerate(bus_nets)}
    for n in bus_nets:
        lo = min(b.y0 for m, b in exits if m == n)
        line = sh.add(L.MET1, Box(bus_x[n], lo, bus_x[n] + TRACK, outer.y1), n)
        terminals.append((n, Box(line.x0, outer.y1 - STUB_W, line.x1, outer.y1)))
    for n, land in exits:
        sh.add(L.MET2, Box(land.x0, land.y0, bus_x[n] + TRACK, land.y1), n)
        via1_array(sh, land, n)
        via1_array(sh, Box(bus_x[n], land.y0, bus_x[n] + TRACK, land.y1), n)
    # one thick-oxide marker over all diffusion and taps (and the N-well, nwell.9)
    hv = bbox(s.box for s in sh.items if s.layer in (L.DIFF, L.TAP)).grow(nm(R.HVI_ENC))
    if kind == "p":
        hv = hv.union(bbox(sh.on(L.NWELL)))
    sh.add(L.HVI, hv)
    return Part(sh, bbox([outer, hv] + [b for _, b in terminals]), terminals, [strip])
