"""ngspice benches of the power-rail clamp: power-up, static leakage, HBM/TLP stress, EFT recovery.

Every bench measures at the ports of the clamp subckt (VDD, VSS), so the same deck runs on the
schematic netlist and on an extracted one whose internal node names are unknown:

* clamp current = current into the VDD port, through a 0 V sense source in series with it (the whole
  clamp: detector, inverters and clamp NMOS; an upper bound on the clamp NMOS drain current);
* clamp gate: only the on-time bench needs it (spec row clamp_on_time: "time the clamp gate stays
  above half the rail"); it is probed as <instance>.gate, found by name in the netlist (the schematic
  names it `gate`; the layout labels it so extraction keeps the name). If an extracted netlist has no
  `gate` node the on-time row is not measured for that view and the report shows it missing.

Conditions come from spec/spec.toml (rows clamp_*, eft_recovery, stress_level, supply_*); every
deck is an ngspice control script with `meas` statements, run in parallel through run_many.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from blockade import pdk
from blockade.clamp.netlist import write_netlist
from blockade.clamp.params import ClampParams
from blockade.report import Measurement
from blockade.runners.ngspice import SpiceResult, lib_include, run_many
from blockade.spec import Spec, load_spec
from blockade.spice import fmt
from blockade.stress import Stress, spec_stresses

BLOCK = "clamp"
BENCHES = ("powerup", "leakage", "stress", "eft")

# Process-corner key (blockade.pdk.CORNERS) -> (name by what it measures, temperature of its extreme).
# The sf section is the fast NMOS for g5v0d10v5 (flow notes), so it runs hot; the slow ones run cold.
CORNER_INFO = {
    "tt": ("tt", 27.0),
    "ff": ("ff", 125.0),
    "ss": ("ss", -40.0),
    "fast_n_slow_p": ("fastN_slowP", 125.0),
    "slow_n_fast_p": ("slowN_fastP", -40.0),
}
QUICK_CORNERS = ["tt", "fast_n_slow_p", "ss"]
FULL_CORNERS = ["tt", "ff", "ss", "fast_n_slow_p", "slow_n_fast_p", "tt/125", "tt/-40"]

# EFT pulse (brief: 5 ns rise, 50 ns wide; spec row eft_recovery: 50 ohm source, supply through 10 ohm).
EFT_RISE = 5e-9
EFT_WIDTH = 50e-9          # full width at half maximum: rise/2 + flat + fall/2
EFT_R_SOURCE = 50.0        # from the eft_recovery row's conditions
EFT_R_SUPPLY = 10.0        # from the eft_recovery row's conditions
# Open-circuit amplitude through the 50 ohm source. EFT reference (001, Table 1 and Fig. 5): +-200 V
# is the generator's lowest level and already latched the NMOS+PMOS-feedback clamp of Fig. 2(c) in
# silicon, while the plain RC clamp survived over +-800 V. Quick form: +-200 V; full form adds +-800 V.
EFT_LEVELS_QUICK = (200.0,)
EFT_LEVELS_FULL = (200.0, 800.0)
EFT_DELAY = 100e-9
EFT_WINDOW_FACTOR = 3.0    # simulate 3x the recovery limit, so a latched clamp shows as never recovering
RAIL_TOL = 0.01            # "VDD within 1 % of its rail" (eft_recovery conditions)

POWERUP_RAMP = 1e-3        # clamp_powerup_current: "ramp 0 to vdd_max in 1 ms"
STRESS_WINDOW = 2e-6       # > 5 tau of HBM (750 ns) plus the spec's 750 ns on-time, with margin
STRESS_SETTLE = 10e-9      # clamp_stress_vdd: "peak VDD after the first 10 ns"


@dataclass(frozen=True)
class Corner:
    key: str          # pdk.CORNERS key
    section: str      # lib section
    name: str         # name by what it measures
    temp: float

    def label(self, vdd: float, temp: float | None = None) -> str:
        t = self.temp if temp is None else temp
        return f"{self.name}/{t:g}C/{vdd:g}V"

    def stress_label(self) -> str:
        """Stress benches leave VDD unbiased (VSS grounded): no supply in the name."""
        return f"{self.name}/{self.temp:g}C/unbiased"


def parse_corner(text: str) -> Corner:
    """'tt', 'ss', 'fast_n_slow_p', or any of them with '/<temp>' (C), e.g. 'tt/125'."""
    key, _, temp = text.partition("/")
    key = key.strip()
    if key not in pdk.CORNERS:
        # also accept the lib section names and our measured names
        by_section = {v: k for k, v in pdk.CORNERS.items()}
        by_name = {v[0]: k for k, v in CORNER_INFO.items()}
        key = by_section.get(key) or by_name.get(key) or key
    if key not in pdk.CORNERS or key not in CORNER_INFO:
        raise ValueError(f"corner {text!r}: allowed {', '.join(CORNER_INFO)} (optionally '/<temp C>')")
    name, t = CORNER_INFO[key]
    if temp:
        t = float(temp.rstrip("Cc"))
    return Corner(key, pdk.CORNERS[key], name, t)


# ---------------------------------------------------------------------------------------------- spec

def supply_range(p: ClampParams, spec: Spec) -> tuple[float, float]:
    """(lo, hi) of the domain whose supply row tops out at p.vdd_max; (vdd_max, vdd_max) otherwise."""
    for row in spec.rows.values():
        if row.id.startswith("supply") and row.kind == "condition" and math.isclose(row.hi, p.vdd_max,
                                                                                    abs_tol=1e-9):
            return row.lo, row.hi
    return p.vdd_max, p.vdd_max


def leakage_temps(spec: Spec) -> list[float]:
    """Temperatures named in the clamp_leakage conditions ('27 and 85 C')."""
    cond = spec.rows["clamp_leakage"].conditions
    m = re.search(r"((?:-?\d+(?:\.\d+)?\s*(?:,|and)\s*)*-?\d+(?:\.\d+)?)\s*C\b", cond)
    if not m:
        raise ValueError(f"clamp_leakage conditions name no temperatures: {cond!r}")
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", m.group(1))]


# ---------------------------------------------------------------------------------------------- decks

def _gate_node(netlist_text: str, cell: str) -> str | None:
    """Spelling of the clamp gate node inside subckt `cell`, or None."""
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b(.*?)^\s*\.ends", netlist_text, re.S | re.M | re.I)
    body = m.group(1) if m else netlist_text
    g = re.search(r"(?<![\w.])(gate)(?![\w.])", body, re.I)
    return g.group(1) if g else None


def _head(title: str, corner: Corner, include: Path) -> list[str]:
    return [f"* {title}", lib_include(corner.section), f'.include "{include}"', ""]


def powerup_leakage_deck(p: ClampParams, include: Path, corner: Corner, temps: list[float]) -> str:
    """Power-up ramp 0 -> vdd_max in 1 ms (peak supply current) and static supply current at
    vdd_max at each leakage temperature."""
    v = p.vdd_max
    lines = _head(f"clamp {p.name}: power-up and static leakage, {corner.section}", corner, include)
    lines += [
        "* power-up: ideal ramp 0 -> vdd_max in 1 ms, then held; current sensed at the VDD port",
        f"VRAMP ramp 0 PWL(0 0 {fmt(POWERUP_RAMP)} {fmt(v)} {fmt(1.2 * POWERUP_RAMP)} {fmt(v)})",
        "VSRAMP ramp vdd_ramp 0",
        f"XRAMP vdd_ramp 0 {p.name}",
        "* static leakage: ideal DC source at vdd_max",
        f"VLEAK vdd_leak 0 DC {fmt(v)}",
        f"XLEAK vdd_leak 0 {p.name}",
        "",
        ".control",
    ]
    for t in temps:
        tag = f"{t:g}".replace("-", "m").replace(".", "p")
        lines += [f"option temp={t:g}", "op", f"let ileak_{tag} = -i(vleak)", f"print ileak_{tag}"]
    lines += [
        f"option temp={corner.temp:g}",
        f"tran 1u {fmt(1.2 * POWERUP_RAMP)} 0 1u",
        "meas tran ipk_ramp max i(vsramp)",
        "meas tran vend_ramp find v(vdd_ramp) at=" + fmt(1.2 * POWERUP_RAMP),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_deck(p: ClampParams, include: Path, corner: Corner, stresses: list[Stress],
                gate: str | None) -> str:
    """One DUT instance per stress event (independent circuits in one transient)."""
    lines = _head(f"clamp {p.name}: HBM/TLP stress into VDD, VSS grounded, {corner.section}", corner, include)
    for s in stresses:
        t = s.tag
        lines += [s.spice(f"n_{t}", "0", tag=t),
                  f"VS_{t} n_{t} vdd_{t} 0", f"X_{t} vdd_{t} 0 {p.name}", ""]
    lines += [".control", f"option temp={corner.temp:g}",
              f"tran 0.1n {fmt(STRESS_WINDOW)} 0 1n"]
    for s in stresses:
        t = s.tag
        t0 = s.delay + STRESS_SETTLE
        if s.polarity > 0:
            lines += [f"meas tran vpk_{t} max v(vdd_{t}) from={fmt(t0)}",
                      f"meas tran ipk_{t} max i(vs_{t})"]
        else:
            lines += [f"meas tran vpk_{t} min v(vdd_{t}) from={fmt(t0)}",
                      f"meas tran ipk_{t} min i(vs_{t})"]
        if gate and s.polarity > 0:
            # clamp on = gate above half the rail: first rise to the first fall of v(gate) - v(vdd)/2
            lines += [f"let gh_{t} = v(x_{t}.{gate}) - 0.5 * v(vdd_{t})",
                      f"meas tran ton0_{t} when gh_{t}=0 rise=1 from={fmt(s.delay)}",
                      f"meas tran ton1_{t} when gh_{t}=0 fall=1 from={fmt(s.delay)}",
                      f"meas tran gend_{t} find gh_{t} at={fmt(STRESS_WINDOW)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class EftCase:
    vdd: float
    level: float      # open-circuit volts through the 50 ohm source, signed

    @property
    def tag(self) -> str:
        pol = "p" if self.level > 0 else "n"
        return f"{pol}{abs(self.level):g}_{self.vdd:g}".replace(".", "p")


def eft_deck(p: ClampParams, include: Path, corner: Corner, cases: list[EftCase], window: float,
             ileak_limit: float) -> str:
    """Supply holds VDD through 10 ohm; the EFT pulse comes through 50 ohm. Recovery: last time VDD
    is off its rail by more than 1 % or the VDD-port current is above its pre-pulse value by more
    than the leakage limit, counted from the end of the pulse."""
    lines = _head(f"clamp {p.name}: EFT single pulse on VDD, {corner.section}", corner, include)
    flat = EFT_WIDTH - EFT_RISE   # FWHM = rise/2 + flat + fall/2 with fall = rise
    t_end = EFT_DELAY + 2 * EFT_RISE + flat
    for c in cases:
        t = c.tag
        lines += [
            f"* supply {c.vdd:g} V through {EFT_R_SUPPLY:g} ohm; EFT {c.level:+g} V open circuit through "
            f"{EFT_R_SOURCE:g} ohm, {EFT_RISE * 1e9:g} ns rise, {EFT_WIDTH * 1e9:g} ns wide",
            f"VSUP_{t} sup_{t} 0 DC {fmt(c.vdd)}",
            f"RSUP_{t} sup_{t} vdd_{t} {fmt(EFT_R_SUPPLY)}",
            f"VEFT_{t} eft_{t} 0 PULSE(0 {fmt(c.level)} {fmt(EFT_DELAY)} {fmt(EFT_RISE)} {fmt(EFT_RISE)} "
            f"{fmt(flat)} 1)",
            f"REFT_{t} eft_{t} vdd_{t} {fmt(EFT_R_SOURCE)}",
            f"VS_{t} vdd_{t} dut_{t} 0",
            f"X_{t} dut_{t} 0 {p.name}", ""]
    lines += [".control", f"option temp={corner.temp:g}",
              f"tran 0.1n {fmt(window)} 0 {fmt(window / 3000)}"]
    for c in cases:
        t = c.tag
        lines += [
            f"meas tran i0_{t} find i(vs_{t}) at={fmt(EFT_DELAY)}",
            f"meas tran vmax_{t} max v(dut_{t})",
            f"meas tran vmin_{t} min v(dut_{t})",
            f"let bad_{t} = (abs(v(dut_{t}) - {fmt(c.vdd)}) gt {fmt(RAIL_TOL * c.vdd)})"
            f" | ((i(vs_{t}) - i0_{t}) gt {fmt(ileak_limit)})",
            f"meas tran tlast_{t} when bad_{t}=0.5 cross=last",
            f"meas tran bad_end_{t} find bad_{t} at={fmt(window)}",
            f"meas tran vend_{t} find v(dut_{t}) at={fmt(window)}",
            f"meas tran iend_{t} find i(vs_{t}) at={fmt(window)}",
            f"let tpulse_end_{t} = {fmt(t_end)}",
            f"print tpulse_end_{t}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------- run

def _eng(x: float, unit: str) -> str:
    if x == 0 or not math.isfinite(x):
        return f"{x:g} {unit}"
    exp = int(math.floor(math.log10(abs(x)) / 3) * 3)
    exp = max(-15, min(exp, 9))
    pre = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}[exp]
    return f"{x / 10 ** exp:.3g} {pre}{unit}"


def run_clamp_benches(p: ClampParams, netlist_path: Path | None, view: str, corners: list[str] | None,
                      quick: bool, run_dir: Path, benches: tuple[str, ...] = BENCHES,
                      workers: int | None = None) -> list[Measurement]:
    """Run the clamp benches on `p` at every corner; one Measurement per row, corner and case.

    netlist_path None: the schematic netlist of write_netlist(p). Otherwise an extracted netlist
    holding subckt p.name with ports VDD VSS. corners: pdk.CORNERS keys, optionally '/<temp>';
    None or empty: QUICK_CORNERS or FULL_CORNERS. benches: a subset of BENCHES (planted-fault
    tests run only what they need).
    """
    unknown = set(benches) - set(BENCHES)
    if unknown:
        raise ValueError(f"unknown clamp benches {sorted(unknown)}; allowed {BENCHES}")
    spec = load_spec()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if netlist_path is None:
        include = run_dir / f"{p.name}.spice"
        include.write_text(write_netlist(p))
    else:
        include = Path(netlist_path).resolve()
    text = include.read_text()
    gate = _gate_node(text, p.name)
    cs = [parse_corner(c) for c in (corners or (QUICK_CORNERS if quick else FULL_CORNERS))]
    lo, hi = supply_range(p, spec)
    temps = leakage_temps(spec)
    ileak_limit = spec.rows["clamp_leakage"].limit
    window = EFT_WINDOW_FACTOR * spec.rows["eft_recovery"].limit
    stresses = spec_stresses()
    if quick:
        stresses_run = stresses
        eft_cases = [EftCase(v, s * a) for v in sorted({lo, hi}) for a in EFT_LEVELS_QUICK for s in (1, -1)]
    else:
        stresses_run = stresses
        eft_cases = [EftCase(v, s * a) for v in sorted({lo, hi}) for a in EFT_LEVELS_FULL for s in (1, -1)]

    jobs, kinds = [], []
    for c in cs:
        cdir = run_dir / c.key.replace("/", "_") / f"{c.temp:g}C"
        if "powerup" in benches or "leakage" in benches:
            tags = [f"ileak_{f'{t:g}'.replace('-', 'm').replace('.', 'p')}" for t in temps]
            jobs.append((powerup_leakage_deck(p, include, c, temps), cdir, "powerup_leakage",
                         ["ipk_ramp", *tags]))
            kinds.append(("powerup_leakage", c))
        if "stress" in benches:
            exp = [f"{k}_{s.tag}" for s in stresses_run for k in ("vpk", "ipk")]
            jobs.append((stress_deck(p, include, c, stresses_run, gate), cdir, "stress", exp))
            kinds.append(("stress", c))
        if "eft" in benches:
            exp = [f"{k}_{e.tag}" for e in eft_cases for k in ("i0", "vend", "iend", "bad_end")]
            jobs.append((eft_deck(p, include, c, eft_cases, window, ileak_limit), cdir, "eft", exp))
            kinds.append(("eft", c))
    results = run_many(jobs, workers=workers, cell=p.name)

    out: list[Measurement] = []
    wum = p.clamp_finger_w * p.clamp_fingers  # um of clamp NMOS width (from the parameters)

    def M(row: str, corner: str, value: float, note: str) -> None:
        out.append(Measurement(BLOCK, row, corner, view, float(value), p.name, note))

    for (kind, c), r in zip(kinds, results):
        m = r.measurements
        if kind == "powerup_leakage":
            if "powerup" in benches:
                M("clamp_powerup_current", c.label(p.vdd_max), m["ipk_ramp"],
                  f"peak VDD-port current (whole clamp) during an ideal 0 -> {p.vdd_max:g} V ramp in "
                  f"{POWERUP_RAMP * 1e3:g} ms")
            if "leakage" in benches:
                for t in temps:
                    tag = f"ileak_{f'{t:g}'.replace('-', 'm').replace('.', 'p')}"
                    M("clamp_leakage", c.label(p.vdd_max, t), m[tag],
                      f"whole-clamp DC supply current at {p.vdd_max:g} V, {t:g} C")
        elif kind == "stress":
            neg = {s.model: s for s in stresses_run if s.polarity < 0}
            for s in stresses_run:
                t = s.tag
                ipk = abs(m[f"ipk_{t}"])
                M("clamp_finger_current", c.stress_label(), ipk / wum,
                  f"{s.label}: peak VDD-port current {_eng(ipk, 'A')} over {wum:g} um of clamp NMOS width")
                if s.polarity < 0:
                    continue
                sn = neg.get(s.model)
                nnote = (f"; {sn.label}: VDD min {m[f'vpk_{sn.tag}']:.3g} V (body diode)"
                         if sn is not None else "")
                M("clamp_stress_vdd", c.stress_label(), m[f"vpk_{t}"],
                  f"{s.label}: peak VDD after the first {STRESS_SETTLE * 1e9:g} ns{nnote}")
                if s.model != "hbm":
                    continue
                if not gate:
                    continue
                t0, t1 = m.get(f"ton0_{t}"), m.get(f"ton1_{t}")
                if t0 is None:
                    M("clamp_on_time", c.stress_label(), 0.0,
                      f"{s.label}: clamp gate never rose above half the rail")
                elif t1 is None or t1 <= t0:
                    M("clamp_on_time", c.stress_label(), STRESS_WINDOW - t0,
                      f"{s.label}: gate still above half the rail at the window end "
                      f"({STRESS_WINDOW * 1e6:g} us): lower bound")
                else:
                    M("clamp_on_time", c.stress_label(), t1 - t0,
                      f"{s.label}: time v(gate) > v(VDD)/2, from {_eng(t0, 's')} to {_eng(t1, 's')}")
        elif kind == "eft":
            for e in eft_cases:
                t = e.tag
                tend = m[f"tpulse_end_{t}"]
                desc = (f"EFT {e.level:+g} V open circuit via {EFT_R_SOURCE:g} ohm, {EFT_RISE * 1e9:g} ns rise, "
                        f"{EFT_WIDTH * 1e9:g} ns wide; supply {e.vdd:g} V via {EFT_R_SUPPLY:g} ohm; VDD peak "
                        f"{m[f'vmax_{t}']:.3g} V, min {m[f'vmin_{t}']:.3g} V")
                end = (f"at {window * 1e6:g} us VDD {m[f'vend_{t}']:.4g} V, VDD-port current "
                       f"{_eng(m[f'iend_{t}'], 'A')} (before the pulse {_eng(m[f'i0_{t}'], 'A')})")
                if m[f"bad_end_{t}"] > 0.5:
                    M("eft_recovery", c.label(e.vdd), window - tend,
                      f"{desc}; NEVER RECOVERED in the simulated window (value = window length after the "
                      f"pulse): latched, {end}")
                else:
                    tl = m.get(f"tlast_{t}", tend)
                    M("eft_recovery", c.label(e.vdd), max(0.0, tl - tend),
                      f"{desc}; recovered (VDD within {RAIL_TOL:.0%} of rail, current within "
                      f"{_eng(ileak_limit, 'A')} of its static value); {end}")
    return out
