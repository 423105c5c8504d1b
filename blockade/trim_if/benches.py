"""ngspice benches of the trim interface: function, static current and the two-domain ESD stress model.

* function: every channel, both levels and both edges, at both ends of each supply (4 instances in
  one transient, one deck per corner): rx_function (1 = every level right) and rx_delay (worst
  D-to-T 50 % delay), each instance's T loaded by a bandgap (its TRIM inputs, the real load).
* static: DC supply current of each domain with every bit at 0 and at 1, at the row's temperatures
  (rx_static_current_3v3, rx_static_current_1v8: whole-block domain current / channels, so the shared
  vb bias and the diode pair are charged to the channels).
* powerup: both supplies ramped from 0 together (1 us, and in the full form 1 ms), to both ends of
  each supply, D held by a register on VDD1 (even bits 0, odd bits VDD1), every T on one switch
  gate: rx_powerup, the time from both supplies inside their operating ranges until every T equals D
  and stays so (the odd bits need vb up: M2 pulls their y low). One deck per ramp, the four supply
  cases side by side.
* stress: the whole ESD network of both domains (the real clamp_1v8 and clamp_3v3 netlists from
  blockade.clamp, the block with its diode pair, the substrate resistance between the grounds of
  hand analysis s. 3, pad-to-rail parasitics, the register driving D, a switch gate on every T).
  One deck per event, at the stress_level row's temperature for each process corner: VDD1-to-VSS2
  and VDD1-to-VDD2 (stressed pin vs grounded pin, the other supply pins floating, as JS-001 tests
  supply-pin pairs), HBM and TLP, both polarities; and the ND mode with the MM model: VSS1 zapped
  negative with VDD1 and VDD2 grounded together (the paper's test board shorts the VDDs). The full
  form adds VDD1-to-VDD2 HBM at the low substrate resistance. Peak |Vgs|, |Vgd|, |Vgb| of every
  3.3 V-side transistor of every channel against the 5 V gate rating (the shared vb bias: its gate
  against both rails, in the note); the note names the event,
  the device and the peak currents of each path.

The stress benches probe internal nodes by the subckt's own names (<inst>.ar0, ...); an extracted
netlist must keep those labels (the layout labels every channel node it names).
"""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from blockade import pdk
from blockade.bandgap.netlist import BITS
from blockade.bandgap.netlist import write_netlist as bandgap_netlist
from blockade.bandgap.params import BandgapParams
from blockade.clamp.benches import Corner, _eng, parse_corner
from blockade.clamp.netlist import write_netlist as clamp_netlist
from blockade.clamp.params import ClampParams, default_1v8
from blockade.report import Measurement
from blockade.runners import ToolError
from blockade.runners.ngspice import bench_netlist, lib_include, run_deck
from blockade.spec import Spec, load_spec
from blockade.spice import fmt
from blockade.stress import Stress, mm_level, spec_stresses, stress_temperature
from blockade.trim_if.netlist import Mos, ports, receiver_devices, write_netlist
from blockade.trim_if.params import TrimIfParams

BLOCK = "trim_if"
BENCHES = ("function", "static", "powerup", "stress")
QUICK_CORNERS = ["tt", "ss", "ff"]          # tt/27 C, slow at -40 C, fast at 125 C (stress: each at 27 C)
FULL_CORNERS = ["tt", "ff", "ss", "fast_n_slow_p", "slow_n_fast_p", "tt/125", "tt/-40"]


def default_corners(quick: bool) -> list[str]:
    """The trim interface's corners when the sign-off names none."""
    return list(QUICK_CORNERS if quick else FULL_CORNERS)

# Function transient: bit edges of 1 ns; even bits 0 -> 1 -> 0, odd bits 1 -> 0 -> 1.
EDGE = 1e-9
T_EDGE1 = 60e-9             # levels are sampled 5 ns before each edge; the delays are 3-6 ns
T_EDGE2 = 120e-9
T_STOP = 180e-9
LEVEL_OK = 0.1          # a level is right within 10 % of the 3.3 V rail
# Load of each T in the function bench: the bandgap itself (its TRIM<k> input: the bit's inverter
# and every switch gate of its level of the tree, 16 on TRIM0), default BandgapParams, on VDD2.
# A T beyond the bandgap's bits, and the static and stress benches (no DC gate current, and the
# stress model keeps the 3.3 V side small), take the gate of one switch (nfet_g5v0d10v5, W/L below).
LOAD_W, LOAD_L = 2.0, 0.5
BANDGAP_CELL = "bandgap"

