"""SPICE subcircuit of the trim interface: the LVS reference and the simulation netlist.

Ports: VDD1 VSS1 (1.8 V domain), VDD2 VSS2 (3.3 V domain), D0..D<n-1> (1.8 V register bits),
T0..T<n-1> (3.3 V trim bits, T = D). Per channel k (node names carry the channel number):

1.8 V driver (inverter)       dps<k>: driver PMOS source and n-well, behind the blocking resistor RB
    VDD1 -RB- dps -MDP(g=D)- a -MDN(g=D)- VSS1          a<k>: the wire that crosses the domains
Receiver input                 ar<k> = a<k> through RI (series input resistor)
    GC-PMOS MGP: d=ar s=VDD2 g=gp, gp -RGP- VDD2        GC-NMOS MGN: d=ar s=VSS2 g=gn, gn -RGN- VSS2
3.3 V receiver (source-driven level shifter, no static current in either state)
    M1  (g=ar) pulls x low through the source-pumping resistor RSN (sn -> VSS2)
    MPI (g=ar) in series with P1 (g=y) pulls x high from sp (RSP: VDD2 -> sp)
    P2  (g=x) pulls y high from sp;  M2 (g=vb, source sd -RSD- ar) pulls y low when ar is low
    output inverter MON/MOP: T = not y
Shared: vb from a stack of diode-connected PMOS between VDD2 and VSS2 (gate only: no DC load);
the bidirectional diode string between VSS1 and VSS2.

Why the level shifter is built so (hand analysis): the receiver sees one wire at 0 or VDD1
(1.62..1.98 V) and must give 0/VDD2 (3.0..3.6 V). An inverter on that wire has its PMOS at
Vgs = VDD1 - VDD2 <= -1.0 V (on) when the input is high. M2's gate sits at vb, between its Vth
(so it conducts with its source at 0 V) and VDD1min + Vth (so it is off with its source at VDD1):
it gives the complement without a second wire and without a low supply in the 3.3 V domain; vb
only feeds gates, so its generator can run on nanoamps. MPI opens the x pull-up only when the input
is low; in each static state one device of every VDD2-to-VSS2 path is off.
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade import pdk
from blockade.spice import Subckt, fmt
from blockade.trim_if.params import TrimIfParams

SD_EXT = 0.5  # um of source/drain diffusion beyond the gate, for the junction area/perimeter


def ports(p: TrimIfParams) -> list[str]:
    n = range(p.channels)
    return ["VDD1", "VSS1", "VDD2", "VSS2", *[f"D{k}" for k in n], *[f"T{k}" for k in n]]


def res_model(kind: str) -> str:
    return "sky130_fd_pr__res_" + kind


def diode_model(kind: str) -> str:
    return "sky130_fd_pr__diode_" + kind


# Receiver transistors: every device of the 3.3 V side of a channel (instance prefix, role).
RX_DEVICES = {
    "M1": ("n", "input NMOS (gate on the receiver input)"),
    "MPI": ("p", "input PMOS (gate on the receiver input)"),
    "P1": ("p", "cross-coupled PMOS (x side)"),
    "P2": ("p", "cross-coupled PMOS (y side)"),
    "M2": ("n", "source-driven NMOS (source on the receiver input via RSD)"),
    "MON": ("n", "output inverter NMOS"),
    "MOP": ("p", "output inverter PMOS"),
    "MGP": ("p", "GC-PMOS secondary clamp"),
    "MGN": ("n", "GC-NMOS secondary clamp"),
}


@dataclass(frozen=True)
class RxDevice:
    """A transistor of the 3.3 V side of channel k: instance prefix, terminals, size, role."""

    inst: str
    kind: str           # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    role: str


def receiver_devices(p: TrimIfParams, k: int) -> list[RxDevice]:
    """Every transistor of channel k on the 3.3 V side (receiver and secondary clamps), with the
    subckt's own node names (ports by port name). The stress benches read terminals from here."""
    ar, x, y, pm, sd, sn, sp, T = (f"ar{k}", f"x{k}", f"y{k}", f"pm{k}", f"sd{k}", f"sn{k}", f"sp{k}",
                                   f"T{k}")
    out = [
        RxDevice("MGP", "p", ar, f"gp{k}", "VDD2", "VDD2", p.gc_wp, p.gc_l, p.gc_fingers, RX_DEVICES["MGP"][1]),
        RxDevice("MGN", "n", ar, f"gn{k}", "VSS2", "VSS2", p.gc_wn, p.gc_l, p.gc_fingers, RX_DEVICES["MGN"][1]),
        RxDevice("M1", "n", x, ar, sn, "VSS2", p.rx_wn_in, p.l, 1, RX_DEVICES["M1"][1]),
        RxDevice("MPI", "p", pm, ar, sp, "VDD2", p.rx_wp_in, p.l, 1, RX_DEVICES["MPI"][1]),
        RxDevice("P1", "p", x, y, pm, "VDD2", p.rx_wp_x, p.rx_lp_x, 1, RX_DEVICES["P1"][1]),
        RxDevice("P2", "p", y, x, sp, "VDD2", p.rx_wp_x, p.rx_lp_x, 1, RX_DEVICES["P2"][1]),
        RxDevice("M2", "n", y, "vb", sd, "VSS2", p.rx_wn_sd, p.l, 1, RX_DEVICES["M2"][1]),
        RxDevice("MON", "n", T, y, "VSS2", "VSS2", p.rx_wn_out, p.l, 1, RX_DEVICES["MON"][1]),
        RxDevice("MOP", "p", T, y, "VDD2", "VDD2", p.rx_wp_out, p.l, 1, RX_DEVICES["MOP"][1]),
    ]
    if p.fault_no_gc_nmos:
        out = [d for d in out if d.inst != "MGN"]
    return out


