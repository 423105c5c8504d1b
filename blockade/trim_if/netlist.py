"""SPICE subcircuit of the trim interface: the LVS reference and the simulation netlist.

Ports: VDD1 VSS1 (1.8 V domain), VDD2 VSS2 (3.3 V domain), D0..D<n-1> (1.8 V register bits),
T0..T<n-1> (3.3 V trim bits, T = D). Per channel k (node names carry the channel number):

1.8 V driver (inverter)       dps<k>: driver PMOS source and n-well, behind the blocking resistor RB
    VDD1 -RB- dps -MDP(g=D)- a -MDN(g=D)- VSS1          a<k>: the wire that crosses the domains
Receiver input                 ar<k> = a<k> through RI (series input resistor)
Secondary clamps (paper Fig. 13), both off in operation, each discharging into a pumped source:
    GC-PMOS MGP: ar -> sn, gate gp -RGP- VDD2, n-well VDD2    (on when ar rises above VDD2 + Vth:
                 VDD1-to-VDD2 positive; with VDD2 floating, its P+/n-well diode lifts VDD2 and
                 the 3.3 V clamp takes the current: VDD1-to-VSS2 positive)
    GC-NMOS MGN: ar -> sp, gate gn -RGN- VSS2, body VSS2       (on when ar falls Vth below VSS2:
                 VDD1-to-VDD2 negative, where VSS2 sits a clamp voltage below the grounded VDD2)
3.3 V receiver (source-driven level shifter, no static current in either state)
    M1  (g=ar) pulls x low through the source-pumping resistor RSN (sn -> VSS2)
    MPI (g=ar, n-well on sp) in series with P1 (g=y) pulls x high from sp (RSP: VDD2 -> sp)
    P2  (g=x) pulls y high from sp;  M2 (g=vb, source sd -RSD- ar) pulls y low when ar is low
    output inverter MON/MOP: T = not y
Shared: vb, the gate voltage of a diode-connected NMOS (MBN) fed by a long diode-connected PMOS from
VDD2 (a current of about 0.1-0.3 uA, so vb is up within microseconds of power-up), M2 its mirror, and
vb's holding capacitor MBC; the bidirectional pw2nd diode pair between VSS1 and VSS2.

Why the level shifter is built so (hand analysis): the receiver sees one wire at 0 or VDD1
(1.62..1.98 V) and must give 0/VDD2 (3.0..3.6 V). An inverter on that wire has its PMOS at
Vgs = VDD1 - VDD2 <= -1.0 V (on) when the input is high. M2's gate sits at vb, between its Vth
(so it conducts with its source at 0 V) and VDD1min + Vth (so it is off with its source at VDD1):
it gives the complement without a second wire and without a low supply in the 3.3 V domain. vb is
MBN's gate-source voltage at the bias current, so M2's threshold tracks process and temperature. MPI opens the x pull-up only when the input
is low; in each static state one device of every VDD2-to-VSS2 path is off.

Source pumping: the clamp current that MGP sinks from ar flows through RSN and lifts sn, M1's
source, so M1's gate-source voltage is only MGP's drop; likewise MGN's current through RSP pulls sp
down under a negative input. MPI sits in an n-well on sp so that its gate-bulk voltage is pumped
with its gate-source voltage (M1's bulk is the substrate: its gate-bulk voltage is ar - VSS2).
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade import pdk
from blockade.layout.diode import DiodeGeometry, diode_geometry
from blockade.spice import Subckt, fmt
from blockade.trim_if.params import TrimIfParams


def ports(p: TrimIfParams) -> list[str]:
    n = range(p.channels)
    return ["VDD1", "VSS1", "VDD2", "VSS2", *[f"D{k}" for k in n], *[f"T{k}" for k in n]]


def res_model(width: float) -> str:
    return f"{pdk.RES_XHIGH_PO}_{width:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Mos:
    """A transistor: instance name, kind ("n"/"p"), terminals, total width, length, fingers, role."""

    inst: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    role: str

    @property
    def model(self) -> str:
        return pdk.NFET_5V if self.kind == "n" else pdk.PFET_5V


@dataclass(frozen=True)
class Res:
    """A res_xhigh_po resistor: instance, ends a and b, body (the substrate region it sits on)."""

    inst: str
    a: str
    b: str
    body: str
    width: float
    length: float
    role: str


def driver_devices(p: TrimIfParams, k: int) -> list[Mos]:
    return [Mos(f"MDP_{k}", "p", f"a{k}", f"D{k}", f"dps{k}", f"dps{k}", p.drv_wp, p.l, 1, "driver PMOS"),
            Mos(f"MDN_{k}", "n", f"a{k}", f"D{k}", "VSS1", "VSS1", p.drv_wn, p.l, 1, "driver NMOS")]


def receiver_devices(p: TrimIfParams, k: int) -> list[Mos]:
    """Every transistor of channel k on the 3.3 V side (secondary clamps and receiver), with the
    subckt's own node names. The stress benches read terminals from here."""
    ar, x, y, pm, sd, sn, sp, T = (f"ar{k}", f"x{k}", f"y{k}", f"pm{k}", f"sd{k}", f"sn{k}", f"sp{k}", f"T{k}")
    out = [
        Mos(f"MGP_{k}", "p", sn, f"gp{k}", ar, "VDD2", p.gc_wp, p.gc_l, p.gc_fingers, "GC-PMOS secondary clamp"),
        Mos(f"MGN_{k}", "n", sp, f"gn{k}", ar, "VSS2", p.gc_wn, p.gc_l, p.gc_fingers, "GC-NMOS secondary clamp"),
        Mos(f"M1_{k}", "n", x, ar, sn, "VSS2", p.rx_wn_in, p.l, 1, "input NMOS (gate on the receiver input)"),
        Mos(f"MPI_{k}", "p", pm, ar, sp, sp, p.rx_wp_in, p.l, 1, "input PMOS (gate on the receiver input)"),
        Mos(f"P1_{k}", "p", x, y, pm, "VDD2", p.rx_wp_x, p.rx_lp_x, 1, "cross-coupled PMOS (x side)"),
        Mos(f"P2_{k}", "p", y, x, sp, "VDD2", p.rx_wp_x, p.rx_lp_x, 1, "cross-coupled PMOS (y side)"),
        Mos(f"M2_{k}", "n", y, "vb", sd, "VSS2", p.rx_wn_sd, p.l, p.rx_nf_sd,
            "source-driven NMOS (source on the receiver input via RSD)"),
        Mos(f"MON_{k}", "n", T, y, "VSS2", "VSS2", p.rx_wn_out, p.l, 1, "output inverter NMOS"),
        Mos(f"MOP_{k}", "p", T, y, "VDD2", "VDD2", p.rx_wp_out, p.l, 1, "output inverter PMOS"),
    ]
    if p.fault_no_gc_nmos:
        out = [d for d in out if not d.inst.startswith("MGN_")]
    return out


