"""SPICE subcircuit of the calibration comparator and its down-shifter (LVS reference and sim netlist).

Ports: VDD2 VSS2 (3.3 V analog domain), INP (VREF), INN (external reference), VDD1 VSS1 (1.8 V
domain), AZ SELA SELB (1.8 V phases from the controller), OUT (1.8 V logic).

Auto-zero (offset cancellation, hand analysis section 4.1). Input capacitors CA (top plate TA,
inner plate P) and CB (TB, N) feed a PMOS gain stage; its outputs D1A/D1B reach the second stage
through coupling capacitors (inner nodes Q/R), the second stage's outputs D2A/D2B the third stage
through two more (U/V); the third stage drives the decision OTA directly; MNR holds the OTA's output
low except while the comparator compares (no high-gain loop through the parasitics while the chain's
input is zero). While AZ = 1 the switches
MZ* tie P, N, Q, R, U, V to INN: the first two stages' offsets (times their gain) sit on the
coupling capacitors after them; the third stage's and the OTA's are divided by the gain before them.
When AZ falls the inner nodes float; then a top plate that moves carries its step to the stage:
    V(P) - V(N) = dV(TA) - dV(TB)   (times the capacitive divider).
SELA puts TA on INP (1) or INN (0), SELB puts TB on INP (1) or INN (0). The controller's phases:
    decision: first half AZ = 1, TA = TB = INN; second half AZ = 0, TA = INP: OUT = VREF > INN.
    HOLD:     TB = INP = VREF(X) (the code X still applied), TA = INN; AZ = 1 in the first half only,
              so the inner nodes float before the code (and VREF) moves on the next edge.
    MID:      AZ = 0 all cycle, TA = INP = VREF(Y) (the next code); TB on INP for the first half, on
              INN for the second: P - N = (VREF(Y) - INN) + (VREF(X) - INN) (the capacitors are
              linear: only the end points count), so OUT = 1 when the bracket's midpoint is above INN.
Order: the inner nodes must float before a top plate moves (bottom-plate sampling: the switches'
charge then does not depend on the signal). TA moves onto INP on the edge where AZ falls, so both
its switches are gated by AZN (a NAND gate and its inverse), however slow or skewed the phase edges
are; TB moves half a clock later.

Internal nets: PB (bias), RB_k (bias string), T1..T4 (tails), D1A..D3B (stage outputs),
N1/N2 (OTA mirror diode and output), O1 (common source), O2 (3.3 V inverter), O3 (down-shifter), AZN, SAN, SAP,
SBN, XSA (phase logic), RL{stage}{side}_k (load strings).
"""
from __future__ import annotations

from blockade import pdk
from blockade.calibration.params import CalibrationParams
from blockade.spice import Subckt, fmt

PORTS = ["VDD2", "VSS2", "INP", "INN", "VDD1", "VSS1", "AZ", "SELA", "SELB", "OUT"]
# The gain stages' inputs, floating after auto-zero: charge coupled into them is offset (the layout
# keeps switching nets away from them).
FLOATING_PAIRS = (("P", "N"), ("Q", "R"), ("U", "V"))
FLOATING = tuple(n for pr in FLOATING_PAIRS for n in pr)
RES_0P35 = "sky130_fd_pr__res_xhigh_po_0p35"


def _string(sc: Subckt, name: str, top: str, bottom: str, n: int, length: float) -> None:
    nodes = [top] + [f"{name}_{k}" for k in range(1, n)] + [bottom]
    for k in range(n):
        sc.res(f"{name}{k}", nodes[k], nodes[k + 1], "VSS2", RES_0P35, length)


def _inverter(sc: Subckt, name: str, out: str, inp: str, vdd: str, vss: str, wn: float, wp: float, l: float,
              thin: bool) -> None:
    n, p = (pdk.NFET_1V8, pdk.PFET_1V8) if thin else (pdk.NFET_5V, pdk.PFET_5V)
    sc.mos(f"MN{name}", out, inp, vss, vss, n, wn, l, 1)
    sc.mos(f"MP{name}", out, inp, vdd, vdd, p, wp, l, 1)


