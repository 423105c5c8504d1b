"""Stress-current rule of the tile's rails, straps and via stacks.

The rule is the clamp's (blockade.clamp.layout, its docstring states the reasons): every conductor
carries at most J_ESD = 0.05 A/um^2 during the ~100 ns stress pulse, the peak stress current is
PEAK_CURRENT = 1.33 A (2 kV HBM into 1.5 kOhm). Thicknesses are the "height" lines of
libs.tech/magic/sky130A.tech (met3/met4 0.845 um, met5 1.26 um), so per um of width:
met3 and met4 42 mA/um, met5 63 mA/um; per cut: via3 (0.2 um)^2 2.0 mA, via4 (0.8 um)^2 32 mA.

Currents the tile's supply metal must carry (the tile's supply pins are the rails' parts over the
clamps, so an external zap enters there):
  every rail over the clamps: the full 1.33 A, shared by the rail (met5) and the clamp's met3 plate
      under it, which the rail's via stacks join across the whole clamp width;
  ground rails VSSA, VSSD beyond the clamps (met5): the full 1.33 A. In the VDD1-to-VSS2 and VDD1-to-VDD2 stress the current
      runs VDDD -> clamp_1v8 -> VSSD -> the ground diode pair (trim interface) -> VSSA (-> clamp_3v3),
      so both ground rails and the diode pair's ground pins carry the whole pulse.
  supply rails VDDA, VDDD beyond the clamps and every other supply pin of a block: SUPPLY_STRESS = 0.1 A. A zap between
      a domain's own supply pins is taken by that domain's clamp, which sits under the pins (the rail's
      part over the clamp is stitched to the clamp's plate along its whole length); what reaches the
      other blocks' supply pins is their own current and that of their secondary protection, limited
      by series resistors of at least 100 ohm from a node clamped below 10 V (assumption, stated here).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from blockade.clamp.layout import J_ESD, PEAK_CURRENT, metal_current_per_um
from blockade.layout.primitives import Box, Shapes, cut_array, nm, snap_up
from blockade.pdk import layers as L
from blockade.pdk import rules as R

SUPPLY_STRESS = 0.1
RAIL_CURRENT = {"ground": PEAK_CURRENT, "supply": SUPPLY_STRESS}
RAIL_MIN = 4.0               # um: no supply rail narrower, whatever its current (IR drop of the bias)
CUT_CURRENT = {"via3": J_ESD * R.VIA3_W ** 2, "via4": J_ESD * R.VIA4_W ** 2}

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
METAL_LAYER = {"met1": L.MET1, "met2": L.MET2, "met3": L.MET3, "met4": L.MET4, "met5": L.MET5}


def rail_width_needed(kind: str) -> float:
    """um of met5 a `kind` ("ground"/"supply") rail needs beyond the clamps for its stress current."""
    return _width(RAIL_CURRENT[kind], metal_current_per_um("met5"))


def pin_rail_width_needed(plate_h: float) -> float:
    """um of met5 a rail needs over a clamp plate `plate_h` um tall: with the plate it carries the
    full stress current, since the tile's supply pin is this part of the rail."""
    return _width(PEAK_CURRENT - plate_h * metal_current_per_um("met3"), metal_current_per_um("met5"))


def _width(current: float, per_um: float) -> float:
    return math.ceil(max(RAIL_MIN, R.M5_W, current / per_um) * 100 - 1e-9) / 100


def strap_width_needed(current: float, metal: str = "met4") -> int:
    """nm of `metal` a strap needs for `current` A, at least the metal's minimum width."""
    need = max(current / metal_current_per_um(metal), R.M4_W if metal == "met4" else R.M5_W)
    return snap_up(math.ceil(need * 1000))


def cuts_needed(current: float, via: str) -> int:
    return math.ceil(current / CUT_CURRENT[via] - 1e-9)


# Cut of each via layer from the metal below it: (layer, cut, spacing, enclosure kept on all sides).
CUTS = {"met1": (L.VIA1, R.VIA1_W, R.VIA1_SPACE, R.VIA1_ENC), "met2": (L.VIA2, R.VIA2_W, R.VIA2_SPACE, R.VIA2_ENC),
        "met3": (L.VIA3, R.VIA3_W, R.VIA3_SPACE, R.VIA3_M3_ENC), "met4": (L.VIA4, R.VIA4_W, R.VIA4_SPACE, R.VIA4_M5_ENC)}
VIA_NAME = {"met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}


def via_stack(sh: Shapes, area: Box, lower: str, upper: str, net: str | None,
              avoid: dict[str, list[Box]] | None = None) -> dict[str, int]:
    """Vias from `lower` up to `upper` metal over `area`, with every intermediate metal drawn over
    the area (the caller draws `lower` and `upper`). Cuts closer than their spacing to a cut in
    `avoid` (via name -> boxes: a block's own vias under a pin) are left out, so that no two cells'
    cuts overlap. Returns the cut count per via layer."""
    lo, hi = METALS.index(lower), METALS.index(upper)
    counts: dict[str, int] = {}
    for k in range(lo, hi):
        metal = METALS[k]
        if metal not in CUTS:
            raise ValueError(f"no via stack from {metal}: block pins must be on met1 or above")
        if metal != lower:
            sh.add(METAL_LAYER[metal], area, net)
        layer, cut, space, enc = CUTS[metal]
        near = area.grow(nm(space))
        keep = [b.grow(nm(space)) for b in (avoid or {}).get(VIA_NAME[metal], [])
                if b.x0 < near.x1 and near.x0 < b.x1 and b.y0 < near.y1 and near.y0 < b.y1]
        cuts = [c for c in cut_array(area.grow(-nm(enc)), nm(cut), nm(space))
                if not any(c.x0 < q.x1 and q.x0 < c.x1 and c.y0 < q.y1 and q.y0 < c.y1 for q in keep)]
        for c in cuts:
            sh.add(layer, c, net)
        counts[VIA_NAME[metal]] = len(cuts)
    return counts


@dataclass(frozen=True)
class StrapBudget:
    """One supply connection of the tile: the current it must carry against what its metal and
    vias carry under the rule above."""

    what: str                      # e.g. "VSSA rail beyond the clamps"
    current: float                 # A
    capacity: float                # A the metal carries (inf: a via stack, no lateral metal)
    metal: str                     # which metal, e.g. "met5 21.12 um"
    via3: int = 0
    via3_needed: int = 0
    via4: int = 0
    via4_needed: int = 0

    @property
    def ok(self) -> bool:
        return self.capacity >= self.current - 1e-9 and self.via3 >= self.via3_needed and self.via4 >= self.via4_needed

    def text(self) -> str:
        out = f"{self.what}: {self.current:.2f} A"
        if self.metal:
            out += f", {self.metal} carry {self.capacity:.2f} A"
        if self.via3_needed or self.via4_needed:
            out += f", via3 {self.via3} (needs {self.via3_needed}), via4 {self.via4} (needs {self.via4_needed})"
        return out


def capacity(widths: dict[str, float]) -> float:
    """A carried by side-by-side or stacked metals of the given widths (um)."""
    return sum(w * metal_current_per_um(m) for m, w in widths.items())

