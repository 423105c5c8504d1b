"""GDS layer/datatype pairs of sky130A used by the layout generators.

Every pair is traced to libs.tech/klayout/tech/sky130A.lyp (entries "<name>.<purpose> - L/D")
and agrees with the cifinput "calma" lines of libs.tech/magic/sky130A.tech.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    @property
    def spec(self) -> tuple[int, int]:
        return (self.layer, self.datatype)


# sky130A.lyp "nwell.drawing - 64/20" ... one line per entry below.
NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
POLY_RES = Layer("poly.res", 66, 13)       # marks the resistor body of a poly resistor
LICON = Layer("licon1", 66, 44)
LI = Layer("li1", 67, 20)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
VIA3 = Layer("via3", 70, 44)
MET4 = Layer("met4", 71, 20)
VIA4 = Layer("via4", 71, 44)
MET5 = Layer("met5", 72, 20)
CAPM = Layer("capm", 89, 44)              # MIM top plate (Magic: "calma CAPM 89 44", sky130A.tech)
PNP_MARK = Layer("pnp", 82, 44)            # "pnp.drawing - 82/44": Magic reads nwell under it as a PNP base
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
NPC = Layer("npc", 95, 20)
HVI = Layer("hvi", 75, 20)                 # thick (5 V) gate oxide
HVNTM = Layer("hvntm", 125, 20)            # 5 V NMOS tip implant
URPM = Layer("urpm", 79, 20)               # 2 kOhm/sq implant of res_xhigh_po (Magic: uhrpoly)
BOUNDARY = Layer("prBoundary", 235, 4)
DIODE = Layer("areaid.diode", 81, 23)      # marks the diffusion of a junction diode
# "areaid.substrateCut - 81/53": Magic's isosub (tech file: "layer SUBCUT isosub / calma 81 53";
# "substrate ... -dnwell,isosub"): the p-substrate under it is a net of its own, not the global
# substrate, so two grounds that join only through the substrate stay two nets in extraction.
SUBCUT = Layer("areaid.substrateCut", 81, 53)

# Fill shapes: libs.tech/magic/sky130A.tech cifoutput, style wafflefill, "layer FOMFILL ... calma 23 28",
# LIFILL 56 28, MET1FILL 36 28, MET2FILL 41 28, MET3FILL 34 28, MET4FILL 51 28, MET5FILL 59 28 (the
# same pairs libs.tech/klayout/drc/met_min_ca_density.lydrc counts as "<layer>fill_wildcard"). Magic
# reads them as fomfill, lifill, m1fill ... m5fill, with the width and spacing rules of their layer.
FILL = {"diff": Layer("fomfill", 23, 28), "li1": Layer("lifill", 56, 28), "met1": Layer("m1fill", 36, 28),
        "met2": Layer("m2fill", 41, 28), "met3": Layer("m3fill", 34, 28), "met4": Layer("m4fill", 51, 28),
        "met5": Layer("m5fill", 59, 28)}

# Pin shapes and labels: "<metal>.pin - L/16" and "<metal>.label - L/5".
PIN = {"li1": Layer("li1.pin", 67, 16), "met1": Layer("met1.pin", 68, 16),
       "met2": Layer("met2.pin", 69, 16), "met3": Layer("met3.pin", 70, 16),
       "met4": Layer("met4.pin", 71, 16), "met5": Layer("met5.pin", 72, 16)}
LABEL = {"li1": Layer("li1.label", 67, 5), "met1": Layer("met1.label", 68, 5),
         "met2": Layer("met2.label", 69, 5), "met3": Layer("met3.label", 70, 5),
       "met4": Layer("met4.label", 71, 5), "met5": Layer("met5.label", 72, 5)}
