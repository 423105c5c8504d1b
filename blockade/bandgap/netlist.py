"""SPICE subcircuit of the bandgap: the LVS reference and the simulation netlist.

Ports: VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 (TRIM4 = MSB, 3.3 V logic levels).
Internal nets: PG (mirror gate), NG (amplifier output), VA/VB (amplifier inputs), QB (Q2 emitter),
ST (start-up sense), VTOP (output PMOS drain = ladder top), T0..T31 (ladder taps), TB0..TB4 (inverted bits).
"""
from __future__ import annotations

import math

from blockade import pdk
from blockade.bandgap.params import CODES, BandgapParams
from blockade.spice import Subckt, fmt

BITS = 5
PORTS = ["VDD", "VSS", "VREF"] + [f"TRIM{k}" for k in range(BITS)]

RES_MODEL = {0.35: "sky130_fd_pr__res_xhigh_po_0p35", 0.69: "sky130_fd_pr__res_xhigh_po_0p69",
             1.41: "sky130_fd_pr__res_xhigh_po_1p41"}


def _string(sc: Subckt, prefix: str, a: str, b: str, lengths: list[float], model: str) -> None:
    """Series resistor segments from a to b (body on VSS)."""
    nodes = [a] + [f"{prefix.lower()}_{k}" for k in range(1, len(lengths))] + [b]
    for k, length in enumerate(lengths):
        sc.res(f"{prefix}{k}", nodes[k], nodes[k + 1], "VSS", model, length)


