"""Array of MIM capacitors sky130_fd_pr__cap_mim_m3_1 in parallel, drawn from plain layers.

Each unit is one capm rectangle (Magic: mimcap = met3 AND capm, one device per rectangle,
`device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap *m3 w=w l=l`) with a via3 array onto it and
met4 over it. The bottom plates are one met3 sheet, the top plates one met4 sheet over the whole
array. The units sit far enough apart that their bottom plates (capm grown by 0.14 um) keep the
klayout capm.2b spacing of 1.2 um; Magic's gencell uses the same 1.2 um unit spacing plus the plate
surround. Anything else on met3 must stay CAPM_TO_M3 away from every capm (Magic capm.11).
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade.layout.primitives import Box, LayoutError, Shapes, cut_array, nm, snap_up
from blockade.pdk import layers as L
from blockade.pdk import rules as R

UNIT_GAP = snap_up(max(nm(R.CAPM_SPACE), nm(R.M3_BOT_PLATE_SPACE) + 2 * nm(R.M3_ENC_CAPM)))
PLATE_ENC = nm(0.2)          # met3 sheet around the outer capm edges (gencell bot_surround 0.2 >= capm.3)
assert PLATE_ENC >= nm(R.M3_ENC_CAPM)


@dataclass
class MimArray:
    shapes: Shapes
    bottom: Box                  # met3 sheet (bottom plates)
    top: Box                     # met4 sheet (top plates)
    units: list[Box]             # capm rectangles


def mim_array(nx: int, ny: int, w: float, l: float, top_net: str, bottom_net: str) -> MimArray:
    """nx x ny units of w x l um (w along x) with the lower-left met3 corner at (0, 0)."""
    if not (R.CAPM_W_MIN <= w <= R.CAPM_W_MAX and R.CAPM_W_MIN <= l <= R.CAPM_W_MAX):
        raise LayoutError(f"MIM unit {w} x {l} um: each side {R.CAPM_W_MIN} to {R.CAPM_W_MAX} um (kit model range)")
    if nx < 1 or ny < 1:
        raise LayoutError("MIM array needs at least one unit")
    W, H = nm(w), nm(l)
    sh = Shapes()
    units = []
    v3 = nm(R.VIA3_W)
    for j in range(ny):
        for i in range(nx):
            x0, y0 = PLATE_ENC + i * (W + UNIT_GAP), PLATE_ENC + j * (H + UNIT_GAP)
            cap = sh.add(L.CAPM, Box(x0, y0, x0 + W, y0 + H), top_net)
            units.append(cap)
            cuts = cut_array(cap.grow(-nm(R.CAPM_ENC_VIA3)), v3, nm(R.VIA3_SPACE))
            if not cuts:
                raise LayoutError(f"no via3 fits a {w} x {l} um MIM unit")
            for c in cuts:
                sh.add(L.VIA3, c, top_net)
    span = Box(units[0].x0, units[0].y0, units[-1].x1, units[-1].y1)
    bottom = sh.add(L.MET3, span.grow(PLATE_ENC), bottom_net)
    top = sh.add(L.MET4, span, top_net)
    return MimArray(sh, bottom, top, units)
