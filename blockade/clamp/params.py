"""Parameters of the RC-triggered power-rail clamp; defaults from docs/hand-analysis.md section 2."""
from __future__ import annotations

from dataclasses import dataclass

from blockade.params import ParamError, param

GRID = 0.005  # manufacturing grid, um: libs.tech/magic/sky130A.tech "gridlimit"
FB_FINGER_MAX = 50.0  # um, the widest finger the layout draws (as clamp_finger_w)
INV_FINGER_TARGET = 10.0    # um: inverter fingers of about this width
FET_W_MIN = 0.42            # um, diff/tap.2 (blockade.pdk.rules.FET_W_MIN)


def inverter_fingers(wn: float, wp: float) -> tuple[int, float, float]:
    """(nf, NMOS finger width, PMOS finger width) of one inverter stage; shared by the netlist
    and the layout so both carry the same devices. NMOS and PMOS get the same finger count (the
    layout stacks their drains); widths per finger are snapped to the grid and the netlist
    writes w = nf x finger width."""
    nf = max(1, round(max(wn, wp) / INV_FINGER_TARGET))
    while nf > 1 and min(wn, wp) / nf < FET_W_MIN:
        nf -= 1
    return nf, round(wn / nf / GRID) * GRID, round(wp / nf / GRID) * GRID


@dataclass(frozen=True)
class ClampParams:
    """An RC detector (xhigh_po resistor to VDD, thick-oxide NMOS capacitor to VSS), an odd inverter
    chain and a multi-finger thick-oxide clamp NMOS between VDD and VSS."""

    name: str = param("clamp_3v3", doc="cell name")
    vdd_max: float = param(3.6, lo=1.6, hi=3.6, unit="V", doc="top of the domain's supply range")
    # Detector resistor: res_xhigh_po of one kit width, drawn as series unit segments.
    r_width: float = param(0.35, choices=(0.35, 0.69, 1.41), unit="um")
    r_segment_length: float = param(45.0, lo=2.0, hi=100.0, grid=GRID, unit="um")
    r_segments: int = param(8, lo=1, hi=40)
    # Detector capacitor: nfet_g5v0d10v5, gate on the detector node, source/drain/body on VSS.
    c_w: float = param(10.0, lo=1.0, hi=50.0, grid=GRID, unit="um")
    c_l: float = param(8.5, lo=1.0, hi=50.0, grid=GRID, unit="um")
    c_fingers: int = param(4, lo=1, hi=40)
    # Inverter chain: stage k has widths (wn, wp) * taper**k.
    inv_stages: int = param(3, choices=(1, 3, 5))
    inv_wn: float = param(8.0, lo=0.42, hi=50.0, grid=GRID, unit="um")
    inv_wp: float = param(24.0, lo=0.42, hi=50.0, grid=GRID, unit="um")
    inv_l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um")
    inv_taper: int = param(4, lo=1, hi=8)
    # Clamp NMOS.
    clamp_finger_w: float = param(50.0, lo=2.0, hi=50.0, grid=GRID, unit="um")
    clamp_fingers: int = param(88, lo=2, hi=200)
    clamp_l: float = param(1.0, lo=0.5, hi=2.0, grid=GRID, unit="um")
    # Rows the clamp NMOS fingers are folded into (the same device: clamp_fingers / clamp_rows fingers
    # of clamp_finger_w per row): 1 gives a long flat cell, 2 a near-square one (layout docstring).
    # Default 2: the 3.3 V clamp's 86.6 x 106.6 um cell stands beside the comparator in the tile's
    # floorplan (hand analysis 2.9, 5.1).
    clamp_rows: int = param(2, lo=1, hi=4)
    # Planted fault of the EFT paper's Fig. 2(c): NMOS+PMOS regenerative feedback. Never in a product.
    fault_feedback: bool = param(False)
    # Widths of that fault's pair (docs/hand-analysis.md section 2.8): MPFB must out-drive the first
    # inverter's NMOS with the rail pulled down by the latched clamp, or the loop lets go.
    fault_fb_wn: float = param(10.0, lo=0.42, hi=400.0, grid=GRID, unit="um")
    fault_fb_wp: float = param(200.0, lo=0.42, hi=400.0, grid=GRID, unit="um")

    def check(self, path: str = "") -> None:
        where = f"{path}." if path else ""
        if self.clamp_fingers % 2:
            raise ParamError(f"{where}clamp_fingers = {self.clamp_fingers}: must be even (drains shared "
                             "between finger pairs, sources on both outer edges); allowed: even 2 to 200")
        if self.clamp_fingers % (2 * self.clamp_rows):
            raise ParamError(f"{where}clamp_rows = {self.clamp_rows}: clamp_fingers = {self.clamp_fingers} must "
                             "split into rows of an even finger count; allowed: clamp_rows from 1 to 4 dividing "
                             "clamp_fingers / 2")
        widest = max(self.inv_wn, self.inv_wp) * self.inv_taper ** (self.inv_stages - 1)
        if widest > 400.0:
            raise ParamError(f"{where}inv_wp * inv_taper**(inv_stages-1) = {widest:g} um: the last inverter "
                             "stage must be at most 400 um wide; lower inv_taper or inv_wp")

        if self.fault_feedback:
            nf, wn_f, wp_f = inverter_fingers(self.fault_fb_wn, self.fault_fb_wp)
            if max(wn_f, wp_f) > FB_FINGER_MAX:
                raise ParamError(f"{where}fault_fb_wn, fault_fb_wp = {self.fault_fb_wn:g}, {self.fault_fb_wp:g} um: "
                                 f"{nf} shared fingers of {wn_f:g} / {wp_f:g} um; a finger must be at most "
                                 f"{FB_FINGER_MAX:g} um: keep fault_fb_wp / fault_fb_wn at most about "
                                 f"{FB_FINGER_MAX / 0.42:.0f}")

    @property
    def r_total_length(self) -> float:
        return self.r_segment_length * self.r_segments

    def stage_widths(self) -> list[tuple[float, float]]:
        """(wn, wp) of each inverter stage, rounded to the grid."""
        out = []
        for k in range(self.inv_stages):
            s = self.inv_taper ** k
            out.append((round(self.inv_wn * s / GRID) * GRID, round(self.inv_wp * s / GRID) * GRID))
        return out


def default_1v8() -> ClampParams:
    """The 1.8 V clamp: the same NMOS width in one row of 104 fingers of 42.5 um (4420 um against
    88 x 50 um), a 199.8 x 46.5 um strip that lies across the tile's trim interface and bandgap
    (hand analysis 2.9, 5.1)."""
    return ClampParams(name="clamp_1v8", vdd_max=1.98, clamp_fingers=104, clamp_finger_w=42.5, clamp_rows=1)
