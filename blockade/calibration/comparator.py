"""SPICE subcircuit of the calibration comparator and its down-shifter (LVS reference and sim netlist).

Ports: VDD2 VSS2 (3.3 V analog domain), INP (VREF), INN (external reference), VDD1 VSS1 (1.8 V
domain), HOLD (1.8 V logic from the controller), OUT (1.8 V logic, high when the INP side is above
INN). Internal nets: PB (bias), TAIL, N1, N2 (first stage), SA (held input), O1 (second stage),
O2 (3.3 V inverter), O3 (down-shifter), RB_k (bias resistor string).

Track-and-hold for the nearer-code decision: the INP side of the input pair is two parts, MP1A
(hold_fingers of the pair_nf fingers) on SA and MP1B on INP. A thin-oxide PMOS switch joins SA to
INP while HOLD = 0 (the pair then is one ordinary pair on INP); HOLD = 1 opens it and SA keeps VREF
of the code the controller held. After the controller moves to the other code of its bracket, the
first stage compares a weighted mean of VREF(X) on SA and VREF(Y) on INP with INN. SA does not stay
at VREF(X): when INP steps, the tail follows and drags SA by a fraction of the step through MP1A's
gate-source capacitance (measured 0.40 with equal parts). Giving MP1A more of the INP side than
half balances that drag, so the threshold sits at the midpoint of the bracket (benches.run_midpoint
measures where it sits, in fractions of the step).
"""
from __future__ import annotations

from blockade import pdk
from blockade.calibration.params import CalibrationParams
from blockade.spice import Subckt

PORTS = ["VDD2", "VSS2", "INP", "INN", "VDD1", "VSS1", "HOLD", "OUT"]
RES_0P35 = "sky130_fd_pr__res_xhigh_po_0p35"


def comparator_subckt(p: CalibrationParams) -> Subckt:
    sc = Subckt(p.name, PORTS, comment=f"calibration comparator {p.name} with down-shifter, blockade-ref\n"
                "OUT (VDD1 domain) = 1 when INP > INN")
    P, N = pdk.PFET_5V, pdk.NFET_5V
    # Bias: diode PMOS from VDD2 into a resistor string to VSS2.
    sc.mos("MPB", "PB", "PB", "VDD2", "VDD2", P, p.bias_w, p.bias_l, 1)
    nodes = ["PB"] + [f"RB_{k}" for k in range(1, p.bias_r_n)] + ["VSS2"]
    for k in range(p.bias_r_n):
        sc.res(f"RB{k}", nodes[k], nodes[k + 1], "VSS2", RES_0P35, p.bias_r_l)
    sc.mos("MPT", "TAIL", "PB", "VDD2", "VDD2", P, p.bias_w * p.tail_m, p.bias_l, p.tail_m)
    # First stage: PMOS pair (INP side in two parts, MP1A on the held node SA), NMOS mirror load
    # (diode on the INP side).
    nf_a = p.hold_fingers
    nf_b = p.pair_nf - nf_a
    sc.mos("MP1A", "N1", "SA", "TAIL", "VDD2", P, p.pair_w * nf_a / p.pair_nf, p.pair_l, nf_a)
    sc.mos("MP1B", "N1", "INP", "TAIL", "VDD2", P, p.pair_w * nf_b / p.pair_nf, p.pair_l, nf_b)
    sc.mos("MP2", "N2", "INN", "TAIL", "VDD2", P, p.pair_w, p.pair_l, p.pair_nf)
    # Track-and-hold switch (thin oxide: on with its gate at VSS1 and 1.2 V on its source; its
    # n-well on VDD1 keeps the oxide within 1.8 V).
    sc.mos("MPS", "SA", "HOLD", "INP", "VDD1", pdk.PFET_1V8, p.sw_w, p.sw_l, 1)
    sc.mos("MN3", "N1", "N1", "VSS2", "VSS2", N, p.load_w, p.load_l, p.load_nf)
    sc.mos("MN4", "N2", "N1", "VSS2", "VSS2", N, p.load_w, p.load_l, p.load_nf)
    # Second stage: NMOS common source, PMOS current source. O1 low when INP > INN.
    sc.mos("MN5", "O1", "N2", "VSS2", "VSS2", N, p.cs_w, p.cs_l, p.cs_nf)
    sc.mos("MP6", "O1", "PB", "VDD2", "VDD2", P, p.bias_w * p.src_m, p.bias_l, p.src_m)
    # 3.3 V inverter: O2 high when INP > INN.
    sc.mos("MN7", "O2", "O1", "VSS2", "VSS2", N, p.inv_wn, p.inv_l, 1)
    sc.mos("MP7", "O2", "O1", "VDD2", "VDD2", P, p.inv_wp, p.inv_l, 1)
    # Down-shifter: thick-oxide inverter on the 1.8 V rails (gate rated for the 3.3 V swing).
    sc.mos("MN8", "O3", "O2", "VSS1", "VSS1", N, p.ls_wn, p.ls_l, 1)
    sc.mos("MP8", "O3", "O2", "VDD1", "VDD1", P, p.ls_wp, p.ls_l, 1)
    # 1.8 V output inverter (thin oxide): OUT high when INP > INN.
    sc.mos("MN9", "OUT", "O3", "VSS1", "VSS1", pdk.NFET_1V8, p.buf_wn, p.buf_l, 1)
    sc.mos("MP9", "OUT", "O3", "VDD1", "VDD1", pdk.PFET_1V8, p.buf_wp, p.buf_l, 1)
    return sc


def write_netlist(p: CalibrationParams) -> str:
    return comparator_subckt(p).text()