def _cap(sc: Subckt, name: str, inner: str, driven: str, w: float, l: float) -> None:
    """MIM unit: the top plate (met4, first terminal) on the floating inner node, the bottom plate
    (met3, with its larger parasitic to the substrate) on the driven node."""
    sc.raw(f"X{name} {inner} {driven} {pdk.CAP_MIM_M3} w={fmt(w)} l={fmt(l)} m=1")


def _nand(sc: Subckt, name: str, out: str, a: str, b: str, p: CalibrationParams) -> None:
    """1.8 V NAND: out low when a and b are both high (the series NMOS pair via node X<name>)."""
    mid = f"X{name}"
    sc.mos(f"MN{name}A", out, a, mid, "VSS1", pdk.NFET_1V8, p.logic_wn, p.logic_l, 1)
    sc.mos(f"MN{name}B", mid, b, "VSS1", "VSS1", pdk.NFET_1V8, p.logic_wn, p.logic_l, 1)
    sc.mos(f"MP{name}A", out, a, "VDD1", "VDD1", pdk.PFET_1V8, p.logic_wp, p.logic_l, 1)
    sc.mos(f"MP{name}B", out, b, "VDD1", "VDD1", pdk.PFET_1V8, p.logic_wp, p.logic_l, 1)


def comparator_subckt(p: CalibrationParams) -> Subckt:
    sc = Subckt(p.name, PORTS, comment=f"calibration comparator {p.name} (auto-zeroed) with down-shifter, "
                "blockade-ref\nOUT (VDD1 domain) = 1 when the compared input is above INN")
    P, N, PS = pdk.PFET_5V, pdk.NFET_5V, pdk.PFET_1V8
    # Bias: diode PMOS from VDD2 into a resistor string to VSS2; tails are copies of it.
    sc.mos("MPB", "PB", "PB", "VDD2", "VDD2", P, p.bias_w, p.bias_l, 1)
    _string(sc, "RB", "PB", "VSS2", p.bias_r_n, p.bias_r_l)
    tail_w = p.bias_w * p.tail_m
    # Input capacitors and top-plate switches (gate low = on).
    _cap(sc, "CA", "P", "TA", p.cin_w, p.cin_l)
    _cap(sc, "CB", "N", "TB", p.cin_w, p.cin_l)
    sc.mos("MSAR", "TA", "SAN", "INP", "VDD1", PS, p.sw_w, p.sw_l, 1)
    sc.mos("MSAE", "TA", "SAP", "INN", "VDD1", PS, p.sw_w, p.sw_l, 1)
    sc.mos("MSBR", "TB", "SBN", "INP", "VDD1", PS, p.sw_w, p.sw_l, 1)
    sc.mos("MSBE", "TB", "SELB", "INN", "VDD1", PS, p.sw_w, p.sw_l, 1)
    # Three gain stages: PMOS pair with resistor loads; each stage's inputs (a, b) are auto-zeroed to
    # INN. The OTA hangs on the last stage's outputs, not on floating nodes: its output swings by
    # volts, and through its gate-drain capacitance a floating node would keep part of that swing.
    stages = (("P", "N", "D1A", "D1B"), ("Q", "R", "D2A", "D2B"), ("U", "V", "D3A", "D3B"))
    for k, (a, b, oa, ob) in enumerate(stages, start=1):
        w, l, nf = (p.last_w, p.last_l, p.last_nf) if k == len(stages) else (p.pre_w, p.pre_l, p.pre_nf)
        sc.mos(f"MPT{k}", f"T{k}", "PB", "VDD2", "VDD2", P, tail_w, p.bias_l, p.tail_m)
        sc.mos(f"MP{k}A", oa, a, f"T{k}", "VDD2", P, w, l, nf)
        sc.mos(f"MP{k}B", ob, b, f"T{k}", "VDD2", P, w, l, nf)
        _string(sc, f"RL{k}A", oa, "VSS2", p.pre_r_n, p.pre_r_l)
        _string(sc, f"RL{k}B", ob, "VSS2", p.pre_r_n, p.pre_r_l)
        sc.mos(f"MZ{k}A", a, "AZN", "INN", "VDD1", PS, p.sw_w, p.sw_l, 1)
        sc.mos(f"MZ{k}B", b, "AZN", "INN", "VDD1", PS, p.sw_w, p.sw_l, 1)
    # Coupling: stage 1 -> stage 2 (D1A -> Q, D1B -> R), stage 2 -> stage 3 (D2A -> U, D2B -> V).
    _cap(sc, "C2A", "Q", "D1A", p.cc_w, p.cc_l)
    _cap(sc, "C2B", "R", "D1B", p.cc_w, p.cc_l)
    _cap(sc, "C3A", "U", "D2A", p.cc_w, p.cc_l)
    _cap(sc, "C3B", "V", "D2B", p.cc_w, p.cc_l)
    # Decision OTA on D3A/D3B: mirror diode on the D3B side, output N2 on the D3A side. INP above
    # INN: P up, D1A down, Q down, D2A up, U up, D3A down and D3B up: more current into N2, less
    # mirrored out of it: N2 rises.
    sc.mos("MPT4", "T4", "PB", "VDD2", "VDD2", P, p.bias_w * p.ota_m, p.bias_l, p.ota_m)
    sc.mos("MP4A", "N2", "D3A", "T4", "VDD2", P, p.ota_w, p.ota_l, 1)
    sc.mos("MP4B", "N1", "D3B", "T4", "VDD2", P, p.ota_w, p.ota_l, 1)
    sc.mos("MN4A", "N2", "N1", "VSS2", "VSS2", N, p.load_w, p.load_l, 1)
    sc.mos("MN4B", "N1", "N1", "VSS2", "VSS2", N, p.load_w, p.load_l, 1)
    # Common source (O1 low when INP > INN): trips where N2 = N1, so the OTA's balance point is the
    # decision point whatever its gain.
    # Unless the comparator compares (SAN low: TA on INP, inner nodes floating), the reset holds N2
    # low (O1 high): the OTA and the common source leave their high-gain region whenever the chain's
    # input is zero (auto-zero, and HOLD's second half), so no coupling from them back into the
    # stages or the shared bias can oscillate there.
    sc.mos("MNR", "N2", "SAN", "VSS2", "VSS2", N, p.rst_w, p.rst_l, 1)
    sc.mos("MN5", "O1", "N2", "VSS2", "VSS2", N, p.load_w, p.load_l, 1)
    sc.mos("MP5", "O1", "PB", "VDD2", "VDD2", P, p.bias_w * p.ota_m // 2, p.bias_l, p.ota_m // 2)
    # 3.3 V inverter (O2 high when INP > INN), down-shifter, 1.8 V output inverter.
    _inverter(sc, "7", "O2", "O1", "VDD2", "VSS2", p.inv_wn, p.inv_wp, p.inv_l, thin=False)
    _inverter(sc, "8", "O3", "O2", "VDD1", "VSS1", p.ls_wn, p.ls_wp, p.ls_l, thin=False)
    _inverter(sc, "9", "OUT", "O3", "VDD1", "VSS1", p.buf_wn, p.buf_wp, p.buf_l, thin=True)
    # Phase logic (1.8 V). TA moves onto INP on the same clock edge as AZ falls, so its switches wait
    # for AZN: SAN = NAND(SELA, AZN) turns MSAR on, its inverse SAP keeps MSAE on until then (TA is
    # never left floating while the inner nodes are still tied). TB leaves INP half a clock after AZ
    # fell (the controller's MID phase).
    _inverter(sc, "AZ", "AZN", "AZ", "VDD1", "VSS1", p.logic_wn, p.logic_wp, p.logic_l, thin=True)
    _inverter(sc, "SB", "SBN", "SELB", "VDD1", "VSS1", p.logic_wn, p.logic_wp, p.logic_l, thin=True)
    _nand(sc, "SA", "SAN", "SELA", "AZN", p)
    _inverter(sc, "SAP", "SAP", "SAN", "VDD1", "VSS1", p.logic_wn, p.logic_wp, p.logic_l, thin=True)
    return sc


def write_netlist(p: CalibrationParams) -> str:
    return comparator_subckt(p).text()
