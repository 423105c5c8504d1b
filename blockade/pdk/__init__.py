"""SKY130 kit facts: where the kit is, device names and ratings.

Layers live in blockade.pdk.layers, design-rule values in blockade.pdk.rules.
Every value names the kit file it is traced to.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path


class PdkError(RuntimeError):
    """The process kit is missing or incomplete."""


PDK_NAME = "sky130A"


def pdk_root() -> Path:
    """$PDK_ROOT, checked to hold sky130A."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set: point it at the folder that holds sky130A (e.g. /opt/pdk)")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise PdkError(f"PDK_ROOT={root} holds no {PDK_NAME} folder")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / PDK_NAME


def kit_file(relative: str) -> Path:
    """A file of the kit, relative to sky130A/; a clear error if absent."""
    path = kit_dir() / relative
    if not path.exists():
        raise PdkError(f"kit file missing: {path}")
    return path


# Tool set-up files of the kit (paths relative to sky130A/).
COMBINED_LIB = "libs.tech/combined/sky130.lib.spice"  # faster to load than libs.tech/ngspice (flow notes)
SPINIT = "libs.tech/combined/spinit"
MAGICRC = "libs.tech/magic/sky130A.magicrc"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
NETGEN_SETUP = "libs.tech/netgen/sky130A_setup.tcl"
KLAYOUT_DRC = "libs.tech/klayout/drc/sky130A_mr.drc"

# Device subcircuit names: libs.tech/netgen/sky130A_setup.tcl "lappend devices" lines.
NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"
NFET_1V8 = "sky130_fd_pr__nfet_01v8"
PFET_1V8 = "sky130_fd_pr__pfet_01v8"
RES_XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
RES_XHIGH_PO_0P35 = "sky130_fd_pr__res_xhigh_po_0p35"
RES_HIGH_PO = "sky130_fd_pr__res_high_po"
PNP_W3P40 = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
CAP_MIM_M3 = "sky130_fd_pr__cap_mim_m3_1"
DIODE_PW2ND_5V = "sky130_fd_pr__diode_pw2nd_05v5"


@dataclass(frozen=True)
class Rating:
    """Maximum voltages a device is rated for."""

    vgs_max: float
    vds_max: float
    source: str


# libs.tech/xschem/sky130_fd_pr/README.md: "nfet_g5v0d10v5.sym |10.5V Vds, 5V Vgs N-type Fet",
# and the same line for pfet_g5v0d10v5. No other rating file for these devices is in the kit.
RATINGS: dict[str, Rating] = {
    NFET_5V: Rating(5.0, 10.5, "libs.tech/xschem/sky130_fd_pr/README.md"),
    PFET_5V: Rating(5.0, 10.5, "libs.tech/xschem/sky130_fd_pr/README.md"),
}

# Minimum drawn gate length of the 5 V devices, um:
# libs.tech/magic/sky130A.tech, rule poly.13 "MV NMOS/PMOS minimum length".
LMIN_5V = 0.5

# Corner sections of libs.tech/combined/sky130.lib.spice. For g5v0d10v5 the sf section holds the
# fast NMOS and slow PMOS, opposite to the header comment (measured, ../shared/notes/sky130-flow.md),
# so corners are named by what they measure.
CORNERS: dict[str, str] = {
    "tt": "tt",
    "ff": "ff",
    "ss": "ss",
    "fast_n_slow_p": "sf",
    "slow_n_fast_p": "fs",
}