def channel_resistors(p: TrimIfParams, k: int) -> list[Res]:
    out = [Res(f"RB{k}", "VDD1", f"dps{k}", "VSS1", p.r_block_w, p.r_block_l, "driver blocking resistor"),
           Res(f"RI{k}", f"a{k}", f"ar{k}", "VSS2", p.r_in_w, p.r_in_l, "receiver series input resistor"),
           Res(f"RGP{k}", f"gp{k}", "VDD2", "VSS2", p.r_gate_w, p.r_gate_l, "GC-PMOS gate resistor"),
           Res(f"RGN{k}", f"gn{k}", "VSS2", "VSS2", p.r_gate_w, p.r_gate_l, "GC-NMOS gate resistor"),
           Res(f"RSN{k}", f"sn{k}", "VSS2", "VSS2", p.r_spn_w, p.r_spn_l, "source pumping, NMOS side"),
           Res(f"RSP{k}", "VDD2", f"sp{k}", "VSS2", p.r_spp_w, p.r_spp_l, "source pumping, PMOS side"),
           Res(f"RSD{k}", f"sd{k}", f"ar{k}", "VSS2", p.r_sd_w, p.r_sd_l, "M2 source resistor")]
    if p.fault_no_gc_nmos:
        out = [r for r in out if not r.inst.startswith("RGN")]
    return out


def bias_devices(p: TrimIfParams) -> list[Mos]:
    """vb: the series PMOS MBP<i> (gates on vb, N-well on VDD2) feed their current into the diode
    NMOS MBN; then vb's holding capacitor."""
    nodes = ["VDD2"] + [f"bs{i}" for i in range(1, p.bias_src_n)] + ["vb"]
    out = [Mos(f"MBP{i}", "p", nodes[i + 1], "vb", nodes[i], "VDD2", p.bias_wp, p.bias_lp, 1,
               "vb current source PMOS") for i in range(p.bias_src_n)]
    # One diode device: two in series (a longer diode, vb 80 mV higher) made the block's operating
    # point fail to converge at ff 125 C (measured, ngspice 45).
    out.append(Mos("MBN", "n", "vb", "vb", "VSS2", "VSS2", p.bias_wn, p.bias_ln, 1, "vb diode NMOS (M2 mirrors it)"))
    out.append(Mos("MBC", "n", "VSS2", "vb", "VSS2", "VSS2", p.bias_cap_w, p.bias_cap_l, 1, "vb holding capacitor"))
    return out


def diode(p: TrimIfParams) -> DiodeGeometry:
    """Geometry of each diode of the pair (the layout draws it, the netlist writes its area/perim)."""
    return diode_geometry(p.diode_fingers, p.diode_finger_w, p.diode_finger_l)


# (instance, anode, cathode): each pw2nd diode's anode is the substrate region it sits in.
DIODES = (("DF", "VSS1", "VSS2"), ("DR", "VSS2", "VSS1"))


def trim_if_subckt(p: TrimIfParams) -> Subckt:
    sc = Subckt(p.name, ports(p), comment=(
        f"{p.channels}-bit cross-domain trim interface {p.name}, blockade-ref"
        + ("\nPLANTED FAULT: GC-NMOS deleted" if p.fault_no_gc_nmos else "")))

    def mos(m: Mos) -> None:
        sc.mos(m.inst, m.d, m.g, m.s, m.b, m.model, m.w, m.l, m.nf)

    def res(r: Res) -> None:
        sc.res(r.inst, r.a, r.b, r.body, res_model(r.width), r.length)

    for k in range(p.channels):
        sc.raw(f"* channel {k}")
        for m in driver_devices(p, k) + receiver_devices(p, k):
            mos(m)
        for r in channel_resistors(p, k):
            res(r)
    sc.raw("* gate bias of the source-driven NMOS: PMOS current source into the diode NMOS, holding capacitor")
    for m in bias_devices(p):
        mos(m)
    sc.raw("* bidirectional diode pair between the grounds")
    g = diode(p)
    for inst, anode, cathode in DIODES:
        sc.raw(f"X{inst} {anode} {cathode} {pdk.DIODE_PW2ND_5V} area={fmt(g.area)} perim={fmt(g.perim)}")
    return sc


def write_netlist(p: TrimIfParams) -> str:
    return trim_if_subckt(p).text()