# Power-up: supply ramp times (as the bandgap's startup row), and the window simulated after both
# supplies are in range: twice the row's limit, so a T that never settles reports inf. The quick form
# runs the 1 us ramp only: the bias has the least time there (with the 1 ms ramp every T was right
# before the supplies were in range, at tt, ss -40 C and ff 125 C, both views: hand analysis s. 3.4).
POWERUP_RAMPS = (1e-6, 1e-3)
POWERUP_RAMPS_QUICK = (1e-6,)
POWERUP_WINDOW_X = 2.0

# Stress bench model (bench elements, not part of the block); reasons in docs/hand-analysis.md s. 3.
R_PAD = 1.0             # ohm, bond pad to rail bus (metal), each supply pin. No series inductance:
                        # 1 nH gives 1 nH * 1.33 A / 10 ns = 0.13 V, and its LC ring with C_PAD
                        # stalled the ngspice time step (measured).
R_SENSE = 1e-3          # ohm, current-sense resistors (0 V sources in series stalled the time step)
C_PAD = 1e-12           # F, pad to substrate (local ground)
R_FLOAT = 1e9           # ohm, a floating pin's leakage to the tester ground (keeps DC defined)
R_REG = 10e3            # ohm, output resistance of the unpowered register driving D
# Substrate between the two grounds' tap rings (hand analysis s. 3 and the rx_vgs_stress row: 200 ohm,
# high next to the diode pair so the ESD current takes the diodes; 20 ohm as the sensitivity run).
R_SUB = 200.0
R_SUB_SENSITIVITY = 20.0

# (event key, stressed pad, grounded pads, description)
CONFIGS = {
    "vdd1_vss2": ("VDD1", ("VSS2",), "VDD1 zapped, VSS2 grounded, VSS1 and VDD2 floating"),
    "vdd1_vdd2": ("VDD1", ("VDD2",), "VDD1 zapped, VDD2 grounded, VSS1 and VSS2 floating"),
    "nd": ("VSS1", ("VDD1", "VDD2"), "ND mode: VSS1 zapped negative, VDD1 and VDD2 grounded, VSS2 floating"),
}


# Simulated time after the source's edge starts (the source waits 10 ns first): TLP to the end of its
# flat top (its fall is not part of the 100 ns pulse and stalled the time step); HBM to 100 ns, two
# thirds of a time constant (the receiver voltages follow the current, which peaks at the end of the
# rise); MM over 1.5 ringing periods (the ringing drives both polarities). Measured against windows
# of 140 / 200 / 200 ns: the same peak to 0.1 mV in all 27 events at tt, ss and fastN/slowP.
WINDOWS = {"tlp": 108e-9, "hbm": 100e-9, "mm": 130e-9}
# Integration: with the default tolerances the ND-mode MM event stopped on "timestep too small" and
# crawled past 900 s on the extracted netlist. With a looser abstol/vntol (1e-10 A, 10 uV), charge
# tolerance (1e-12 C) and reltol 3e-3 the peaks moved by at most 1 mV against reltol 1e-3 (measured:
# 4.7757 / 4.7767 V, 3.3233 / 3.3233 V). Gear integration then ran all 36 events of tt, ss, ff and
# fastN/slowP through (600 to 20,000 Newton iterations); trapezoidal was faster on most but stalled
# on the VDD1-VDD2 HBM events at ff. So gear first, with a short time-out (a healthy deck takes well
# under a minute), then trapezoidal, then gear with a looser reltol.
STRESS_OPTIONS = ".option abstol=1e-10 vntol=1e-5 chgtol=1e-12 reltol=3e-3"
STRESS_LADDER = (("method=gear", 180.0), ("method=trap", 600.0), ("method=gear itl4=1000 reltol=5e-3", 600.0))


@dataclass(frozen=True)
class StressEvent:
    config: str
    stress: Stress
    r_sub: float = R_SUB

    @property
    def tag(self) -> str:
        sens = "" if self.r_sub == R_SUB else f"_rsub{self.r_sub:g}"
        return f"{self.config}_{self.stress.tag}{sens}"

    @property
    def label(self) -> str:
        return f"{CONFIGS[self.config][2]}; {self.stress.label}; R_sub {self.r_sub:g} ohm"

    @property
    def window(self) -> float:
        return self.stress.delay + WINDOWS[self.stress.model]


def stress_events(configs: tuple[str, ...] = tuple(CONFIGS), models: tuple[str, ...] = ("hbm", "tlp", "mm"),
                  polarities: tuple[int, ...] = (1, -1), r_sub: float = R_SUB) -> list[StressEvent]:
    """The spec's events: HBM and TLP both polarities on the two supply pairs, and the ND mode (MM,
    negative only) at its level from the stress_level row."""
    out = []
    for c in configs:
        stresses = [Stress("mm", -1, mm_level())] if c == "nd" else spec_stresses()
        out += [StressEvent(c, s, r_sub) for s in stresses if s.model in models and s.polarity in polarities]
    return out


