"""Parameters of the 5-bit cross-domain trim interface (1.8 V register -> 3.3 V bandgap trim).

Every size and value of the block is a field here; the reasons for the defaults are in the block's
hand analysis (docs/hand-analysis.md section 3) and in the docstrings of blockade.trim_if.netlist.
All transistors are thick-oxide g5v0d10v5 (5 V gate rating), all resistors kit res_xhigh_po (one
of its modelled widths, any length), the ground-to-ground diodes kit pw2nd_05v5 junction diodes.
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade.params import ParamError, param

GRID = 0.005  # manufacturing grid, um: libs.tech/magic/sky130A.tech "gridlimit"

# res_xhigh_po widths the kit models (sky130_fd_pr__res_xhigh_po_<w>) and blockade.layout.resistor draws.
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def _rw(default: float, doc: str):
    return param(default, choices=RES_WIDTHS, unit="um", doc=f"{doc}: res_xhigh_po width")


def _rl(default: float, doc: str):
    return param(default, lo=0.55, hi=50.0, grid=GRID, unit="um", doc=f"{doc}: resistor body length")


@dataclass(frozen=True)
class TrimIfParams:
    """One channel per trim bit: 1.8 V driver -> crossing wire -> series input resistor -> 3.3 V
    source-driven level shifter with zero static current; GC-PMOS/GC-NMOS at the receiver input
    with source pumping; a bidirectional pw2nd diode pair between VSS1 and VSS2."""

    name: str = param("trim_if", doc="cell name")
    channels: int = param(5, lo=1, hi=8, doc="trim bits")
    l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um", doc="channel length of logic devices")

    # --- 1.8 V driver (g5v0d10v5: its rails swing to the 1.8 V clamp's holding voltage under stress)
    drv_wn: float = param(1.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    drv_wp: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    # Blocking resistor between VDD1 and the driver PMOS source; the PMOS n-well sits on the same
    # node, so its drain/n-well diode current also passes the resistor.
    r_block_w: float = _rw(1.41, "driver PMOS source blocking resistor")
    r_block_l: float = _rl(1.3, "driver PMOS source blocking resistor")
    # Series input resistor at the receiver (paper Fig. 8, the second blocking resistor).
    r_in_w: float = _rw(1.41, "receiver series input resistor")
    r_in_l: float = _rl(1.3, "receiver series input resistor")

    # --- 3.3 V receiver: source-driven level shifter
    rx_wn_in: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um", doc="M1: gate on the input")
    rx_wp_in: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um", doc="MPI: gate on the input")
    rx_wn_sd: float = param(10.0, lo=0.42, hi=20.0, grid=GRID, unit="um", doc="M2: source-driven")
    rx_wp_x: float = param(0.42, lo=0.42, hi=10.0, grid=GRID, unit="um", doc="P1, P2 cross-coupled")
    rx_lp_x: float = param(4.0, lo=0.5, hi=8.0, grid=GRID, unit="um")
    rx_wn_out: float = param(1.0, lo=0.42, hi=10.0, grid=GRID, unit="um", doc="output inverter")
    rx_wp_out: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    rx_nf_sd: int = param(2, lo=1, hi=8, doc="fingers of M2")
    # Source resistor of the source-driven NMOS M2 (keeps its n+ source junction from acting as a
    # clamp of the receiver input to VSS2).
    r_sd_w: float = _rw(0.69, "M2 source resistor")
    r_sd_l: float = _rl(1.6, "M2 source resistor")
    # Source-pumping resistors: M1's source (sn) to VSS2, MPI's and P2's source (sp) to VDD2; the
    # secondary clamps discharge into sn / sp, so their current lifts the source under the gate.
    r_spn_w: float = _rw(5.73, "source pumping, NMOS side")
    r_spn_l: float = _rl(0.6, "source pumping, NMOS side")
    r_spp_w: float = _rw(5.73, "source pumping, PMOS side")
    r_spp_l: float = _rl(0.6, "source pumping, PMOS side")
    # Gate bias of the source-driven NMOS (shared by all channels): a current set by a long
    # diode-connected PMOS (bias_src_n series devices, gates and last drain on vb, N-well on VDD2)
    # flows into a diode-connected NMOS (MBN) whose gate-source voltage is vb; M2 mirrors it. Strong
    # inversion in the PMOS (|Vgs| = VDD2 - vb, about 2 V), so the current, and vb's charging time at
    # power-up, hold at every corner (hand analysis s. 3.4). L at most 20 um: the kit's largest
    # pfet_g5v0d10v5 bin (lmax 20.005 um in its model file).
    bias_src_n: int = param(3, lo=1, hi=8, doc="series PMOS of the bias current source")
    bias_wp: float = param(0.42, lo=0.42, hi=5.0, grid=GRID, unit="um")
    bias_lp: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    bias_wn: float = param(0.42, lo=0.42, hi=5.0, grid=GRID, unit="um", doc="vb diode NMOS")
    bias_ln: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    # vb holding capacitor (thick-oxide NMOS, gate on vb, rest on VSS2): holds vb while the M2
    # gate-source capacitances of all channels kick it on an input edge (MBN's 1/gm at 0.1 uA is
    # about 0.4 Mohm).
    bias_cap_w: float = param(10.0, lo=1.0, hi=50.0, grid=GRID, unit="um")
    bias_cap_l: float = param(10.0, lo=1.0, hi=50.0, grid=GRID, unit="um")

    # --- secondary clamps at the receiver input (paper Fig. 13): GC-PMOS from the input to M1's
    # source, gate to VDD2 through a resistor, n-well on VDD2; GC-NMOS from the input to MPI's
    # source, gate to VSS2 through a resistor.
    gc_wp: float = param(10.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    gc_wn: float = param(20.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    gc_l: float = param(0.5, lo=0.5, hi=2.0, grid=GRID, unit="um")
    gc_fingers: int = param(4, lo=1, hi=20)
    r_gate_w: float = _rw(0.69, "GC gate resistor")
    r_gate_l: float = _rl(1.6, "GC gate resistor")

    # --- bidirectional pw2nd diode pair between VSS1 and VSS2 (one diode each way): N+ fingers
    # (22 fingers side by side, each diode 43 um wide: the block's width is the pair's; hand analysis 3.5)
    diode_fingers: int = param(22, lo=1, hi=64)
    diode_finger_w: float = param(0.94, lo=0.29, hi=5.0, grid=GRID, unit="um")
    diode_finger_l: float = param(16.8, lo=1.0, hi=50.0, grid=GRID, unit="um")

    # Planted fault of the brief: delete the gate-controlled NMOS. Never in a product.
    fault_no_gc_nmos: bool = param(False)

    def check(self, path: str = "") -> None:
        where = f"{path}." if path else ""
        for name, nf in (("gc_wp", self.gc_fingers), ("gc_wn", self.gc_fingers), ("rx_wn_sd", self.rx_nf_sd)):
            w = getattr(self, name)
            wf = w / nf
            if wf < 0.42 or abs(wf / GRID - round(wf / GRID)) > 1e-6:
                raise ParamError(f"{where}{name} = {w}: with {nf} fingers each finger is {wf:g} um; allowed: "
                                 f"a width that splits into fingers of at least 0.42 um on the {GRID} um grid")
