"""ngspice benches of the trim interface: function, static current and the two-domain ESD stress model.

* function: every channel, both levels and both edges, at both ends of each supply (4 instances in
  one transient, one deck per corner): rx_function (1 = every level right) and rx_delay (worst
  D-to-T 50 % delay, loaded by one bandgap switch gate).
* static: DC supply current of each domain with every bit at 0 and at 1, at the row's temperatures
  (rx_static_current_3v3, rx_static_current_1v8: whole-block domain current / channels, so the shared
  bias stack and the diode string are charged to the channels).
* stress: the whole ESD network of both domains (the real clamp_1v8 and clamp_3v3 netlists from
  blockade.clamp, the block with its diode string, a substrate resistance between the grounds,
  pad-to-rail parasitics, the register driving D, a switch gate on every T). One deck per event:
  VDD1-to-VSS2 and VDD1-to-VDD2 (stressed pin vs grounded pin, the other supply pins floating, as
  JS-001 tests supply-pin pairs), HBM and TLP, both polarities; and the ND mode: VSS1 zapped negative
  with VDD1 and VDD2 grounded together (the paper's test board shorts the VDDs). Peak |Vgs|, |Vgd|,
  |Vgb| of every 3.3 V-side transistor of every channel against the 5 V gate rating; the note names
  the event, the device and the peak currents of each path.

The stress benches probe internal nodes by the subckt's own names (<inst>.ar0, ...); an extracted
netlist must keep those labels (the layout labels every channel node it names).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from blockade import pdk
from blockade.clamp.benches import Corner, _eng, parse_corner
from blockade.clamp.netlist import write_netlist as clamp_netlist
from blockade.clamp.params import ClampParams, default_1v8
from blockade.report import Measurement
from blockade.runners.ngspice import bench_netlist, lib_include, run_many
from blockade.spec import Spec, load_spec
from blockade.spice import fmt
from blockade.stress import Stress, spec_stresses
from blockade.trim_if.netlist import SD_EXT, ports, receiver_devices, write_netlist
from blockade.trim_if.params import TrimIfParams

BLOCK = "trim_if"
BENCHES = ("function", "static", "stress")
QUICK_CORNERS = ["tt", "fast_n_slow_p", "ss"]          # tt/27 C, fast N at 125 C, slow at -40 C
FULL_CORNERS = ["tt", "ff", "ss", "fast_n_slow_p", "slow_n_fast_p", "tt/125", "tt/-40"]

# Function transient: bit edges of 1 ns; even bits 0 -> 1 -> 0, odd bits 1 -> 0 -> 1.
EDGE = 1e-9
T_EDGE1 = 200e-9
T_EDGE2 = 400e-9
T_STOP = 600e-9
LEVEL_OK = 0.1          # a level is right within 10 % of the 3.3 V rail
# Load of each T: the gate of one bandgap trim switch (nfet_g5v0d10v5, W/L below).
LOAD_W, LOAD_L = 2.0, 0.5

# Stress bench model (bench elements, not part of the block); reasons in docs/hand-analysis.md s. 3.
R_PAD = 1.0             # ohm, bond pad to rail bus (metal), each supply pin. No series inductance:
                        # 1 nH gives 1 nH * 1.33 A / 10 ns = 0.13 V, and its LC ring with C_PAD
                        # stalled the ngspice time step (measured).
R_SENSE = 1e-3          # ohm, current-sense resistors (0 V sources in series stalled the time step)
C_PAD = 1e-12           # F, pad to substrate (local ground)
R_FLOAT = 1e9           # ohm, a floating pin's leakage to the tester ground (keeps DC defined)
R_REG = 10e3            # ohm, output resistance of the unpowered register driving D
# Substrate between the two ground tap rings: rho / (2 a) with rho = 10 ohm cm (p-substrate,
# assumed: the kit states none) and a = 50 um equivalent tap radius -> 1 kohm. It parallels the
# diode string (under 0.1 ohm dynamic at 1 A), so the results do not hinge on it.
R_SUB = 1e3
STRESS_WINDOW = 300e-9  # peak current at the end of the 10 ns rise; TLP is over at 130 ns

# (event key, stressed pad, grounded pads, description)
CONFIGS = {
    "vdd1_vss2": ("VDD1", ("VSS2",), "VDD1 zapped, VSS2 grounded, VSS1 and VDD2 floating"),
    "vdd1_vdd2": ("VDD1", ("VDD2",), "VDD1 zapped, VDD2 grounded, VSS1 and VSS2 floating"),
    "nd": ("VSS1", ("VDD1", "VDD2"), "ND mode: VSS1 zapped negative, VDD1 and VDD2 grounded, VSS2 floating"),
}


@dataclass(frozen=True)
class StressEvent:
    config: str
    stress: Stress

    @property
    def tag(self) -> str:
        return f"{self.config}_{self.stress.tag}"

    @property
    def label(self) -> str:
        return f"{CONFIGS[self.config][2]}; {self.stress.label}"


def stress_events(configs: tuple[str, ...] = tuple(CONFIGS), models: tuple[str, ...] = ("hbm", "tlp"),
                  polarities: tuple[int, ...] = (1, -1)) -> list[StressEvent]:
    out = []
    for c in configs:
        for s in spec_stresses():
            if s.model not in models or s.polarity not in polarities:
                continue
            if c == "nd" and s.polarity > 0:
                continue            # ND mode is the negative zap only
            out.append(StressEvent(c, s))
    return out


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


def function_deck(p: TrimIfParams, include: Path, corner: Corner, cases: list[tuple[float, float]]) -> str:
    lines = _head(f"trim_if {p.name}: function at the supply ends, {corner.section}", corner, [include])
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
        lines += _loads(f"F{i}", t, "0")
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
    return [f"{q}{j}_{i}_{k}" for i in range(n_cases) for k in range(p.channels)
            for q, js in (("lv", 3), ("dl", 2)) for j in range(js)]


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


# ------------------------------------------------------------------------------------------ stress

def stress_deck(p: TrimIfParams, include: Path, corner: Corner, ev: StressEvent, body_diodes: bool = True) -> str:
    c1, c3 = default_1v8(), ClampParams()
    pad, grounded, desc = CONFIGS[ev.config]
    lines = _head(f"trim_if {p.name}: two-domain stress model, {ev.label}, {corner.section}",
                  corner, [include])
    lines += ["* supply pins: pad -- R_PAD -- rail; C_PAD from a VDD pad to its local ground rail"]
    local_gnd = {"VDD1": "vss1", "VDD2": "vss2"}
    for pin in ("VDD1", "VSS1", "VDD2", "VSS2"):
        pn, rail = f"pad_{pin.lower()}", pin.lower()
        lines.append(f"RP_{pin} {pn} {rail} {fmt(R_PAD)}")
        if pin in local_gnd:
            lines.append(f"CP_{pin} {pn} {local_gnd[pin]} {fmt(C_PAD)}")
        if pin in grounded:
            lines.append(f"VG_{pin} {pn} 0 0")
        elif pin != pad:
            lines.append(f"RF_{pin} {pn} 0 {fmt(R_FLOAT)}")
    lines += [ev.stress.spice(f"pad_{pad.lower()}", "0", tag="z"),
              "* power-rail clamps of both domains (blockade.clamp netlists), current sensed at VDD",
              f"RSC1 vdd1 c1v {fmt(R_SENSE)}", f"XC1 c1v vss1 {c1.name}",
              f"RSC2 vdd2 c2v {fmt(R_SENSE)}", f"XC2 c2v vss2 {c3.name}"]
    if body_diodes:
        lines.append("* clamp NMOS drain/p-well junctions: the clamp netlist gives no junction area")
        for tag, cp, vss, rail in (("1", c1, "vss1", "c1v"), ("2", c3, "vss2", "c2v")):
            w = cp.clamp_finger_w * cp.clamp_fingers
            area = w * SD_EXT / 2          # drains shared by finger pairs
            perim = w + cp.clamp_fingers * SD_EXT
            lines.append(f"XDB{tag} {vss} {rail} {pdk.DIODE_PW2ND_5V} area={fmt(area)} perim={fmt(perim)}")
    lines += ["* substrate between the ground tap rings",
              f"RSR vss1 sub1 {fmt(R_SENSE)}", f"RSUB sub1 vss2 {fmt(R_SUB)}",
              "* the block; its VSS1 port current sensed (diode string + drivers)",
              f"RSB1 vss1 b_vss1 {fmt(R_SENSE)}"]
    rails = {"VDD1": "vdd1", "VSS1": "b_vss1", "VDD2": "vdd2", "VSS2": "vss2"}
    d = [f"d{k}" for k in range(p.channels)]
    t = [f"t{k}" for k in range(p.channels)]
    lines.append(_inst(p, "DUT", rails, d, t))
    lines.append("* register outputs (unpowered CMOS): even bits held at VSS1, odd bits at VDD1")
    for k in range(p.channels):
        lines.append(f"RREG{k} d{k} {'vss1' if k % 2 == 0 else 'vdd1'} {fmt(R_REG)}")
    lines += _loads("S", t, "vss2")
    lines += [".control", f"option temp={corner.temp:g}", f"tran 0.1n {fmt(STRESS_WINDOW)} 0 0.5n"]
    node = {"VDD1": "vdd1", "VSS1": "vss1", "VDD2": "vdd2", "VSS2": "vss2", "vb": "xdut.vb"}
    for k in range(p.channels):
        node[f"T{k}"] = f"t{k}"

    def v(n: str) -> str:
        return f"v({node.get(n, 'xdut.' + n)})"

    for k in range(p.channels):
        for dv in receiver_devices(p, k):
            base = f"{dv.inst.lower()}_{k}"
            for q, other in (("gs", dv.s), ("gd", dv.d), ("gb", dv.b)):
                lines.append(f"let v{q}_{base} = vecmax(abs({v(dv.g)} - {v(other)}))")
            lines.append(f"print vgs_{base} vgd_{base} vgb_{base}")
    for name, vec in (("i_clamp1", f"v(vdd1,c1v)/{fmt(R_SENSE)}"), ("i_clamp2", f"v(vdd2,c2v)/{fmt(R_SENSE)}"),
                      ("i_sub", f"v(vss1,sub1)/{fmt(R_SENSE)}"), ("i_blk_vss1", f"v(vss1,b_vss1)/{fmt(R_SENSE)}"),
                      ("i_zap", "i(vstr_z)")):
        lines += [f"let {name} = vecmax(abs({vec}))", f"print {name}"]
    lines += ["let v_vss1_vss2 = vecmax(abs(v(vss1) - v(vss2)))", "print v_vss1_vss2",
              "let v_pad = vecmax(abs(v(pad_" + pad.lower() + ")))", "print v_pad",
              "let t_last = vecmax(time)", "print t_last",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_expect(p: TrimIfParams) -> list[str]:
    out = []
    for k in range(p.channels):
        for dv in receiver_devices(p, k):
            out += [f"v{q}_{dv.inst.lower()}_{k}" for q in ("gs", "gd", "gb")]
    return out + ["i_clamp1", "i_clamp2", "i_sub", "i_blk_vss1", "i_zap", "v_vss1_vss2", "v_pad", "t_last"]


# ------------------------------------------------------------------------------------------- runner

def run_trim_if_benches(p: TrimIfParams, netlist_path: Path | None, view: str, corners: list[str] | None,
                        quick: bool, run_dir: Path, benches: tuple[str, ...] = BENCHES,
                        events: list[StressEvent] | None = None,
                        workers: int | None = None) -> list[Measurement]:
    """Run the trim-interface benches; one Measurement per row, corner (and stress event).

    netlist_path None: the schematic netlist of write_netlist(p). Otherwise an extracted netlist
    holding subckt p.name with the same ports and channel node labels. corners: pdk.CORNERS keys,
    optionally '/<temp>'; None or empty: QUICK_CORNERS or FULL_CORNERS. benches: subset of BENCHES;
    events: stress events to run (default every event of stress_events()).
    """
    unknown = set(benches) - set(BENCHES)
    if unknown:
        raise ValueError(f"unknown trim_if benches {sorted(unknown)}; allowed {BENCHES}")
    spec = load_spec()
    run_dir, include = bench_netlist(run_dir, p.name, write_netlist(p), netlist_path)
    clamps = run_dir / "clamps.spice"
    clamp_text = clamp_netlist(default_1v8()) + clamp_netlist(ClampParams())
    clamps.write_text(clamp_text)
    body_diodes = " ad=" not in clamp_text
    cs = [parse_corner(c) for c in (corners or (QUICK_CORNERS if quick else FULL_CORNERS))]
    cases = function_cases(spec)
    v1lo, v1hi = _supply(spec, "supply_1v8")
    _, v2hi = _supply(spec, "supply_3v3")
    temps = sorted(set(_temps(spec, "rx_static_current_3v3")) | set(_temps(spec, "rx_static_current_1v8")))
    evs = events if events is not None else stress_events()
    rating = pdk.RATINGS[pdk.NFET_5V].vgs_max

    jobs, kinds = [], []
    for c in cs:
        cdir = run_dir / c.key.replace("/", "_") / f"{c.temp:g}C"
        if "function" in benches:
            jobs.append((function_deck(p, include, c, cases), cdir, "function", function_expect(p, len(cases))))
            kinds.append(("function", c, None))
        if "static" in benches:
            exp = [f"i{d}_{i}b{b}_{_tkey(t)}" for i in range(2) for b in (0, 1) for t in temps for d in (1, 2)]
            jobs.append((static_deck(p, include, c, temps, [v1lo, v1hi], v2hi), cdir, "static", exp))
            kinds.append(("static", c, None))
        if "stress" in benches:
            for ev in evs:
                deck = stress_deck(p, include, c, ev, body_diodes).replace(
                    f'.include "{include}"', f'.include "{include}"\n.include "{clamps}"')
                jobs.append((deck, cdir, f"stress_{ev.tag}", stress_expect(p)))
                kinds.append(("stress", c, ev))
    results = run_many(jobs, workers=workers, cell=p.name)

    out: list[Measurement] = []

    def M(row: str, corner: str, value: float, note: str) -> None:
        out.append(Measurement(BLOCK, row, corner, view, float(value), p.name, note))

    for (kind, c, ev), r in zip(kinds, results):
        m = r.measurements
        if kind == "function":
            for i, (v1, v2) in enumerate(cases):
                bad, worst, wname = [], 0.0, ""
                for k in range(p.channels):
                    expect = [0, 1, 0] if k % 2 == 0 else [1, 0, 1]
                    for j, e in enumerate(expect):
                        lv = m[f"lv{j}_{i}_{k}"]
                        ok = lv > (1 - LEVEL_OK) * v2 if e else lv < LEVEL_OK * v2
                        if not ok:
                            bad.append(f"T{k} = {lv:.3g} V, expected {e}")
                    for j in range(2):
                        dl = m[f"dl{j}_{i}_{k}"]
                        if dl > worst:
                            worst, wname = dl, f"T{k} edge {j + 1}"
                label = f"{c.name}/{c.temp:g}C/VDD1={v1:g}V,VDD2={v2:g}V"
                M("rx_function", label, 0.0 if bad else 1.0,
                  f"{p.channels} channels x 2 edges x 3 levels; " + ("; ".join(bad) if bad else "every level right"
                                                                   f" (within {LEVEL_OK:.0%} of the rail)"))
                M("rx_delay", label, worst, f"worst D-to-T 50 % delay ({wname}), load: gate of one "
                  f"nfet_g5v0d10v5 {LOAD_W:g}/{LOAD_L:g} um per T")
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
        else:
            for q, row in (("gs", "rx_vgs_stress"), ("gd", "rx_vgd_vgb_stress")):
                best = (-1.0, "")
                for k in range(p.channels):
                    for dv in receiver_devices(p, k):
                        base = f"{dv.inst.lower()}_{k}"
                        cand = [(m[f"vgs_{base}"], "Vgs")] if q == "gs" else \
                               [(m[f"vgd_{base}"], "Vgd"), (m[f"vgb_{base}"], "Vgb")]
                        for val, what in cand:
                            if val > best[0]:
                                best = (val, f"{what} of {dv.inst}_{k} ({dv.role})")
                paths = (f"peak currents: zap {_eng(m['i_zap'], 'A')}, clamp_1v8 {_eng(m['i_clamp1'], 'A')}, "
                         f"clamp_3v3 {_eng(m['i_clamp2'], 'A')}, block VSS1 port (diode string + drivers) "
                         f"{_eng(m['i_blk_vss1'], 'A')}, substrate {_eng(m['i_sub'], 'A')}; |VSS1-VSS2| peak "
                         f"{m['v_vss1_vss2']:.3g} V; pad peak {m['v_pad']:.3g} V")
                done = m["t_last"] >= 0.99 * STRESS_WINDOW
                value = best[0] if done else float("nan")
                why = "" if done else (f"INCOMPLETE: ngspice stopped at {_eng(m['t_last'], 's')} of "
                                       f"{_eng(STRESS_WINDOW, 's')} (time step too small); peaks so far: ")
                M(row, f"{c.name}/{c.temp:g}C/unbiased", value,
                  f"{ev.label}: {why}peak {best[1]} = {best[0]:.3g} V vs {rating:g} V rating; {paths}")
    return out