def sensitivity_events() -> list[StressEvent]:
    """VDD1-to-VDD2 with the low substrate resistance (hand analysis s. 3): full form only."""
    return stress_events(("vdd1_vdd2",), ("hbm",), r_sub=R_SUB_SENSITIVITY)


def _supply(spec: Spec, row: str) -> tuple[float, float]:
    r = spec.rows[row]
    return r.lo, r.hi


def _temps(spec: Spec, row: str) -> list[float]:
    cond = spec.rows[row].conditions
    m = re.search(r"((?:-?\d+(?:\.\d+)?\s*(?:,|and)\s*)*-?\d+(?:\.\d+)?)\s*C\b", cond)
    if not m:
        raise ValueError(f"{row} conditions name no temperatures: {cond!r}")
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", m.group(1))]


def _head(title: str, corner: Corner, includes: list[Path]) -> list[str]:
    return [f"* {title}", lib_include(corner.section), *[f'.include "{i}"' for i in includes], ""]


def _inst(p: TrimIfParams, name: str, rails: dict[str, str], d: list[str], t: list[str]) -> str:
    nodes = {**rails, **{f"D{k}": d[k] for k in range(p.channels)}, **{f"T{k}": t[k] for k in range(p.channels)}}
    return f"X{name} {' '.join(nodes[q] for q in ports(p))} {p.name}"


def _loads(tag: str, t: list[str], vss: str) -> list[str]:
    return [f"XL{tag}_{k} {vss} {tk} {vss} {vss} {pdk.NFET_5V} w={fmt(LOAD_W)} l={fmt(LOAD_L)} nf=1"
            for k, tk in enumerate(t)]


# ---------------------------------------------------------------------------------------- function

def function_cases(spec: Spec) -> list[tuple[float, float]]:
    v1lo, v1hi = _supply(spec, "supply_1v8")
    v2lo, v2hi = _supply(spec, "supply_3v3")
    return [(v1, v2) for v1 in (v1lo, v1hi) for v2 in (v2lo, v2hi)]


def _bandgap_load(p: TrimIfParams, tag: str, vdd2: str, t: list[str]) -> list[str]:
    """The bandgap on T0..T4 (its TRIM inputs), any further T on one switch gate."""
    trim = [t[b] if b < p.channels else "0" for b in range(BITS)]
    return [f"XBG{tag} {vdd2} 0 vref{tag} {' '.join(trim)} {BANDGAP_CELL}"] + _loads(tag, t[BITS:], "0")


