"""Layout (GDS) and abstract (LEF) of the trimmable bandgap, drawn from plain layers.

Parts (each in its own guard ring):
  PNP array      Q1 in the centre of Q2's common-centroid square, a ring of dummies (layout.pnp);
  core resistors R3A, R3B, the output resistor RB and the two R1 strings as interleaved,
                 mirror-symmetric unit segments with dummy rows (layout.resistor.unit_array);
  trim           the tapped output ladder, the binary NMOS switch tree beside it (one island
                 per switch pair under shared gate columns), and the bit inverters;
  MOS stacks     the PMOS mirror (every unit one island under the common gate PG, interleaved
                 MD/M1/M2/MO/MT), the amplifier pair in its TAIL well, its NMOS load, MX and the
                 start-up devices (layout.stack);
  MIM            the compensation capacitors, met3/met4 over the lower band.
Floorplan: the lower band (PNP, resistors, trim, NMOS stacks) with terminals on its top edge, one
routing channel (met2 tracks, met1 stubs; layout.channel), the upper band (PMOS stacks, mirrored
so their terminals face the channel). VSS: a met3 sheet over the block (the MIM bottom plate too),
reached from every VSS ring strip by via stacks; VDD: a channel track like every other net. Pins:
met3 pads side by side on the top edge, each on a riser from its channel track (_top_pins).
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from blockade.bandgap.netlist import BITS, mirror_units, pnp_side
from blockade.bandgap.params import CODES, BandgapParams
from blockade.layout import channel, guard, lef, mim, pnp, resistor, stack
from blockade.layout.mosfet import BAR_CONTACT_GAP
from blockade.layout.primitives import (VIA1_PAD, Box, LayoutError, Shapes, bbox, nm, pin, snap_down, um,
                                        via1_array, via2_array)
from blockade.layout.stack import SD, STUB_W, Part, contacts, gate_head
from blockade.pdk import layers as L
from blockade.pdk import rules as R

TRACK = VIA1_PAD


# ---------------------------------------------------------------- switch tree

def mux_tree(inputs: list[tuple[str, int]], gates: list[tuple[str, str]], out_net: str, w: float, l: float,
             x0: int, pass_through: list[tuple[str, int]]) -> Part:
    """Binary NMOS switch tree in the frame of its inputs: inputs (net, y of its met2 track), 2^n of
    them, arrive from the left at x < x0. Level b joins neighbour pairs: one island per pair with
    regions (input a, output, input b) under the gate columns gates[b] = (gate of a, gate of b).
    The output of the last level, and the tracks pass_through (net, y) arriving from the left,
    continue as met2 tracks through the tree to met1 bus lines right of its ring; those and the gate
    stubs end at the part's top edge."""
    n = len(inputs)
    if n != 2 ** len(gates):
        raise LayoutError(f"{n} inputs need {n.bit_length() - 1} gate pairs, got {len(gates)}")
    W, Lg = nm(w), nm(l)
    sh = Shapes()
    level = list(inputs)
    x = x0
    track_end: dict[str, tuple[int, int]] = {}        # net -> (x where its track starts, y)
    for net, y in inputs:
        track_end[net] = (None, y)
    gate_cols: list[tuple[str, tuple[int, int, int]]] = []       # (net, (x0, y0, x1))
    islands_all: list[Box] = []
    stripe_tops = 0
    for b, (ga, gb) in enumerate(gates):
        rx = [x, x + SD + Lg, x + 2 * (SD + Lg)]
        nxt = []
        islands = []
        for i in range(len(level) // 2):
            (na, ya), (nb, yb) = level[2 * i], level[2 * i + 1]
            if yb - ya < 2 * (TRACK + nm(R.M2_SPACE)):
                raise LayoutError(f"switch tree: inputs {na} and {nb} are {um(yb - ya):.2f} um apart; the output "
                                  f"track between them needs {um(2 * (TRACK + nm(R.M2_SPACE))):.2f} um")
            out = out_net if len(level) == 2 else f"S{b}_{i}"
            mid = snap_down((ya + yb) // 2 + TRACK // 2) - TRACK // 2       # track of the output
            iy0 = snap_down(mid + TRACK // 2 - W // 2)
            isl = sh.add(L.DIFF, Box(rx[0], iy0, rx[2] + SD, iy0 + W))
            islands.append(isl)
            for r, (net, ty) in enumerate(((na, ya), (out, mid), (nb, yb))):
                st = contacts(sh, Box(rx[r], iy0, rx[r] + SD, iy0 + W), net)
                land = Box(rx[r], ty, rx[r] + SD, ty + TRACK)
                col = sh.add(L.MET1, st.union(land), net)
                stripe_tops = max(stripe_tops, col.y1)
                via1_array(sh, land, net)
                if r != 1:         # input track from the left ends on its stripe
                    start = track_end[net][0]
                    sh.add(L.MET2, Box(start if start is not None else x0 - TRACK, ty, land.x1, ty + TRACK), net)
            track_end[out] = (rx[1], mid)
            nxt.append((out, mid))
        islands_all += islands
        span = bbox(islands)
        for g, net in enumerate((ga, gb)):
            gx0 = rx[g] + SD
            gate_cols.append((net, (gx0, span.y0 - nm(R.POLY_ENDCAP), gx0 + Lg)))
        level = nxt
        x = rx[2] + SD + nm(R.MV_DIFF_SPACE) + 2 * TRACK
    diffs = bbox(islands_all)
    sh.add(L.NSDM, diffs.grow(nm(R.SDM_ENC)))
    sh.add(L.HVNTM, diffs.grow(nm(R.HVNTM_ENC)))
    # gate heads above every stripe, so the stubs never run beside a stripe
    head_y0 = max(diffs.y1 + BAR_CONTACT_GAP, stripe_tops + nm(R.M1_SPACE) + nm(R.M1_MCON_ENC_DIR))
    stubs = []
    for net, (cx0, cy0, cx1) in gate_cols:
        stubs.append((net, gate_head(sh, net, cx0, cx1, cy0, head_y0)))
    inner = guard.ring_inner(sh, "p", "bottom", "VSS")
    ring = guard.tap_ring(inner, "p", "VSS", "bottom")
    sh.extend(ring)
    outer = guard.ring_outer(inner)
    rise = guard.riser(sh, inner, "VSS", outer.y1)
    terminals = [("VSS", Box(rise.x0, outer.y1 - STUB_W, rise.x1, outer.y1))]
    for net, stub in stubs:
        sh.add(L.MET1, Box(stub.x0, stub.y0, stub.x1, outer.y1), net)
        terminals.append((net, Box(stub.x0, outer.y1 - STUB_W, stub.x1, outer.y1)))
    bus_x = outer.x1 + nm(R.M1_SPACE)
    for net, (start, y) in [(out_net, track_end[out_net])] + [(n, (None, y)) for n, y in pass_through]:
        line = sh.add(L.MET1, Box(bus_x, y, bus_x + TRACK, outer.y1), net)
        sh.add(L.MET2, Box(start if start is not None else x0 - TRACK, y, line.x1, y + TRACK), net)
        via1_array(sh, Box(bus_x, y, bus_x + TRACK, y + TRACK), net)
        terminals.append((net, Box(line.x0, outer.y1 - STUB_W, line.x1, outer.y1)))
        bus_x += TRACK + nm(R.M1_SPACE)
    hv = bbox(s.box for s in sh.items if s.layer in (L.DIFF, L.TAP)).grow(nm(R.HVI_ENC))
    sh.add(L.HVI, hv)
    return Part(sh, bbox([outer, hv] + [b for _, b in terminals]), terminals, list(ring.on(L.MET1, "supply")))


# ---------------------------------------------------------------- parts of the bandgap

MARGIN = nm(0.5)           # boundary to the outermost shapes
GAP_N = nm(1.0)            # between parts with P+ rings (hvi spacing 0.7 between their markers)
GAP_P = nm(2.2)            # between N-well parts (nwell.8: separate MV wells 2.0 um apart)
CHANNEL_CLEAR = nm(2.0)    # lower band top to upper band bottom at least (N-well to P-tap/N-diffusion)


def pnp_part(p: BandgapParams) -> Part:
    """Q1 in the centre, Q2 around it, one ring of dummies; VA and QB bars rise to the top edge."""
    side = pnp_side(p)
    core = side - 2
    grid = [[None] * side for _ in range(side)]
    for r in range(1, side - 1):
        for c in range(1, side - 1):
            grid[r][c] = "QB"
    grid[side // 2][side // 2] = "VA"
    if core * core != p.pnp_n + 1:
        raise LayoutError(f"pnp_n = {p.pnp_n}: Q1 + Q2 must fill a square")
    arr = pnp.pnp_array(grid, {"VA": "left", "QB": "right"})
    sh = arr.shapes
    top = arr.outer.y1 + nm(R.M2_SPACE)
    rise = guard.riser(sh, arr.outer.grow(-guard.TAP_RING_W), "VSS", top)
    terminals = [("VSS", Box(rise.x0, top - TRACK, rise.x1, top))]
    for net, bar in arr.exits.items():
        up = sh.add(L.MET2, Box(bar.x0, bar.y0, bar.x1, top), net)
        stub = sh.add(L.MET1, Box(up.x0, top - TRACK, up.x1, top), net)
        via1_array(sh, stub, net)
        terminals.append((net, stub))
    return Part(sh, bbox([arr.outer] + [b for _, b in terminals] + list(arr.exits.values())), terminals, arr.vss)


def core_resistors(p: BandgapParams) -> Part:
    """R3A, R3B (VA, VB to VSS), RB (output resistor below the ladder) and the r1_par R1 strings,
    interleaved, with a dummy row at each end."""
    counts = {"R3A": p.r3_n, "R3B": p.r3_n, "RB": p.rout_n}
    lengths = {"R3A": p.r3_l, "R3B": p.r3_l, "RB": p.rout_l}
    terms = {"R3A": ("VSS", "VA"), "R3B": ("VSS", "VB"), "RB": ("VSS", rb_top(p))}
    for j in range(p.r1_par):
        s = f"R1{'ABCD'[j]}"
        counts[s], lengths[s], terms[s] = p.r1_n, p.r1_l, ("QB", "VB")
    seq = resistor.interleave(counts)
    rows = [(None, p.r3_l)] + [(s, lengths[s]) for s in seq] + [(None, p.r3_l)]
    arr = resistor.unit_array(p.r_w, rows, terms)
    return Part(arr.shapes, arr.outer.union(bbox(b for _, b in arr.exits)), arr.exits, arr.vss)


def rb_top(p: BandgapParams) -> str:
    """Net between the output resistor RB and the ladder: T0, or the node above the extra segment."""
    return "RBX" if p.rout_extra_l > 0 else "T0"


def trim_part(p: BandgapParams) -> Part:
    """The tapped ladder (the extra output segment at its bottom) and the switch tree beside it."""
    steps = p.step_lengths()
    nets = [f"T{k}" for k in range(CODES - 1)] + ["VTOP"]
    if p.rout_extra_l > 0:
        steps = [p.rout_extra_l] + steps
        nets = ["RBX"] + nets
    lad = resistor.tapped_string(p.r_w, steps, nets, p.trim_coarse_l)
    sh = lad.shapes
    taps = dict(lad.taps)
    inputs = [(f"T{k}" if k < CODES - 1 else "VTOP", taps[f"T{k}" if k < CODES - 1 else "VTOP"].y0)
              for k in range(CODES)]
    passing = [(n, taps[n].y0) for n in ("VTOP", rb_top(p))]
    tree = mux_tree(inputs, [(f"TB{b}", f"TRIM{b}") for b in range(BITS)], "VREF", p.sw_w, p.sw_l, 0, passing)
    dx = lad.outer.x1 + GAP_N - tree.outer.x0          # the tree's ring one gap right of the ladder's
    tree = tree.moved(dx, 0)
    for net, b in lad.taps:                           # the ladder's tracks reach the tree's inputs
        if net in dict(inputs) or net in dict(passing):
            sh.add(L.MET2, Box(b.x0, b.y0, dx, b.y1), net)
    sh.extend(tree.shapes)
    return Part(sh, lad.outer.union(tree.outer), [("VSS", lad.vss_terminal)] + tree.terminals, lad.vss + tree.supply)


def mos_parts(p: BandgapParams) -> tuple[list[Part], list[Part], list[Part]]:
    """(NMOS parts stacked over the PNP array, NMOS parts over the core resistors, PMOS parts of the
    upper band)."""
    counts = {inst: units for inst, _, units in mirror_units(p)}
    drain = {inst: d for inst, d, _ in mirror_units(p)}
    order = resistor.interleave(counts)
    mids = [f"s{k}" for k in range(1, p.p_series)]

    def mirror(units: list[tuple[int, str]]) -> stack.StackSpec:
        # every unit under the common gate PG, same orientation; a unit of p_series devices is a
        # serpentine of p_series islands under one gate column (VDD, series nodes, drain), so every
        # source/drain region sits at the column's edge, next to the ring (latch-up rule LU.3)
        islands, internal = [], set()
        for i, inst in units:
            chain = ["VDD"] + [f"{inst}{i}{m}" for m in mids] + [drain[inst]]
            internal.update(chain[1:-1])
            islands += [stack.Island(p.p_w, (chain[k], chain[k + 1]) if k % 2 == 0 else (chain[k + 1], chain[k]))
                        for k in range(p.p_series)]
        return stack.StackSpec((("PG", p.p_l),), tuple(islands), frozenset(internal))

    # two stacks side by side (each half of the mirror-symmetric order), so the band stays low
    numbered = list(enumerate(order))
    half = (len(numbered) + 1) // 2
    mirrors = [mirror(numbered[:half]), mirror(numbered[half:])]
    amp = stack.StackSpec(((("VA", p.amp_in_l), ("VB", p.amp_in_l))),
                          tuple(stack.Island(p.amp_in_w / p.amp_in_nf, ("NA", "TAIL", "NG")) for _ in range(p.amp_in_nf)))
    load = stack.StackSpec((("NA", p.amp_load_l), ("NA", p.amp_load_l)),
                           tuple(stack.Island(p.amp_load_w / p.amp_load_nf, ("NA", "VSS", "NG"))
                                 for _ in range(p.amp_load_nf)))
    mx = stack.StackSpec((("NG", p.mx_l),), (stack.Island(p.mx_w, ("PG", "VSS")),))
    sense = stack.StackSpec((("VTOP", p.su_sense_l),), (stack.Island(p.su_sense_w, ("ST", "VSS")),))
    kick = stack.StackSpec((("ST", p.su_kick_l),), (stack.Island(p.su_kick_w, ("VDD", "NG")),))
    # the pull-up chain VDD-SW1-..-ST as a serpentine: one island per device under one gate column
    chain = ["VDD"] + [f"SW{k}" for k in range(1, p.su_pull_n)] + ["ST"]
    pull = stack.StackSpec((("VSS", p.su_pull_l),),
                           tuple(stack.Island(p.su_pull_w, (chain[i], chain[i + 1]) if i % 2 == 0 else (chain[i + 1], chain[i]))
                                 for i in range(p.su_pull_n)), frozenset(chain[1:-1]))

    def inverters(supply: str, w: float) -> stack.StackSpec:
        regions, gates = [supply], []
        for b in range(BITS):
            regions += [f"TB{b}", supply]
            gates += [(f"TRIM{b}", p.inv_l)] * 2
        return stack.StackSpec(tuple(gates), (stack.Island(w / 2, tuple(regions)),))

    # the sense NMOS fits beside the others over the PNP array; over the (taller) resistors only the
    # kick NMOS, which is too wide for the gaps between the PNP array's stubs, sets the band's height
    over_pnp = [stack.part("n", "VSS", s) for s in (load, inverters("VSS", p.inv_wn), mx, sense)]
    over_res = [stack.part("n", "VSS", s) for s in (kick,)]
    upper = [stack.part("p", "VDD", m) for m in mirrors] + [stack.part("p", "TAIL", amp)] + \
        [stack.part("p", "VDD", s) for s in (pull, inverters("VDD", p.inv_wp))]
    return over_pnp, over_res, upper


# ---------------------------------------------------------------- assembly

@dataclass
class BandgapLayout:
    params: BandgapParams
    library: gdstk.Library
    cell: gdstk.Cell
    boundary: Box
    pins: dict[str, tuple[str, Box]]       # port -> (metal, box)
    part_areas: dict[str, float]

    @property
    def area_um2(self) -> float:
        return self.boundary.area_um2


# Nets named on the channel tracks for extraction (the benches' .nodeset hints use them).
NAMED = ("PG", "TAIL", "NG", "NA", "VA", "VB", "QB", "ST", "VTOP")


def _row(columns: list[list[Part]], x0: int, gap: int) -> list[Part]:
    """Columns left to right from x0, `gap` apart, their bottoms on y = 0. A column is a base part
    and parts stacked on shelves above it (_shelves); parts that find no room there become columns of
    their own, right after it."""
    out = []
    x = x0
    todo = [list(col) for col in columns]
    while todo:
        col = todo.pop(0)
        placed, left = _shelves(col[0], col[1:], gap)
        todo = [[prt] for prt in left] + todo
        box = bbox(prt.outer for prt in placed)
        out += [prt.moved(x - box.x0, -box.y0) for prt in placed]
        x = x - box.x0 + box.x1 + gap
    return out


def _shelves(base: Part, extras: list[Part], gap: int) -> tuple[list[Part], list[Part]]:
    """Stack `extras` on shelves over `base`, inside its width: a shelf's parts sit where no stub of a
    lower part runs up (every terminal's stub rises to the channel above the band). Returns the
    placed parts (base first) and the parts that found no room."""
    placed = [base]
    todo = sorted(extras, key=lambda prt: -prt.outer.w)
    y = base.outer.y1 + gap
    while todo:
        blocked = sorted((b.x0 - gap, b.x1 + gap) for prt in placed for _, b in prt.terminals)
        free, x = [], base.outer.x0
        for a, b in blocked + [(base.outer.x1, base.outer.x1)]:
            if a > x:
                free.append([x, a])
            x = max(x, b)
        shelf = []
        for prt in list(todo):
            for seg in free:
                if seg[1] - seg[0] >= prt.outer.w:
                    shelf.append(prt.moved(seg[0] - prt.outer.x0, y - prt.outer.y0))
                    seg[0] += prt.outer.w + gap
                    todo.remove(prt)
                    break
        if not shelf:
            break
        placed += shelf
        y = max(prt.outer.y1 for prt in shelf) + gap
    return placed, todo


def build_bandgap(p: BandgapParams) -> BandgapLayout:
    """The bandgap cell of parameter set p."""
    p.check()
    over_pnp, over_res, upper = mos_parts(p)
    named = {"PNP array": pnp_part(p), "core resistors": core_resistors(p), "trim ladder and switches": trim_part(p)}
    pins_left = SIGNAL_PINS + SUPPLY_PINS       # their tracks run to the left end (the pins' risers start there)
    pin_x = MARGIN + TRACK
    lower = _row([[named["trim ladder and switches"]], [named["PNP array"]] + over_pnp,
                  [named["core resistors"]] + over_res], pin_x + GAP_N, GAP_N)
    y_low = max(prt.outer.y1 for prt in lower)
    # Upper band: mirrored, so the terminals face the channel; placed once the channel height is known.
    up = [prt.mirrored_y() for prt in _row([[prt] for prt in upper], pin_x + GAP_P, GAP_P)]
    up = [prt.moved(0, -min(t.y0 for _, t in prt.terminals)) for prt in up]     # terminals start at y = 0
    below = [t for prt in lower for t in prt.terminals]
    above = [t for prt in up for t in prt.terminals]
    x_right = max(prt.outer.x1 for prt in lower + up) + nm(R.CAPM_TO_M3) + 2 * nm(1.0)
    right = ["NG"] + SUPPLY_PINS                 # NG to the MIM's top plate; the supplies to their pins
    probe = channel.route(below, [(n, b.moved(0, nm(1000))) for n, b in above], y_low, pin_x, x_right, pins_left, right)
    lift = y_low + max(probe.height, CHANNEL_CLEAR)
    ch = channel.route(below, [(n, b.moved(0, lift)) for n, b in above], y_low, pin_x, x_right, pins_left, right)
    up = [prt.moved(0, lift) for prt in up]
    sh = Shapes()
    for prt in lower + up:
        sh.extend(prt.shapes)
    sh.extend(ch.shapes)
    for net in NAMED:
        if net in ch.tracks:
            b = ch.tracks[net]
            sh.label(L.LABEL["met2"], net, b.x0 + TRACK // 2, b.cy)
    outline = bbox(prt.outer for prt in lower + up)
    boundary = Box(0, outline.y0 - MARGIN, x_right + MARGIN, outline.y1 + MARGIN)
    mim_shapes = _mim(p, boundary, ch.tracks["VSS"], ch.tracks["NG"])
    sh.extend(mim_shapes)
    pins = _top_pins(sh, ch.tracks, boundary, bbox(mim_shapes.on(L.CAPM)), bbox(mim_shapes.on(L.MET4)))
    sh.add(L.BOUNDARY, boundary)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sh.to_cell(lib.new_cell(p.name))
    areas = {k: v.outer.area_um2 for k, v in named.items()}
    return BandgapLayout(p, lib, cell, boundary, pins, areas)


SIGNAL_PINS = ["VREF"] + [f"TRIM{b}" for b in range(BITS)]
SUPPLY_PINS = ["VSS", "VDD"]
PIN_SIGNAL = nm(1.6)       # pin pad sides: a signal pad holds the tile's 1.5 um riser
PIN_SUPPLY = nm(3.6)       # a supply pad holds the 50 via3 of the tile's 0.1 A branch (blockade.tile.power)
PIN_GAP = nm(2.2)          # between pads (the tile's straps need about 2 um)
MIM_X = nm(2.0)            # the MIM sheet starts this far right of the VSS track's left end (its via2 there)
TONGUE_OVER = nm(0.5)      # the VSS tongue overlaps the sheet by this much


def _top_pins(sh: Shapes, tracks: dict[str, Box], boundary: Box, capm: Box, mim_m4: Box) -> dict[str, tuple[str, Box]]:
    """Pins on met3 along the top edge, side by side, each on a met3 riser from its channel track (via2;
    met3 is free over everything but the MIM array). The tile reaches a pin from above with met4: the
    signal pins sit left, the supply pins right of the MIM's met4, so a supply branch coming down from
    a rail below the top edge never crosses it."""
    pins = {}
    top = boundary.y1 - MARGIN
    x = tracks["VSS"].x0 + MIM_X + TONGUE_OVER + nm(R.M3_WIDE_SPACE)   # clear of the MIM sheet's VSS tongue
    for net in SIGNAL_PINS + SUPPLY_PINS:
        side = PIN_SUPPLY if net in SUPPLY_PINS else PIN_SIGNAL
        if net == SUPPLY_PINS[0]:
            x = max(x, mim_m4.x1 + nm(R.M4_SPACE) + nm(2.0))
        tr = tracks[net]
        if not tr.x0 <= x and x + side <= tr.x1:
            raise LayoutError(f"pin {net}: its riser at x = {um(x)} um misses its track {tr}")
        if tr.y0 - nm(R.VIA2_M2_ENC) < capm.y1 + nm(R.CAPM_TO_M3):
            raise LayoutError(f"pin {net}: its riser would pass within {R.CAPM_TO_M3} um of the MIM array")
        riser = sh.add(L.MET3, Box(x, tr.y0 - nm(R.VIA2_M2_ENC), x + side, top), net)
        via2_array(sh, Box(riser.x0, tr.y0, riser.x1, tr.y1), net, enc=(nm(R.VIA2_ENC), nm(R.VIA2_M2_ENC)))
        pad = Box(x, top - side, x + side, top)
        pin(sh, "met3", pad, net)
        pins[net] = ("met3", pad)
        x += side + PIN_GAP
    return pins


def _mim(p: BandgapParams, boundary: Box, vss: Box, ng: Box) -> Shapes:
    """The compensation MIM array over the block (met3 and met4 are free there), its met3 sheet tied to
    the VSS track by via2 beside the units, its met4 top plate to the NG track's right end through a
    met3 island (Magic capm.11: CAPM_TO_M3 from every capm; klayout capm.2b_a 1.2 um from the plates)."""
    island_w = nm(1.0)
    avail_w = ng.x1 - island_w - nm(R.CAPM_TO_M3) - nm(R.M3_ENC_CAPM) - MARGIN
    unit = nm(p.cc_w) + mim.UNIT_GAP
    nx = max(1, min(p.cc_n, (avail_w - 2 * mim.PLATE_ENC + mim.UNIT_GAP) // unit))
    ny = -(-p.cc_n // nx)
    while nx > 1 and (nx - 1) * ny >= p.cc_n:
        nx -= 1
    arr = mim.mim_array(nx, ny, p.cc_w, p.cc_l, "NG", "VSS")
    x0, y0 = vss.x0 + MIM_X, boundary.y0 + MARGIN
    out = arr.shapes.moved(x0, y0)
    units = [u.moved(x0, y0) for u in arr.units][:p.cc_n]
    if len(arr.units) > p.cc_n:                      # a part-filled last row: drop the spare units
        keep = set(units)
        out = Shapes([s for s in out.items if s.layer not in (L.CAPM, L.VIA3) or
                      any(u.x0 <= s.box.x0 and s.box.x1 <= u.x1 and u.y0 <= s.box.y0 and s.box.y1 <= u.y1 for u in keep)])
    sheet = arr.bottom.moved(x0, y0)
    top = arr.top.moved(x0, y0)
    if sheet.y1 > boundary.y1 - MARGIN:
        raise LayoutError(f"MIM array ({nx} x {ny} units of {p.cc_w} x {p.cc_l} um) is taller than the block")
    # a met3 tongue from the sheet's left edge to the VSS track's left end, via2 there (off every capm)
    tongue = out.add(L.MET3, Box(vss.x0, min(sheet.y0, vss.y0 - nm(0.1)), sheet.x0 + TONGUE_OVER,
                                 max(sheet.y0 + nm(1.0), vss.y1 + nm(0.1))), "VSS")
    if min(u.x0 for u in units) - nm(R.CAPM_TO_VIA2) < tongue.x1 and min(u.y0 for u in units) < vss.y1 + nm(R.CAPM_TO_VIA2) \
            and max(u.y1 for u in units) > vss.y0 - nm(R.CAPM_TO_VIA2):
        raise LayoutError("the VSS via2 of the MIM sheet would sit under a capm")
    via2_array(out, Box(vss.x0, vss.y0, vss.x0 + nm(1.0), vss.y1), "VSS", enc=(nm(R.VIA2_ENC), nm(R.VIA2_M2_ENC)))
    ix0 = max(u.x1 for u in units) + nm(R.CAPM_TO_M3)
    ix0 = max(ix0, sheet.x1 + nm(R.M3_WIDE_SPACE))
    island = out.add(L.MET3, Box(ix0, ng.y0 - nm(0.2), ix0 + island_w, ng.y1 + nm(0.2)), "NG")
    if island.x1 > ng.x1:
        raise LayoutError("no room right of the MIM array for its NG connection")
    via2_array(out, Box(island.x0, ng.y0, island.x1, ng.y1), "NG", enc=(nm(R.VIA2_ENC), nm(R.VIA2_M2_ENC)))
    vx, vy = island.x1 - nm(R.VIA3_M3_ENC) - nm(R.VIA3_W), snap_down(island.cy - nm(R.VIA3_W) // 2)
    out.add(L.VIA3, Box(vx, vy, vx + nm(R.VIA3_W), vy + nm(R.VIA3_W)), "NG")
    # met4 arm: up (or down) the top plate's right edge to the island's height, then across to it
    arm_x0 = top.x1 - nm(1.0)
    out.add(L.MET4, Box(arm_x0, min(top.y0, island.y0), top.x1, max(top.y1, island.y1)), "NG")
    out.add(L.MET4, Box(arm_x0, island.y0, island.x1, island.y1), "NG")
    return out


def bandgap_lef(p: BandgapParams, layout: BandgapLayout | None = None) -> str:
    """LEF abstract: CLASS BLOCK, SIZE of the boundary, the met3 pins of the top edge, OBS over the
    whole cell on li1 to met4 (devices, routing, the MIM array)."""
    lay = layout or build_bandgap(p)
    kinds = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VREF": ("OUTPUT", "SIGNAL")}
    pins = {net: lef.Pin(*kinds.get(net, ("INPUT", "SIGNAL")), [(metal, box)]) for net, (metal, box) in lay.pins.items()}
    obs = {layer: lay.boundary for layer in ("li1", "met1", "met2", "met3", "met4")}
    return lef.macro(p.name, lay.boundary, pins, obs)