def _place(sc: "_Cell", d: RxDevice, k: int) -> None:
    model = pdk.NFET_5V if d.kind == "n" else pdk.PFET_5V
    sc.mosj(f"{d.inst}_{k}", d.d, d.g, d.s, d.b, model, d.w, d.l, d.nf)


class _Cell(Subckt):
    def mosj(self, inst: str, d: str, g: str, s: str, b: str, model: str, w: float, l: float,
             nf: int = 1) -> None:
        """A MOSFET with drain/source junction area and perimeter (w total, nf fingers)."""
        a = w * SD_EXT
        pj = 2 * (w + nf * SD_EXT)
        self.lines.append(f"X{inst} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} nf={nf} "
                          f"ad={fmt(a)} as={fmt(a)} pd={fmt(pj)} ps={fmt(pj)} m=1")

    def diode(self, inst: str, anode: str, cathode: str, model: str, area: float, perim: float) -> None:
        self.lines.append(f"X{inst} {anode} {cathode} {model} area={fmt(area)} perim={fmt(perim)}")


def trim_if_subckt(p: TrimIfParams) -> Subckt:
    n5, p5 = pdk.NFET_5V, pdk.PFET_5V
    sc = _Cell(p.name, ports(p), comment=(
        f"{p.channels}-bit cross-domain trim interface {p.name}, blockade-ref"
        + ("\nPLANTED FAULT: GC-NMOS deleted" if p.fault_no_gc_nmos else "")))
    for k in range(p.channels):
        D, T = f"D{k}", f"T{k}"
        a, ar, dps = f"a{k}", f"ar{k}", f"dps{k}"
        sc.raw(f"* channel {k}: driver")
        sc.res(f"RB{k}", "VDD1", dps, "VSS1", res_model(p.r_block_model), p.r_block_l)
        sc.mosj(f"MDP_{k}", a, D, dps, dps, p5, p.drv_wp, p.l)
        sc.mosj(f"MDN_{k}", a, D, "VSS1", "VSS1", n5, p.drv_wn, p.l)
        sc.raw(f"* channel {k}: receiver input and secondary clamps")
        sc.res(f"RI{k}", a, ar, "VSS2", res_model(p.r_in_model), p.r_in_l)
        devs = {d.inst: d for d in receiver_devices(p, k)}
        for inst in ("MGP", "MGN"):
            if inst in devs:
                _place(sc, devs[inst], k)
        sc.res(f"RGP{k}", f"gp{k}", "VDD2", "VSS2", res_model(p.r_gate_model), p.r_gate_l)
        if "MGN" in devs:
            sc.res(f"RGN{k}", f"gn{k}", "VSS2", "VSS2", res_model(p.r_gate_model), p.r_gate_l)
        sc.raw(f"* channel {k}: receiver (source-driven level shifter) with source pumping")
        sc.res(f"RSN{k}", f"sn{k}", "VSS2", "VSS2", res_model(p.r_spn_model), p.r_spn_l)
        sc.res(f"RSP{k}", "VDD2", f"sp{k}", "VSS2", res_model(p.r_spp_model), p.r_spp_l)
        for inst in ("M1", "MPI", "P1", "P2", "M2"):
            _place(sc, devs[inst], k)
        sc.res(f"RSD{k}", f"sd{k}", f"ar{k}", "VSS2", res_model(p.r_sd_model), p.r_sd_l)
        for inst in ("MON", "MOP"):
            _place(sc, devs[inst], k)
    sc.raw("* gate bias of the source-driven NMOS: diode-connected PMOS stack, tap vb")
    nodes = ["VDD2"] + [f"bs{i}" for i in range(1, p.bias_stack)] + ["VSS2"]
    tap = p.bias_stack - p.bias_tap
    nodes[tap] = "vb"
    for i in range(p.bias_stack):
        sc.mosj(f"MB{i}", nodes[i + 1], nodes[i + 1], nodes[i], nodes[i], p5, p.bias_w, p.bias_l)
    sc.mosj("MBC", "VSS2", "vb", "VSS2", "VSS2", n5, p.bias_cap_w, p.bias_cap_l)
    sc.raw("* bidirectional diode string between the grounds")
    dm = diode_model(p.diode_model)
    for direction, (start, end) in (("F", ("VSS1", "VSS2")), ("R", ("VSS2", "VSS1"))):
        chain = [start] + [f"dg{direction}{i}" for i in range(1, p.diode_n)] + [end]
        for i in range(p.diode_n):
            sc.diode(f"D{direction}{i}", chain[i], chain[i + 1], dm, p.diode_area, p.diode_perim)
    return sc


def write_netlist(p: TrimIfParams) -> str:
    return trim_if_subckt(p).text()