def bandgap_subckt(p: BandgapParams) -> Subckt:
    sc = Subckt(p.name, PORTS, comment=f"trimmable bandgap {p.name}, blockade-ref\n"
                f"VREF = tap of the output ladder selected by TRIM4..TRIM0; 1.200 V at code {p.mid_code} (typical)")
    rm = RES_MODEL[p.r_w]
    P, N = pdk.PFET_5V, pdk.NFET_5V

    # PMOS mirror: MD diode (driven by MX), M1 -> VA, M2 -> VB, MO -> VTOP, MT -> amplifier tail. Every
    # unit is its own device (a chain of p_series devices with a shared gate when p_series > 1), as drawn:
    # one island per unit under the common gate PG.
    for inst, d, units in mirror_units(p):
        for u in range(units):
            nodes = ["VDD"] + [f"{inst}_{u}_s{k}" for k in range(1, p.p_series)] + [d]
            for k in range(p.p_series):
                name = f"{inst}_{u}" if p.p_series == 1 else f"{inst}_{u}_{k}"
                sc.mos(name, nodes[k + 1], "PG", nodes[k], "VDD", P, p.p_w, p.p_l, 1)

    # Core: Q1 at VA; R1 + Q2 (pnp_n devices) at VB; R3 from VA and from VB to VSS.
    # Q2 as pnp_n devices, as drawn: each draws its own mismatch in a Monte Carlo run (one instance with
    # m = pnp_n draws one error for all of them, as large as Q1's)
    sc.raw(f"XQ1 VSS VSS VA {pdk.PNP_W3P40} m=1")
    for k in range(p.pnp_n):
        sc.raw(f"XQ2_{k} VSS VSS QB {pdk.PNP_W3P40} m=1")
    # dummies: the ring of PNPs around the array, one dummy segment at each end of each resistor array
    sc.raw(f"XQD VSS VSS VSS {pdk.PNP_W3P40} m={pnp_side(p) ** 2 - p.pnp_n - 1}")
    for k in range(2):
        sc.res(f"RDC{k}", "VSS", "VSS", "VSS", rm, p.r3_l)
        sc.res(f"RDT{k}", "VSS", "VSS", "VSS", rm, p.trim_coarse_l)
    for j in range(p.r1_par):
        _string(sc, f"R1{'ABCD'[j]}_", "VB", "QB", [p.r1_l] * p.r1_n, rm)
    _string(sc, "R3A_", "VA", "VSS", [p.r3_l] * p.r3_n, rm)
    _string(sc, "R3B_", "VB", "VSS", [p.r3_l] * p.r3_n, rm)

    # Amplifier: PMOS pair (MA on VA, MB on VB; own n-well on TAIL so the well does not couple VDD into NG),
    # NMOS mirror load (diode on MA's side), output NG.
    sc.mos("MA", "NA", "VA", "TAIL", "TAIL", P, p.amp_in_w, p.amp_in_l, p.amp_in_nf)
    sc.mos("MB", "NG", "VB", "TAIL", "TAIL", P, p.amp_in_w, p.amp_in_l, p.amp_in_nf)
    sc.mos("MLA", "NA", "NA", "VSS", "VSS", N, p.amp_load_w, p.amp_load_l, p.amp_load_nf)
    sc.mos("MLB", "NG", "NA", "VSS", "VSS", N, p.amp_load_w, p.amp_load_l, p.amp_load_nf)
    # Second stage; compensation: MIM capacitors from NG to VSS.
    sc.mos("MX", "PG", "NG", "VSS", "VSS", N, p.mx_w, p.mx_l, 1)
    for k in range(p.cc_n):
        sc.raw(f"XCC{k} NG VSS {pdk.CAP_MIM_M3} w={fmt(p.cc_w)} l={fmt(p.cc_l)} m=1")

    # Start-up: MSW weak pull-up of ST; MSS (gate on the ladder top) pulls ST low once the core runs;
    # until then MSK (gate ST, source NG) charges the amplifier output, which turns MX and the mirrors on.
    # The PNP-off state of a Banba core leaves VTOP near Vbe, below the release threshold of MSS.
    pulls = ["VDD"] + [f"SW{k}" for k in range(1, p.su_pull_n)] + ["ST"]
    for k in range(p.su_pull_n):
        sc.mos(f"MSW{k}", pulls[k + 1], "VSS", pulls[k], "VDD", P, p.su_pull_w, p.su_pull_l, 1)
    sc.mos("MSS", "ST", "VTOP", "VSS", "VSS", N, p.su_sense_w, p.su_sense_l, 1)
    sc.mos("MSK", "VDD", "ST", "NG", "VSS", N, p.su_kick_w, p.su_kick_l, 1)

    # Output ladder: VTOP = T31 ... T0, then the bottom resistor to VSS.
    steps = p.step_lengths()
    for k in range(CODES - 2, -1, -1):
        sc.res(f"RT{k}", f"T{k + 1}" if k + 1 < CODES - 1 else "VTOP", f"T{k}", "VSS", rm, steps[k])
    bottom = [p.rout_l] * p.rout_n + ([p.rout_extra_l] if p.rout_extra_l > 0 else [])
    _string(sc, "RB_", "T0", "VSS", bottom, rm)

    # Trim inputs: one inverter per bit gives the complement.
    for b in range(BITS):
        sc.mos(f"MIN{b}", f"TB{b}", f"TRIM{b}", "VSS", "VSS", N, p.inv_wn, p.inv_l, 2)
        sc.mos(f"MIP{b}", f"TB{b}", f"TRIM{b}", "VDD", "VDD", P, p.inv_wp, p.inv_l, 2)

    # Binary NMOS switch tree: level b picks between the two halves selected by bit b (LSB first).
    level = [f"T{k}" if k < CODES - 1 else "VTOP" for k in range(CODES)]
    for b in range(BITS):
        nxt = []
        for i in range(len(level) // 2):
            out = "VREF" if len(level) == 2 else f"S{b}_{i}"
            sc.mos(f"MS{b}_{i}L", level[2 * i], f"TB{b}", out, "VSS", N, p.sw_w, p.sw_l, 1)
            sc.mos(f"MS{b}_{i}H", level[2 * i + 1], f"TRIM{b}", out, "VSS", N, p.sw_w, p.sw_l, 1)
            nxt.append(out)
        level = nxt
    return sc


def mirror_units(p: BandgapParams) -> list[tuple[str, str, int]]:
    """(instance, drain net, units) of the PMOS mirror devices, all with gate PG."""
    return [("MD", "PG", p.m_core), ("M1", "VA", p.m_core), ("M2", "VB", p.m_core), ("MO", "VTOP", p.m_out),
            ("MT", "TAIL", p.m_tail)]


def pnp_side(p: BandgapParams) -> int:
    """Devices per side of the PNP array: Q1 + Q2 in a square, one ring of dummies around it."""
    return math.isqrt(p.pnp_n + 1) + 2


def write_netlist(p: BandgapParams) -> str:
    return bandgap_subckt(p).text()


def code_bits(code: int) -> list[int]:
    """TRIM0..TRIM4 levels (0/1) of a code, TRIM4 = MSB."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code}: allowed 0 to {CODES - 1}")
    return [(code >> b) & 1 for b in range(BITS)]


__all__ = ["PORTS", "BITS", "bandgap_subckt", "write_netlist", "code_bits", "fmt", "mirror_units", "pnp_side"]