def function_deck(p: TrimIfParams, include: Path, corner: Corner, cases: list[tuple[float, float]],
                  bandgap: Path) -> str:
    lines = _head(f"trim_if {p.name}: function at the supply ends, loaded by the bandgap, {corner.section}",
                  corner, [include, bandgap])
    for i, (v1, v2) in enumerate(cases):
        rails = {"VDD1": f"vdd1_{i}", "VSS1": "0", "VDD2": f"vdd2_{i}", "VSS2": "0"}
        lines += [f"V1_{i} vdd1_{i} 0 {fmt(v1)}", f"V2_{i} vdd2_{i} 0 {fmt(v2)}"]
        d = [f"d{i}_{k}" for k in range(p.channels)]
        t = [f"t{i}_{k}" for k in range(p.channels)]
        for k in range(p.channels):
            lo, hi = (0.0, v1) if k % 2 == 0 else (v1, 0.0)
            lines.append(f"VD{i}_{k} {d[k]} 0 PWL(0 {fmt(lo)} {fmt(T_EDGE1)} {fmt(lo)} {fmt(T_EDGE1 + EDGE)} "
                         f"{fmt(hi)} {fmt(T_EDGE2)} {fmt(hi)} {fmt(T_EDGE2 + EDGE)} {fmt(lo)})")
        lines.append(_inst(p, f"F{i}", rails, d, t))
        lines += _bandgap_load(p, f"F{i}", f"vdd2_{i}", t)
    lines += [".control", f"option temp={corner.temp:g}", f"tran 0.1n {fmt(T_STOP)} 0 0.5n"]
    samples = (T_EDGE1 - 5e-9, T_EDGE2 - 5e-9, T_STOP - 5e-9)
    for i, (v1, v2) in enumerate(cases):
        for k in range(p.channels):
            for j, ts in enumerate(samples):
                lines.append(f"meas tran lv{j}_{i}_{k} find v(t{i}_{k}) at={fmt(ts)}")
            first, second = ("rise", "fall") if k % 2 == 0 else ("fall", "rise")
            for j, (edge, t0) in enumerate(((first, T_EDGE1), (second, T_EDGE2))):
                lines.append(f"meas tran dl{j}_{i}_{k} trig v(d{i}_{k}) val={fmt(v1 / 2)} {edge}=1 "
                             f"targ v(t{i}_{k}) val={fmt(v2 / 2)} {edge}=1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def function_expect(p: TrimIfParams, n_cases: int) -> list[str]:
    """The levels; a delay is missing when its T did not switch (rx_function then fails, rx_delay is inf)."""
    return [f"lv{j}_{i}_{k}" for i in range(n_cases) for k in range(p.channels) for j in range(3)]


# ------------------------------------------------------------------------------------------ static

def static_deck(p: TrimIfParams, include: Path, corner: Corner, temps: list[float], v1s: list[float],
                v2: float) -> str:
    """Instances: every bit 0 / every bit 1, at each VDD1 of v1s; VDD2 = v2. Supply currents
    through each domain's VDD source at each temperature."""
    lines = _head(f"trim_if {p.name}: static supply currents, {corner.section}", corner, [include])
    names = []
    for i, v1 in enumerate(v1s):
        for bit in (0, 1):
            tag = f"{i}b{bit}"
            names.append((tag, v1, bit))
            rails = {"VDD1": f"vdd1_{tag}", "VSS1": "0", "VDD2": f"vdd2_{tag}", "VSS2": "0"}
            lines += [f"V1_{tag} vdd1_{tag} 0 {fmt(v1)}", f"V2_{tag} vdd2_{tag} 0 {fmt(v2)}",
                      f"VD_{tag} dd_{tag} 0 {fmt(v1 * bit)}"]
            t = [f"t{tag}_{k}" for k in range(p.channels)]
            lines.append(_inst(p, f"S{tag}", rails, [f"dd_{tag}"] * p.channels, t))
            lines += _loads(f"S{tag}", t, "0")
    lines += [".control"]
    for temp in temps:
        tt = _tkey(temp)
        lines += [f"option temp={temp:g}", "op"]
        for tag, _, _ in names:
            lines += [f"let i1_{tag}_{tt} = -i(v1_{tag})", f"let i2_{tag}_{tt} = -i(v2_{tag})",
                      f"let tl_{tag}_{tt} = v(t{tag}_0)",
                      f"print i1_{tag}_{tt} i2_{tag}_{tt} tl_{tag}_{tt}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tkey(temp: float) -> str:
    return f"{temp:g}".replace("-", "m").replace(".", "p")


# ----------------------------------------------------------------------------------------- powerup

def powerup_in_range(cases: list[tuple[float, float]], v1lo: float, v2lo: float, ramp: float) -> list[float]:
    """Per supply case, the time both linear ramps (0 at t = 0, final at t = ramp) are in range."""
    return [ramp * max(v1lo / v1, v2lo / v2) for v1, v2 in cases]


def powerup_deck(p: TrimIfParams, include: Path, corner: Corner, cases: list[tuple[float, float]],
                 t_in: list[float], ramp: float, window: float) -> str:
    """One instance per supply case, every node from 0 V (uic); per case the last time some T is on
    the wrong side of its band (high: > 90 % of VDD2, low: < 10 %), as 'late<i>', and the level
    check at the end, as 'end<i>' (the number of wrong T there)."""
    lines = _head(f"trim_if {p.name}: power-up, supplies ramped in {_eng(ramp, 's')}, {corner.section}",
                  corner, [include])
    t_stop = max(t_in) + window
    for i, (v1, v2) in enumerate(cases):
        rails = {"VDD1": f"vdd1_{i}", "VSS1": "0", "VDD2": f"vdd2_{i}", "VSS2": "0"}
        lines += [f"V1_{i} vdd1_{i} 0 PWL(0 0 {fmt(ramp)} {fmt(v1)})",
                  f"V2_{i} vdd2_{i} 0 PWL(0 0 {fmt(ramp)} {fmt(v2)})"]
        d = [("0" if k % 2 == 0 else f"vdd1_{i}") for k in range(p.channels)]   # the register's outputs
        t = [f"t{i}_{k}" for k in range(p.channels)]
        lines.append(_inst(p, f"U{i}", rails, d, t))
        lines += _loads(f"U{i}", t, "0")
    lines += [".control", f"option temp={corner.temp:g}",
              # the PWL corners are breakpoints, so the step may grow to t_stop / 500 once the ramp is over
              f"tran {fmt(ramp / 100)} {fmt(t_stop)} 0 {fmt(t_stop / 500)} uic"]
    for i in range(len(cases)):
        wrong = [f"(v(t{i}_{k}) lt 0.9 * v(vdd2_{i}))" if k % 2 else f"(v(t{i}_{k}) gt 0.1 * v(vdd2_{i}))"
                 for k in range(p.channels)]
        lines += [f"let bad{i} = {' + '.join(wrong)}",
                  f"let late{i} = vecmax(time * (bad{i} gt 0))",
                  f"let end{i} = bad{i}[length(bad{i}) - 1]", f"print late{i} end{i}"]
    lines += ["let t_last = vecmax(time)", "print t_last", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def powerup_settle(late: float, wrong_at_end: float, t_in: float, t_last: float, window: float) -> float:
    """Time from the supplies in range until every T is right for good; inf when some T is still wrong
    at the end of the window (or ngspice stopped short of it)."""
    if wrong_at_end > 0 or t_last < t_in + 0.99 * window:
        return math.inf
    return max(0.0, late - t_in)


# ------------------------------------------------------------------------------------------ stress

def judged_devices(p: TrimIfParams) -> list[Mos]:
    """The transistors the stress rows judge: every channel's receiver and secondary clamps. The
    shared vb bias is reported in the note by its gate against the rails (|vb - VDD2|, |vb - VSS2|):
    the inner nodes of its series PMOS swung to -22 V in the model when vb fell 5 V in 10 ns (a
    quasi-static charge-partition artifact of a 20 um channel on a node of a few fF; hand analysis
    s. 3.4), so their readings would judge the model, not the oxide."""
    return [dv for k in range(p.channels) for dv in receiver_devices(p, k)]


def stress_circuit(p: TrimIfParams, ev: StressEvent, tag: str = "e") -> tuple[list[str], list[str]]:
    """(netlist lines, .control lines) of one stress event; every node, element and result name
    carries `tag`. (Several events side by side in one deck stopped on "timestep too small" at the
    common 10 ns edge where each alone ran through, and ran no faster: one event per deck.)"""
    c1, c3 = default_1v8(), ClampParams()
    pad, grounded, _ = CONFIGS[ev.config]

    def n(name: str) -> str:
        return f"{name}_{tag}"

    lines = [f"* event {tag}: {ev.label}",
             "* supply pins: pad -- R_PAD -- rail; C_PAD from a VDD pad to its local ground rail"]
    local_gnd = {"VDD1": "vss1", "VDD2": "vss2"}
    for pin in ("VDD1", "VSS1", "VDD2", "VSS2"):
        pn, rail = n(f"pad_{pin.lower()}"), n(pin.lower())
        lines.append(f"RP_{pin}_{tag} {pn} {rail} {fmt(R_PAD)}")
        if pin in local_gnd:
            lines.append(f"CP_{pin}_{tag} {pn} {n(local_gnd[pin])} {fmt(C_PAD)}")
        if pin in grounded:
            lines.append(f"VG_{pin}_{tag} {pn} 0 0")
        elif pin != pad:
            lines.append(f"RF_{pin}_{tag} {pn} 0 {fmt(R_FLOAT)}")
    lines += [ev.stress.spice(n(f"pad_{pad.lower()}"), "0", tag=tag),
              "* power-rail clamps of both domains (blockade.clamp netlists), current sensed at VDD",
              f"RSC1_{tag} {n('vdd1')} {n('c1v')} {fmt(R_SENSE)}", f"XC1_{tag} {n('c1v')} {n('vss1')} {c1.name}",
              f"RSC2_{tag} {n('vdd2')} {n('c2v')} {fmt(R_SENSE)}", f"XC2_{tag} {n('c2v')} {n('vss2')} {c3.name}",
              "* substrate between the ground tap rings",
              f"RSR_{tag} {n('vss1')} {n('sub1')} {fmt(R_SENSE)}", f"RSUB_{tag} {n('sub1')} {n('vss2')} {fmt(ev.r_sub)}",
              "* the block; its VSS1 port current sensed (diode pair + drivers)",
              f"RSB1_{tag} {n('vss1')} {n('b_vss1')} {fmt(R_SENSE)}"]
    rails = {"VDD1": n("vdd1"), "VSS1": n("b_vss1"), "VDD2": n("vdd2"), "VSS2": n("vss2")}
    d = [n(f"d{k}") for k in range(p.channels)]
    t = [n(f"t{k}") for k in range(p.channels)]
    lines.append(_inst(p, f"DUT_{tag}", rails, d, t))
    lines.append("* register outputs (unpowered CMOS): even bits held at VSS1, odd bits at VDD1")
    for k in range(p.channels):
        lines.append(f"RREG{k}_{tag} {d[k]} {n('vss1') if k % 2 == 0 else n('vdd1')} {fmt(R_REG)}")
    lines += _loads(f"S_{tag}", t, n("vss2"))
    node = {"VDD1": n("vdd1"), "VSS1": n("vss1"), "VDD2": n("vdd2"), "VSS2": n("vss2")}
    for k in range(p.channels):
        node[f"T{k}"] = t[k]

    def v(name: str) -> str:
        return f"v({node.get(name, f'xdut_{tag}.{name}')})"

    ctl = []
    for dv in judged_devices(p):
        base = f"{tag}_{dv.inst.lower()}"
        for q, other in (("gs", dv.s), ("gd", dv.d), ("gb", dv.b)):
            ctl.append(f"let v{q}_{base} = vecmax(abs({v(dv.g)} - {v(other)}))")
        ctl.append(f"print vgs_{base} vgd_{base} vgb_{base}")
    for name, vec in (("i_clamp1", f"v({n('vdd1')},{n('c1v')})/{fmt(R_SENSE)}"),
                      ("i_clamp2", f"v({n('vdd2')},{n('c2v')})/{fmt(R_SENSE)}"),
                      ("i_sub", f"v({n('vss1')},{n('sub1')})/{fmt(R_SENSE)}"),
                      ("i_blk_vss1", f"v({n('vss1')},{n('b_vss1')})/{fmt(R_SENSE)}"),
                      ("i_zap", f"i(vstr_{tag})")):
        ctl += [f"let {name}_{tag} = vecmax(abs({vec}))", f"print {name}_{tag}"]
    ctl += [f"let v_vb_vdd2_{tag} = vecmax(abs({v('vb')} - {v('VDD2')}))", f"print v_vb_vdd2_{tag}",
            f"let v_vb_vss2_{tag} = vecmax(abs({v('vb')} - {v('VSS2')}))", f"print v_vb_vss2_{tag}",
            f"let v_vss1_vss2_{tag} = vecmax(abs(v({n('vss1')}) - v({n('vss2')})))", f"print v_vss1_vss2_{tag}",
            f"let v_pad_{tag} = vecmax(abs(v({n('pad_' + pad.lower())})))", f"print v_pad_{tag}"]
    return lines, ctl


def stress_deck(p: TrimIfParams, include: Path, clamps: Path, corner: Corner, ev: StressEvent,
                options: str = "") -> str:
    """One event at the corner's process section and corner.temp (the runner passes the
    stress_level row's temperature)."""
    lines = _head(f"trim_if {p.name}: two-domain stress model, {ev.label}, {corner.section}",
                  corner, [include, clamps])
    el, ctl = stress_circuit(p, ev)
    lines += el
    lines += [f"{STRESS_OPTIONS} {options}".strip(), ".control", f"option temp={corner.temp:g}",
              f"tran 0.1n {fmt(ev.window)} 0 0.5n", *ctl, "let t_last = vecmax(time)", "print t_last",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_expect(p: TrimIfParams) -> list[str]:
    out = ["t_last"]
    for dv in judged_devices(p):
        out += [f"v{q}_e_{dv.inst.lower()}" for q in ("gs", "gd", "gb")]
    return out + [f"{q}_e" for q in ("i_clamp1", "i_clamp2", "i_sub", "i_blk_vss1", "i_zap", "v_vb_vdd2", "v_vb_vss2",
                                      "v_vss1_vss2", "v_pad")]


def run_stress(p: TrimIfParams, include: Path, clamps: Path, corner: Corner, ev: StressEvent,
               run_dir: Path, cell: str) -> tuple[StressEvent, dict[str, float], bool]:
    """One event; when ngspice fails or stops short, again with the next option set of STRESS_LADDER.
    Returns (event, results without the tag, ran through the window)."""
    partial_run = None
    for k, (opts, timeout) in enumerate(STRESS_LADDER):
        name = f"stress_{ev.tag}" + (f"_retry{k}" if k else "")
        try:
            r = run_deck(stress_deck(p, include, clamps, corner, ev, opts), run_dir, name, cell, stress_expect(p),
                         timeout=timeout)
        except ToolError:
            continue
        partial_run = r.measurements
        if r["t_last"] >= 0.99 * ev.window:
            break
    if partial_run is None:
        raise ToolError("ngspice", cell, run_dir, f"stress event {ev.tag} ({corner.section}) gave no result with "
                        f"any option set of {STRESS_LADDER}")
    m = {k.replace("_e_", "_", 1) if "_e_" in k else k.removesuffix("_e"): v for k, v in partial_run.items()}
    return ev, m, m["t_last"] >= 0.99 * ev.window


# ------------------------------------------------------------------------------------------- runner

def run_trim_if_benches(p: TrimIfParams, netlist_path: Path | None, view: str, corners: list[str] | None,
                        quick: bool, run_dir: Path, benches: tuple[str, ...] = BENCHES,
                        events: list[StressEvent] | None = None,
                        workers: int | None = None) -> list[Measurement]:
    """Run the trim-interface benches; one Measurement per row, corner (and stress event).

    netlist_path None: the schematic netlist of write_netlist(p). Otherwise an extracted netlist
    holding subckt p.name with the same ports and channel node labels. corners: pdk.CORNERS keys,
    optionally '/<temp>'; None or empty: QUICK_CORNERS or FULL_CORNERS. benches: subset of BENCHES;
    events: stress events to run (default every event of stress_events(), and in the full form the
    low-substrate-resistance sensitivity events too). The quick form's stress on an extracted
    netlist runs at the first corner only (CI budget; the schematic runs every corner, and the full
    form both views at every corner).
    """
    unknown = set(benches) - set(BENCHES)
    if unknown:
        raise ValueError(f"unknown trim_if benches {sorted(unknown)}; allowed {BENCHES}")
    spec = load_spec()
    run_dir, include = bench_netlist(run_dir, p.name, write_netlist(p), netlist_path)
    clamps = run_dir / "clamps.spice"
    clamps.write_text(clamp_netlist(default_1v8()) + clamp_netlist(ClampParams()))
    bandgap = run_dir / "bandgap_load.spice"
    bandgap.write_text(bandgap_netlist(BandgapParams()))
    cs = [parse_corner(c) for c in (corners or (QUICK_CORNERS if quick else FULL_CORNERS))]
    cases = function_cases(spec)
    v1lo, v1hi = _supply(spec, "supply_1v8")
    v2lo, v2hi = _supply(spec, "supply_3v3")
    window = POWERUP_WINDOW_X * spec.rows["rx_powerup"].limit
    temps = sorted(set(_temps(spec, "rx_static_current_3v3")) | set(_temps(spec, "rx_static_current_1v8")))
    evs = events if events is not None else stress_events() + ([] if quick else sensitivity_events())
    t_stress = stress_temperature()
    rating = pdk.RATINGS[pdk.NFET_5V].vgs_max

    tasks, kinds = [], []
    stressed: set[str] = set()
    for c in cs:
        cdir = run_dir / c.key.replace("/", "_") / f"{c.temp:g}C"
        if "function" in benches:     # one deck per supply case: four bandgaps in one deck lost the op
            for i, case in enumerate(cases):
                deck = function_deck(p, include, c, [case], bandgap)
                tasks.append(partial(run_deck, deck, cdir, f"function_{i}", p.name, function_expect(p, 1)))
                kinds.append(("function", c, case))
        if "static" in benches:
            exp = [f"i{d}_{i}b{b}_{_tkey(t)}" for i in range(2) for b in (0, 1) for t in temps for d in (1, 2)]
            deck = static_deck(p, include, c, temps, [v1lo, v1hi], v2hi)
            tasks.append(partial(run_deck, deck, cdir, "static", p.name, exp))
            kinds.append(("static", c, None))
        if "powerup" in benches:
            for ramp in POWERUP_RAMPS_QUICK if quick else POWERUP_RAMPS:
                t_in = powerup_in_range(cases, v1lo, v2lo, ramp)
                deck = powerup_deck(p, include, c, cases, t_in, ramp, window)
                tasks.append(partial(run_deck, deck, cdir, f"powerup_{ramp:g}", p.name,
                                     [f"late{i}" for i in range(len(cases))] + ["t_last"]))
                kinds.append(("powerup", c, (ramp, t_in)))
        short_stress = quick and netlist_path is not None and c.section != cs[0].section
        if "stress" in benches and c.section not in stressed and not short_stress:
            stressed.add(c.section)          # ESD stress at its own temperature: once per process corner
            cs_t = Corner(c.key, c.section, c.name, t_stress)
            sdir = run_dir / c.key.replace("/", "_") / f"{t_stress:g}C"
            for ev in evs:
                tasks.append(partial(run_stress, p, include, clamps, cs_t, ev, sdir, p.name))
                kinds.append(("stress", cs_t, None))
    # the cores this process may use (taskset in CI), not the machine's
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(t) for t in tasks]
        results = [f.result() for f in futures]

    out: list[Measurement] = []

    def M(row: str, corner: str, value: float, note: str) -> None:
        out.append(Measurement(BLOCK, row, corner, view, float(value), p.name, note))

    for (kind, c, case), r in zip(kinds, results):
        if kind == "stress":
            _stress_rows(p, M, c, *r, rating)
            continue
        m = r.measurements
        if kind == "function":
            v1, v2 = case
            bad, worst, wname = [], 0.0, ""
            for k in range(p.channels):
                expect = [0, 1, 0] if k % 2 == 0 else [1, 0, 1]
                for j, e in enumerate(expect):
                    lv = m[f"lv{j}_0_{k}"]
                    ok = lv > (1 - LEVEL_OK) * v2 if e else lv < LEVEL_OK * v2
                    if not ok:
                        bad.append(f"T{k} = {lv:.3g} V, expected {e}")
                for j in range(2):
                    dl = m.get(f"dl{j}_0_{k}", math.inf)     # no crossing: T did not switch
                    if dl > worst:
                        worst, wname = dl, f"T{k} edge {j + 1}"
            label = f"{c.name}/{c.temp:g}C/VDD1={v1:g}V,VDD2={v2:g}V"
            M("rx_function", label, 0.0 if bad else 1.0,
              f"{p.channels} channels x 2 edges x 3 levels; " + ("; ".join(bad) if bad else "every level right"
                                                               f" (within {LEVEL_OK:.0%} of the rail)"))
            M("rx_delay", label, worst, f"worst D-to-T 50 % delay ({wname}), load: the bandgap's TRIM inputs "
              f"(default bandgap parameters, on VDD2)")
        elif kind == "powerup":
            ramp, t_in = case
            for i, (v1, v2) in enumerate(cases):
                settle = powerup_settle(m[f"late{i}"], m.get(f"end{i}", 1.0), t_in[i], m["t_last"], window)
                M("rx_powerup", f"{c.name}/{c.temp:g}C/VDD1={v1:g}V,VDD2={v2:g}V,ramp {_eng(ramp, 's')}", settle,
                  f"both supplies 0 -> VDD1, VDD2 in {_eng(ramp, 's')}, in range at {_eng(t_in[i], 's')}; D even "
                  f"bits 0, odd bits VDD1; time until every T equals D for good (last wrong at "
                  f"{_eng(m[f'late{i}'], 's')} from the ramp's start)" +
                  ("" if math.isfinite(settle) else f": some T still wrong {_eng(window, 's')} after"))
        elif kind == "static":
            for t in temps:
                for dom, row in ((1, "rx_static_current_1v8"), (2, "rx_static_current_3v3")):
                    vals = []
                    for i, v1 in enumerate((v1lo, v1hi)):
                        for b in (0, 1):
                            vals.append((abs(m[f"i{dom}_{i}b{b}_{_tkey(t)}"]) / p.channels, v1, b))
                    worst = max(vals)
                    M(row, f"{c.name}/{t:g}C/VDD1={worst[1]:g}V,VDD2={v2hi:g}V", worst[0],
                      f"VDD{dom} DC current of the whole block / {p.channels} channels, worst of bits all 0 / "
                      f"all 1 and VDD1 = {v1lo:g} / {v1hi:g} V (this: bits {worst[2]}, VDD1 {worst[1]:g} V); "
                      f"all: " + ", ".join(f"{_eng(x, 'A')}" for x, _, _ in vals))
    return out


def _stress_rows(p: TrimIfParams, M, c: Corner, ev: StressEvent, m: dict[str, float], done: bool,
                 rating: float) -> None:
    """rx_vgs_stress and rx_vgd_vgb_stress of one event: the worst device, the path currents."""
    for q, row in (("gs", "rx_vgs_stress"), ("gd", "rx_vgd_vgb_stress")):
        best = (-1.0, "")
        for dv in judged_devices(p):
            base = dv.inst.lower()
            cand = [(m[f"vgs_{base}"], "Vgs")] if q == "gs" else \
                   [(m[f"vgd_{base}"], "Vgd"), (m[f"vgb_{base}"], "Vgb")]
            for val, what in cand:
                if val > best[0]:
                    best = (val, f"{what} of {dv.inst} ({dv.role})")
        paths = (f"peak currents: zap {_eng(m['i_zap'], 'A')}, clamp_1v8 {_eng(m['i_clamp1'], 'A')}, "
                 f"clamp_3v3 {_eng(m['i_clamp2'], 'A')}, block VSS1 port (diode pair + drivers) "
                 f"{_eng(m['i_blk_vss1'], 'A')}, substrate {_eng(m['i_sub'], 'A')}; vb bias gate peaks "
                 f"|vb-VDD2| {m['v_vb_vdd2']:.3g} V, |vb-VSS2| {m['v_vb_vss2']:.3g} V; |VSS1-VSS2| peak "
                 f"{m['v_vss1_vss2']:.3g} V; pad peak {m['v_pad']:.3g} V")
        value = best[0] if done else float("nan")
        why = "" if done else (f"INCOMPLETE: ngspice stopped at {_eng(m['t_last'], 's')} of "
                               f"{_eng(ev.window, 's')} with every option set; peaks so far: ")
        M(row, f"{c.name}/{c.temp:g}C/unbiased", value,
          f"{ev.label}: {why}peak {best[1]} = {best[0]:.3g} V vs {rating:g} V rating; {paths}")
