"""SPICE subcircuit of the clamp: the LVS reference and the simulation netlist."""
from __future__ import annotations

from blockade import pdk
from blockade.clamp.params import ClampParams, inverter_fingers
from blockade.spice import Subckt

PORTS = ["VDD", "VSS"]


def res_model(width: float) -> str:
    return {0.35: "sky130_fd_pr__res_xhigh_po_0p35", 0.69: "sky130_fd_pr__res_xhigh_po_0p69",
            1.41: "sky130_fd_pr__res_xhigh_po_1p41"}[width]


def clamp_subckt(p: ClampParams) -> Subckt:
    sc = Subckt(p.name, PORTS, comment=f"RC-triggered power-rail clamp {p.name}, blockade-ref")
    # Detector: series xhigh_po segments from VDD to det; the lib adds the body junction to VSS.
    nodes = ["VDD"] + [f"r{k}" for k in range(1, p.r_segments)] + ["det"]
    for k in range(p.r_segments):
        sc.res(f"R{k}", nodes[k], nodes[k + 1], "VSS", res_model(p.r_width), p.r_segment_length)
    sc.mos("MC", "VSS", "det", "VSS", "VSS", pdk.NFET_5V, p.c_w * p.c_fingers, p.c_l, p.c_fingers)
    # Odd inverter chain: det low during a fast edge drives the clamp gate high.
    inp = "det"
    for k, (wn, wp) in enumerate(p.stage_widths(), start=1):
        out = "gate" if k == p.inv_stages else f"inv{k}"
        nf, wn_f, wp_f = inverter_fingers(wn, wp)
        sc.mos(f"MN{k}", out, inp, "VSS", "VSS", pdk.NFET_5V, nf * wn_f, p.inv_l, nf)
        sc.mos(f"MP{k}", out, inp, "VDD", "VDD", pdk.PFET_5V, nf * wp_f, p.inv_l, nf)
        inp = out
    sc.mos("MCLAMP", "VDD", "gate", "VSS", "VSS", pdk.NFET_5V,
           p.clamp_finger_w * p.clamp_fingers, p.clamp_l, p.clamp_fingers)
    if p.fault_feedback:
        # EFT paper Fig. 2(c): MNFB pulls inv2 low while the clamp gate is high, MPFB pulls inv1 high
        # while inv2 is low: a latch that holds the clamp on until VDD falls below its threshold.
        if p.inv_stages < 3:
            raise ValueError("fault_feedback needs inv_stages >= 3")
        nf, wn_f, wp_f = inverter_fingers(p.fault_fb_wn, p.fault_fb_wp)
        sc.mos("MNFB", "inv2", "gate", "VSS", "VSS", pdk.NFET_5V, nf * wn_f, p.inv_l, nf)
        sc.mos("MPFB", "inv1", "inv2", "VDD", "VDD", pdk.PFET_5V, nf * wp_f, p.inv_l, nf)
    return sc


def write_netlist(p: ClampParams) -> str:
    return clamp_subckt(p).text()
