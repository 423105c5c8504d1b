"""Parameters of the 5-bit cross-domain trim interface (1.8 V register -> 3.3 V bandgap trim).

Every size and value of the block is a field here; the reasons for the defaults are in the block's
hand analysis (docs/hand-analysis.md section 3) and in the docstrings of blockade.trim_if.netlist.
All transistors are thick-oxide g5v0d10v5 (5 V gate rating), all resistors kit poly resistors, the
ground-to-ground diodes kit junction diodes.
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade.params import ParamError, param

GRID = 0.005  # manufacturing grid, um: libs.tech/magic/sky130A.tech "gridlimit"

# Kit poly resistors of fixed width 0.35 um: sheet about 0.45 kohm/sq (high_po) and 2.5 kohm/sq
# (xhigh_po) measured on the combined lib (tt); the netlist gives the length, the model gives R.
RES_MODELS = ("high_po_0p35", "xhigh_po_0p35")
DIODE_MODELS = ("pw2nd_05v5", "pd2nw_05v5")


@dataclass(frozen=True)
class TrimIfParams:
    """One channel per trim bit: 1.8 V driver -> crossing wire -> series input resistor -> 3.3 V
    source-driven level shifter with zero static current; GC-PMOS/GC-NMOS at the receiver input;
    a bidirectional diode string between VSS1 and VSS2."""

    name: str = param("trim_if", doc="cell name")
    channels: int = param(5, lo=1, hi=8, doc="trim bits")
    l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um", doc="channel length of logic devices")

    # --- 1.8 V driver (g5v0d10v5: its rails swing to the 1.8 V clamp's holding voltage under stress)
    drv_wn: float = param(1.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    drv_wp: float = param(2.0, lo=0.42, hi=40.0, grid=GRID, unit="um")
    # Blocking resistor between VDD1 and the driver PMOS source (its n-well tied to the same node,
    # so the drain/n-well diode is blocked too).
    r_block_model: str = param("xhigh_po_0p35", choices=RES_MODELS)
    r_block_l: float = param(0.5, lo=0.5, hi=50.0, grid=GRID, unit="um")

    # --- series input resistor at the receiver (Fig. 8 second blocking resistor)
    r_in_model: str = param("xhigh_po_0p35", choices=RES_MODELS)
    r_in_l: float = param(0.5, lo=0.5, hi=50.0, grid=GRID, unit="um")

    # --- 3.3 V receiver: source-driven level shifter
    rx_wn_in: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um", doc="M1: gate on the input")
    rx_wp_in: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um", doc="MP_in: gate on the input")
    rx_wn_sd: float = param(10.0, lo=0.42, hi=20.0, grid=GRID, unit="um", doc="M2: source-driven")
    rx_wp_x: float = param(0.42, lo=0.42, hi=10.0, grid=GRID, unit="um", doc="P1, P2 cross-coupled")
    rx_lp_x: float = param(4.0, lo=0.5, hi=8.0, grid=GRID, unit="um")
    rx_wn_out: float = param(1.0, lo=0.42, hi=10.0, grid=GRID, unit="um", doc="output inverter")
    rx_wp_out: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    # Source resistor of the source-driven NMOS (keeps its n+ source junction from acting as a
    # clamp of the receiver input to VSS2).
    r_sd_model: str = param("high_po_0p35", choices=RES_MODELS)
    r_sd_l: float = param(1.0, lo=0.5, hi=50.0, grid=GRID, unit="um")
    # Source-pumping resistors: receiver NMOS sources to VSS2, receiver PMOS sources to VDD2.
    r_spn_model: str = param("high_po_0p35", choices=RES_MODELS)
    r_spn_l: float = param(0.5, lo=0.5, hi=50.0, grid=GRID, unit="um")
    r_spp_model: str = param("high_po_0p35", choices=RES_MODELS)
    r_spp_l: float = param(0.5, lo=0.5, hi=50.0, grid=GRID, unit="um")
    # Gate bias of the source-driven NMOS: a stack of diode-connected PMOS (each bulk on its own
    # source) from VDD2 to VSS2, tapped bias_tap devices above VSS2. Shared by all channels.
    bias_stack: int = param(5, lo=2, hi=8)
    bias_tap: int = param(2, lo=1, hi=7)
    bias_w: float = param(0.42, lo=0.42, hi=5.0, grid=GRID, unit="um")
    bias_l: float = param(20.0, lo=0.5, hi=50.0, grid=GRID, unit="um")
    # vb holding capacitor (thick-oxide NMOS, gate on vb, rest on VSS2): the nA stack cannot restore
    # vb after the M2 gate-source capacitances of all channels kick it on an input edge.
    bias_cap_w: float = param(10.0, lo=1.0, hi=50.0, grid=GRID, unit="um")
    bias_cap_l: float = param(10.0, lo=1.0, hi=50.0, grid=GRID, unit="um")

    # --- secondary clamps at the receiver input (drain on the input, gate to own rail through R)
    gc_wp: float = param(10.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    gc_wn: float = param(10.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    gc_l: float = param(0.5, lo=0.5, hi=2.0, grid=GRID, unit="um")
    gc_fingers: int = param(2, lo=1, hi=20)
    r_gate_model: str = param("high_po_0p35", choices=RES_MODELS)
    r_gate_l: float = param(0.5, lo=0.5, hi=50.0, grid=GRID, unit="um")

    # --- bidirectional diode string between VSS1 and VSS2
    diode_model: str = param("pw2nd_05v5", choices=DIODE_MODELS)
    diode_n: int = param(1, lo=1, hi=4, doc="diodes in series in each direction")
    diode_area: float = param(400.0, lo=1.0, hi=10000.0, unit="um2")
    diode_perim: float = param(100.0, lo=4.0, hi=4000.0, unit="um")

    # Planted fault of the brief: delete the gate-controlled NMOS. Never in a product.
    fault_no_gc_nmos: bool = param(False)

    def check(self, path: str = "") -> None:
        where = f"{path}." if path else ""
        if self.bias_tap >= self.bias_stack:
            raise ParamError(f"{where}bias_tap = {self.bias_tap}: must be below bias_stack = "
                             f"{self.bias_stack}; allowed: 1 to bias_stack - 1")
        if self.diode_model == "pw2nd_05v5" and self.diode_n > 1:
            raise ParamError(f"{where}diode_n = {self.diode_n}: pw2nd_05v5 diodes have the common p-substrate "
                             "as anode and cannot be stacked; allowed: diode_n = 1, or diode_model = "
                             "'pd2nw_05v5' (each diode in its own n-well) for a string")
        if self.diode_perim < 4 * self.diode_area ** 0.5 * 0.999:
            raise ParamError(f"{where}diode_perim = {self.diode_perim}: below the perimeter of a square of "
                             f"area {self.diode_area} um2; allowed: >= {4 * self.diode_area ** 0.5:.4g} um")
