"""Array of vertical PNPs sky130_fd_pr__pnp_05v5_W3p40L3p40 (emitter P+ in an N-well base, P-substrate
collector), drawn from plain layers, for a bandgap core with base and collector on VSS.

Each device: a 3.40 x 3.40 um emitter (Magic recognises the device by its emitter area,
libs.tech/magic/sky130A.tech "device msubcircuit sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp *pdiff ...
a1>11.55 a1<11.57"), an N+ base tap ring in its own N-well (one well per device: Magic makes one
device per well region), and the pnp marker (82/44) over the well. The wells sit 1.27 um apart
(nwell.2a, the kit cell's 6.44 um pitch comes from the same rule); a P+ collector tap grid runs in
the gaps and around the array. Layer use learned from libs.ref/sky130_fd_pr "rf_pnp_05v5_W3p40L3p40"
(emitter 0.345 um from the base tap, well 0.18 um around the tap), re-derived from rules in code.

Routing: every base ring is tied to the collector grid in li (both VSS). A dummy's emitter is tied to
its own base ring in li. Live emitters get a met1 pad and via1 into a met2 track that runs along
the array row inside the pads' height; the tracks of one net leave on one side of the array and join
there on a vertical met2 bar.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from blockade.layout import guard
from blockade.layout.primitives import (CONTACT_SPACE, LICON, MCON, VIA1_PAD, Box, LayoutError, Shapes,
                                        cut_array, cut_positions, nm, snap_up, via1_array)
from blockade.pdk import layers as L
from blockade.pdk import rules as R

EMITTER = nm(R.PNP_EMITTER)                     # 3.40
E_TO_TAP = nm(R.DIFF_SPACE_LV)                  # emitter to base tap (diff/tap.3)
TAP_W = guard.TAP_RING_W
WELL_ENC = snap_up(max(nm(R.NWELL_ENC_NTAP), 0))   # N-well around the base tap (diff/tap.10)
WELL = EMITTER + 2 * (E_TO_TAP + TAP_W + WELL_ENC)
WELL_GAP = nm(R.NWELL_SPACE)                    # nwell.2a
PITCH = WELL + WELL_GAP
PTAP_TO_WELL = nm(R.PTAP_TO_NWELL)              # diff/tap.11
assert WELL_GAP >= 2 * PTAP_TO_WELL + TAP_W and (WELL_GAP - TAP_W) % 10 == 0
TRACK = VIA1_PAD                                # met2 track width
TRACK_SPACE = nm(R.M2_SPACE)


@dataclass
class PnpArray:
    shapes: Shapes
    outer: Box                                   # outer edge of the collector ring
    exits: dict[str, Box] = field(default_factory=dict)    # net -> met2 bar on its exit side
    count: dict[str, int] = field(default_factory=dict)    # net -> number of live emitters
    vss: list[Box] = field(default_factory=list)            # met1 supply strip(s) of the collector ring


def _emitter(sh: Shapes, x: int, y: int, net: str | None) -> tuple[Box, Box]:
    """Emitter at (x, y) lower-left; returns (emitter diffusion, li over its contacts)."""
    e = sh.add(L.DIFF, Box(x, y, x + EMITTER, y + EMITTER), net)
    sh.add(L.PSDM, e.grow(nm(R.SDM_ENC)))
    cuts = cut_array(e.grow(-nm(R.LICON_DIFF_ENC_DIR)), LICON, CONTACT_SPACE)
    for c in cuts:
        sh.add(L.LICON, c, net)
    li = Box(min(c.x0 for c in cuts), min(c.y0 for c in cuts), max(c.x1 for c in cuts), max(c.y1 for c in cuts))
    li = li.grow(nm(R.LI_LICON_ENC_DIR))
    sh.add(L.LI, li, net)
    return e, li


def pnp_array(grid: list[list[str | None]], exit_side: dict[str, str]) -> PnpArray:
    """grid[row][col] (row 0 at the bottom): the emitter net of each device, None for a dummy.
    exit_side: net -> "left" or "right" (one net per side)."""
    rows, cols = len(grid), len(grid[0])
    if any(len(r) != cols for r in grid):
        raise LayoutError("PNP grid rows differ in length")
    nets = sorted({n for r in grid for n in r if n})
    if set(nets) != set(exit_side):
        raise LayoutError(f"exit sides {exit_side} must name exactly the emitter nets {nets}")
    if len(set(exit_side.values())) != len(exit_side) or not set(exit_side.values()) <= {"left", "right"}:
        raise LayoutError("one net per exit side, sides left/right")
    sh = Shapes()
    count: dict[str, int] = {n: 0 for n in nets}
    pads: dict[tuple[int, int], Box] = {}
    for r in range(rows):
        for c in range(cols):
            x0, y0 = c * PITCH, r * PITCH
            well = Box(x0, y0, x0 + WELL, y0 + WELL)
            sh.add(L.NWELL, well, "VSS")
            ring_inner = well.grow(-(WELL_ENC + TAP_W))
            ring = guard.tap_ring(ring_inner, "n", "VSS")
            # tap_ring draws its own (MV-sized) N-well: keep only the rest, this well is LV-sized
            sh.extend(Shapes([s for s in ring.items if s.layer != L.NWELL], ring.labels))
            net = grid[r][c]
            e, li = _emitter(sh, ring_inner.x0 + E_TO_TAP, ring_inner.y0 + E_TO_TAP, net or "VSS")
            ring_li_y0 = ring_inner.y0 - TAP_W + guard.LI_INSET
            # base ring to the collector grid below it, in li (both VSS)
            bx = e.cx - nm(R.LI_W)
            sh.add(L.LI, Box(bx, y0 - (WELL_GAP + TAP_W) // 2, bx + 2 * nm(R.LI_W), ring_li_y0 + nm(R.LI_W)), "VSS")
            if net is None:
                # dummy: emitter li to the left side of its base ring
                sh.add(L.LI, Box(ring_inner.x0 - TAP_W + guard.LI_INSET, li.cy - nm(R.LI_W), li.x0 + nm(R.LI_W),
                                 li.cy + nm(R.LI_W)), "VSS")
                continue
            count[net] += 1
            mc = cut_array(li.grow(-nm(R.M1_MCON_ENC)), MCON, CONTACT_SPACE)
            for m in mc:
                sh.add(L.MCON, m, net)
            pad = Box(min(m.x0 for m in mc), min(m.y0 for m in mc), max(m.x1 for m in mc), max(m.y1 for m in mc))
            pads[(r, c)] = sh.add(L.MET1, pad.grow(nm(R.M1_MCON_ENC_DIR)), net)
    # Collector: P+ tap grid in the well gaps and a ring around the array (its bottom side carries met1).
    half = (WELL_GAP - TAP_W) // 2                      # a grid line sits centred in a well gap
    wells = Box(0, 0, (cols - 1) * PITCH + WELL, (rows - 1) * PITCH + WELL)
    outer_inner = wells.grow(half)
    cols_boxes = []
    for c in range(1, cols):
        gx = c * PITCH - WELL_GAP + half
        cols_boxes.append(Box(gx, outer_inner.y0, gx + TAP_W, outer_inner.y1))
    ring = guard.tap_ring(outer_inner, "p", "VSS", "bottom", cols_boxes)
    sh.extend(ring)
    for r in range(1, rows):       # horizontal grid lines: tap + contacts + li between the columns
        gy = r * PITCH - WELL_GAP + half
        _grid_line(sh, Box(outer_inner.x0 - TAP_W, gy, outer_inner.x1 + TAP_W, gy + TAP_W),
                   [outer_inner.x0 - TAP_W] + [b.x0 for b in cols_boxes] + [outer_inner.x1])
    outer = guard.ring_outer(outer_inner)
    sh.add(L.PNP_MARK, outer)
    # Emitter tracks: per row, one met2 track per net inside the pads' height.
    exits: dict[str, Box] = {}
    bars: dict[str, list[Box]] = {n: [] for n in nets}
    bar_x = {"left": (outer.x0 - TRACK_SPACE - TRACK, outer.x0 - TRACK_SPACE),
             "right": (outer.x1 + TRACK_SPACE, outer.x1 + TRACK_SPACE + TRACK)}
    for r in range(rows):
        live = [(c, grid[r][c]) for c in range(cols) if grid[r][c]]
        if not live:
            continue
        row_nets = sorted({n for _, n in live})
        pad0 = pads[(r, live[0][0])]
        for k, net in enumerate(row_nets):
            ty = pad0.y1 - (k + 1) * TRACK - k * TRACK_SPACE
            if ty < pad0.y0:
                raise LayoutError(f"row {r}: no room for {len(row_nets)} tracks in the emitter pads")
            xs = [pads[(r, c)] for c, n in live if n == net]
            side = exit_side[net]
            if side == "left":
                track = Box(bar_x["left"][0], ty, xs[-1].x1, ty + TRACK)
            else:
                track = Box(xs[0].x0, ty, bar_x["right"][1], ty + TRACK)
            sh.add(L.MET2, track, net)
            for p in xs:
                via1_array(sh, Box(p.x0, ty, p.x1, ty + TRACK), net)
            bars[net].append(track)
    for net, tracks in bars.items():
        x0, x1 = bar_x[exit_side[net]]
        bar = sh.add(L.MET2, Box(x0, min(t.y0 for t in tracks), x1, max(t.y1 for t in tracks)), net)
        exits[net] = bar
    return PnpArray(sh, outer, exits, count, list(ring.on(L.MET1, "supply")))


def _grid_line(sh: Shapes, line: Box, col_x0: list[int]) -> None:
    """A horizontal collector tap line with contacts between the vertical grid columns (col_x0: left
    edges of the columns, the ring's sides included)."""
    sh.add(L.TAP, line, "VSS")
    sh.add(L.PSDM, line.grow(nm(R.SDM_ENC)))
    li = sh.add(L.LI, Box(line.x0, line.y0 + guard.LI_INSET, line.x1, line.y1 - guard.LI_INSET), "VSS")
    edges = sorted(col_x0)
    for a, b in zip(edges, edges[1:]):
        lo = a + TAP_W + guard.END_MARGIN
        hi = b - guard.END_MARGIN
        for x in cut_positions(lo, hi, LICON, CONTACT_SPACE):
            sh.add(L.LICON, Box(x, line.y0 + (TAP_W - LICON) // 2, x + LICON, line.y0 + (TAP_W - LICON) // 2 + LICON), "VSS")
    del li
