"""ngspice benches of the power-rail clamp: power-up, static leakage, HBM/TLP stress, EFT recovery.

Every bench measures at the ports of the clamp subckt (VDD, VSS), so the same deck runs on the
schematic netlist and on an extracted one whose internal node names are unknown:

* clamp current = current into the VDD port, through a 0 V sense source in series with it (the whole
  clamp: detector, inverters and clamp NMOS; an upper bound on the clamp NMOS drain current);
* clamp on-time (row clamp_on_time): VDD stepped from a stiff source; "on" while the VDD-port
  current is above the row's port-level current. Where the netlist has a node named `gate` (the
  schematic does; the layout labels it so extraction keeps it), the note adds the gate-above-VDD/2
  time as well.

Conditions come from spec/spec.toml (rows clamp_*, eft_recovery, stress_level, supply_*); every
deck is an ngspice control script with `meas` statements, one DUT and one event a deck, run in
parallel through runners.ngspice.run_deck with a per-deck time-out and an option ladder (TRAN_LADDER).
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from typing import Callable
from pathlib import Path

from blockade import pdk
from blockade.clamp.netlist import write_netlist
from blockade.clamp.params import ClampParams
from blockade.report import Measurement
from blockade.runners import ToolError
from blockade.runners.ngspice import bench_netlist, SpiceResult, lib_include, read_kv_lines, read_wrdata, run_deck
from blockade.spec import Spec, load_spec
from blockade.spice import fmt
from blockade.stress import RISE, TLP_R, WIDTH, Stress, spec_stresses, stress_temperature

BLOCK = "clamp"
BENCHES = ("powerup", "leakage", "stress", "ontime", "eft")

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


def default_corners(quick: bool) -> list[str]:
    """The clamp's corners when the sign-off names none: typical, fast NMOS hot (the leakage extreme:
    the sf section, hand analysis 2.4) and slow cold; the full form adds the rest."""
    return list(QUICK_CORNERS if quick else FULL_CORNERS)

# EFT pulse (brief: 5 ns rise, 50 ns wide; spec row eft_recovery: 50 ohm source, supply through 10 ohm).
EFT_RISE = 5e-9
EFT_WIDTH = 50e-9          # full width at half maximum: rise/2 + flat + fall/2
EFT_R_SOURCE = 50.0        # from the eft_recovery row's conditions
EFT_R_SUPPLY = 10.0        # from the eft_recovery row's conditions
# Open-circuit amplitude through the 50 ohm source: the one whose short-circuit current equals the
# spec's stress current (stress_level: 1.33 A -> 66.7 V), both polarities. Reason: the EFT reference
# (001, Table 1, Fig. 5) drove its 0.18 um chip at +-200 V (the generator's lowest level; the
# feedback clamp of Fig. 2(c) latched there, the plain RC clamp survived beyond +-800 V), but 200 V
# through 50 ohm is 4 A, three times the current our interior clamp is sized for (hand analysis §1):
# the rail then passes the 5 V oxide rating, where the models have no snapback or breakdown and
# ngspice stalled (measured). The latch of the planted fault depends on the clamp firing, not on
# the amplitude, and it fires at the stress level.
EFT_SETTLE = 50e-6        # the supply powers up with the 1 ms power-up ramp and settles this long
EFT_TMAX = 200e-9         # s; the pulse corners are breakpoints, so the edges are still resolved
EFT_WINDOW_FACTOR = 3.0    # simulate 3x the recovery limit, so a latched clamp shows as never recovering
RAIL_TOL = 0.01            # "VDD within 1 % of its rail" (eft_recovery conditions)
EFT_MEAS = ("i0", "v0", "vmax", "vmin", "bad_end", "vend", "iend", "tpulse_end")

POWERUP_RAMP = 1e-3        # clamp_powerup_current: "ramp 0 to vdd_max in 1 ms"
STRESS_WINDOW = 1e-6       # > 5 tau of HBM (750 ns); TLP is over at 130 ns; only peaks are measured
ONTIME_EDGE = 10e-9        # clamp_on_time: "VDD stepped 0 to vdd_max in 10 ns from a stiff source"
ONTIME_WINDOW = 10e-6      # > 5x the hand-analysis on-time (about 1.6 us)
STRESS_TMAX = 2e-9
# Transient options of the stress and EFT decks, tried in this order (a deck that times out or fails
# is re-run with the next line). Measured here: a clamp driven by a current-limited source to about
# 6.5 V or more (gate beyond its 5 V rating) can stall ngspice for many minutes (time step stuck near
# 16 ns; kit nfet_g5v0d10v5, rbodymod=1) and which option set runs through varied with nothing more
# than node names. Several DUTs in one deck also failed ("timestep too small" at a clamp body node)
# where one DUT a deck ran, so every deck holds one DUT and one event.
TRAN_LADDER = ("option method=gear itl4=1000", "option method=trap itl4=1000",
               "option method=gear itl4=1000 reltol=2e-3")
# The EFT decks try trap last: with trap, i(VS) rang by about +-120 nA for the whole 30 us window after a
# healthy recovery (measured, tt 3.6 V), above the 100 nA "clamp on" criterion, so the bench read it as
# still on.
EFT_LADDER = (TRAN_LADDER[0], TRAN_LADDER[2], TRAN_LADDER[1])
DECK_TIMEOUT = 360.0       # s per attempt of one stress/EFT deck (a healthy one took 5-25 s alone on one core;
                           # 240 s was passed on a machine loaded about 4x its cores)


@dataclass(frozen=True)
class Corner:
    key: str          # pdk.CORNERS key
    section: str      # lib section
    name: str         # name by what it measures
    temp: float

    def label(self, vdd: float, temp: float | None = None) -> str:
        t = self.temp if temp is None else temp
        return f"{self.name}/{t:g}C/{vdd:g}V"

    def stress_label(self, temp: float) -> str:
        """Stress benches leave VDD unbiased (VSS grounded): no supply in the name."""
        return f"{self.name}/{temp:g}C/unbiased"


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


def eft_supplies(p: ClampParams, spec: Spec, quick: bool) -> list[float]:
    """Supplies of the EFT bench: both ends of the domain's range (full form), the top only (quick)."""
    lo, hi = supply_range(p, spec)
    return [hi] if quick else sorted({lo, hi})


def leakage_temps(spec: Spec) -> list[float]:
    """Temperatures named in the clamp_leakage conditions ('27 and 85 C')."""
    cond = spec.rows["clamp_leakage"].conditions
    m = re.search(r"((?:-?\d+(?:\.\d+)?\s*(?:,|and)\s*)*-?\d+(?:\.\d+)?)\s*C\b", cond)
    if not m:
        raise ValueError(f"clamp_leakage conditions name no temperatures: {cond!r}")
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", m.group(1))]


def _gate_node(netlist_text: str, cell: str) -> str | None:
    """Spelling of the clamp gate node inside subckt `cell`, or None."""
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b(.*?)^\s*\.ends", netlist_text, re.S | re.M | re.I)
    body = m.group(1) if m else netlist_text
    g = re.search(r"(?<![\w.#/])(gate)(?![\w.#/])", body, re.I)
    return g.group(1) if g else None


def _head(title: str, corner: Corner, include: Path) -> list[str]:
    return [f"* {title}", lib_include(corner.section), f'.include "{include}"', ""]


def _temp_tag(t: float) -> str:
    return f"{t:g}".replace("-", "m").replace(".", "p")


def powerup_leakage_deck(p: ClampParams, include: Path, corner: Corner, temps: list[float]) -> str:
    """Power-up ramp 0 -> vdd_max in 1 ms (peak VDD-port current) and the static VDD-port current at
    vdd_max at each leakage temperature (a second, independent DUT on an ideal DC source)."""
    v = p.vdd_max
    stop = 1.2 * POWERUP_RAMP
    lines = _head(f"clamp {p.name}: power-up and static leakage, {corner.section}", corner, include)
    lines += [
        "* power-up: ideal ramp 0 -> vdd_max in 1 ms, then held; current sensed at the VDD port",
        f"VRAMP ramp 0 PWL(0 0 {fmt(POWERUP_RAMP)} {fmt(v)} {fmt(stop)} {fmt(v)})",
        "VSRAMP ramp vdd_ramp 0",
        f"XRAMP vdd_ramp 0 {p.name}",
        "* static leakage: ideal DC source at vdd_max",
        f"VLEAK vdd_leak 0 DC {fmt(v)}",
        f"XLEAK vdd_leak 0 {p.name}",
        "",
        ".control",
    ]
    for t in temps:
        lines += [f"option temp={t:g}", "op", f"let ileak_{_temp_tag(t)} = -i(vleak)", f"print ileak_{_temp_tag(t)}"]
    lines += [
        f"option temp={corner.temp:g}",
        f"tran 1u {fmt(stop)} 0 1u",
        "meas tran ipk_ramp max i(vsramp)",
        f"meas tran vend_ramp find v(vdd_ramp) at={fmt(stop)}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_deck(p: ClampParams, include: Path, corner: Corner, s: Stress, temp: float,
                opts: str = TRAN_LADDER[0]) -> str:
    """One stress event into VDD, VSS grounded: peak VDD and peak VDD-port current."""
    window = STRESS_WINDOW
    lines = _head(f"clamp {p.name}: {s.label} into VDD, VSS grounded, {corner.section}", corner, include)
    lines += [s.spice("n_str", "0", tag=s.tag), "VS n_str vdd 0", f"X vdd 0 {p.name}", "",
              ".control", opts, f"option temp={temp:g}",
              f"tran 0.1n {fmt(window)} 0 {fmt(STRESS_TMAX)}"]
    ext = "max" if s.polarity > 0 else "min"
    # clamp_stress_vdd: "peak VDD over the whole waveform"
    lines += [f"meas tran vpk {ext} v(vdd)",
              f"meas tran ipk {ext} i(vs)",
              f"meas tran vend find v(vdd) at={fmt(window)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ontime_deck(p: ClampParams, include: Path, corner: Corner, temp: float, i_on: float, gate: str | None,
                opts: str = TRAN_LADDER[0]) -> str:
    """clamp_on_time: VDD stepped 0 -> vdd_max in 10 ns from a stiff (ideal) source. Port level: the
    clamp is on while the VDD-port current is above i_on; when the netlist has the gate node, also
    the time v(gate) > v(VDD)/2."""
    v = p.vdd_max
    t0 = 10e-9
    lines = _head(f"clamp {p.name}: on-time, VDD stepped 0 -> {v:g} V in 10 ns, {corner.section}", corner, include)
    lines += [f"VSTEP vdd 0 PWL(0 0 {fmt(t0)} 0 {fmt(t0 + ONTIME_EDGE)} {fmt(v)})",
              "VS vdd dut 0", f"X dut 0 {p.name}", "",
              ".control", opts, f"option temp={temp:g}",
              f"tran 0.1n {fmt(ONTIME_WINDOW)} 0 {fmt(ONTIME_WINDOW / 2000)}",
              "meas tran ipk max i(vs)",
              f"meas tran ion_off when i(vs)={fmt(i_on)} fall=last",
              f"meas tran iend find i(vs) at={fmt(ONTIME_WINDOW)}",
              f"let tstep = {fmt(t0)}", "print tstep"]
    if gate:
        lines += [f"let gh = v(x.{gate}) - 0.5 * v(dut)",
                  f"meas tran g_on when gh=0 rise=1 from={fmt(t0)}",
                  "let tfrom = g_on + 1e-10",
                  "meas tran g_off when gh=0 fall=1 from=$&tfrom"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Current capability (datasheet): a TLP sweep into VDD, VSS grounded, at the stress temperature. The rail
# is read as TLP practice does, averaged over 70-90 % of the pulse's flat top; the capability is the
# current at which that rail reaches the 5 V gate rating (interpolated between the two levels around it).
CAP_LEVELS = tuple(0.5 * k for k in range(1, 9))    # A into a short: 0.5 to 4 A
CAP_WINDOW = (0.7, 0.9)                            # fraction of the flat top averaged


def capability_deck(p: ClampParams, include: Path, corner: Corner, temp: float, rating: float,
                    out_file: str, opts: str = TRAN_LADDER[0]) -> str:
    """TLP levels CAP_LEVELS one after another on one DUT (alter of the source), each a transient;
    stops after the first level whose averaged rail passes `rating`. One line a level in out_file."""
    first = Stress("tlp", +1, CAP_LEVELS[0])
    t_a = first.delay + RISE + CAP_WINDOW[0] * WIDTH
    t_b = first.delay + RISE + CAP_WINDOW[1] * WIDTH
    stop = first.delay + first.duration + 20e-9
    lines = _head(f"clamp {p.name}: TLP current sweep into VDD, VSS grounded, {corner.section}", corner, include)
    lines += [first.spice("n_str", "0", tag="cap"), "VS n_str vdd 0", f"X vdd 0 {p.name}", "",
              ".control", opts, f"option temp={temp:g}", f"shell rm -f {out_file}"]
    levels = " ".join(f"{a:g}" for a in CAP_LEVELS)
    lines += [f"foreach amps {levels}",
              f"  let vopen = $amps * {fmt(TLP_R)}",
              f"  alter @VSTR_cap[pulse] = [ 0 $&vopen {fmt(first.delay)} {fmt(RISE)} {fmt(RISE)} {fmt(WIDTH)} 1 ]",
              f"  tran 0.1n {fmt(stop)} 0 {fmt(STRESS_TMAX)}",
              f"  meas tran vq avg v(vdd) from={fmt(t_a)} to={fmt(t_b)}",
              f"  meas tran iq avg i(vs) from={fmt(t_a)} to={fmt(t_b)}",
              "  meas tran vpk max v(vdd)",
              f'  echo "amps=$amps vq=$&vq iq=$&iq vpk=$&vpk" >> {out_file}',
              f"  if vq > {fmt(rating)}",
              "    break",
              "  end",
              "  destroy all",
              "end",
              "let done = 1", "print done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capability(rows: list[dict[str, float]], rating: float) -> tuple[float, bool]:
    """(TLP current at which the averaged rail reaches `rating`, reached?) from the sweep's lines;
    not reached: the largest current swept."""
    pts = sorted((r["iq"], r["vq"]) for r in rows)
    for (i0, v0), (i1, v1) in zip(pts, pts[1:]):
        if v0 <= rating < v1:
            return i0 + (rating - v0) * (i1 - i0) / (v1 - v0), True
    if pts and pts[0][1] >= rating:
        return pts[0][0], True
    return (pts[-1][0] if pts else 0.0), False


def ontime_current(spec: Spec) -> float:
    """The port-level 'clamp on' current of the clamp_on_time conditions ('current above 1 mA')."""
    cond = spec.rows["clamp_on_time"].conditions
    m = re.search(r"current above\s+(\d+(?:\.\d+)?)\s*(m|u|n)?A", cond)
    if not m:
        raise ValueError(f"clamp_on_time conditions name no port-level current: {cond!r}")
    return float(m.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, None: 1.0}[m.group(2)]


@dataclass(frozen=True)
class EftCase:
    vdd: float
    level: float      # open-circuit volts through the 50 ohm source, signed

    @property
    def tag(self) -> str:
        pol = "p" if self.level > 0 else "n"
        return f"{pol}{abs(self.level):g}V_{self.vdd:g}V".replace(".", "p")

    @property
    def label(self) -> str:
        return (f"EFT {self.level:+.3g} V open circuit (on top of the rail) via {EFT_R_SOURCE:g} ohm, "
                f"{EFT_RISE * 1e9:g} ns rise, "
                f"{EFT_WIDTH * 1e9:g} ns wide; supply {self.vdd:g} V via {EFT_R_SUPPLY:g} ohm")


def eft_deck(p: ClampParams, include: Path, corner: Corner, c: EftCase, window: float,
             ileak_limit: float, opts: str = TRAN_LADDER[0], wave: str | None = None) -> str:
    """Supply holds VDD through 10 ohm; the EFT pulse comes through 50 ohm. Recovery: last time VDD
    is off its rail by more than 1 % or the VDD-port current is above its pre-pulse value by more
    than the leakage limit, counted from the end of the pulse. wave: a file name for VDD and the
    VDD-port current (wrdata, for a plot)."""
    flat = EFT_WIDTH - EFT_RISE   # FWHM = rise/2 + flat + fall/2 with fall = rise
    # The supply first ramps up with the power-up bench's 1 ms ramp (slow against the detector, so
    # the clamp stays off): a DC operating point alone put the feedback fault in its latched state.
    t_pulse = POWERUP_RAMP + EFT_SETTLE
    t_end = t_pulse + 2 * EFT_RISE + flat
    stop = t_end + window
    lines = _head(f"clamp {p.name}: {c.label}, {corner.section}", corner, include)
    lines += [
        f"VSUP sup 0 PWL(0 0 {fmt(POWERUP_RAMP)} {fmt(c.vdd)})",
        f"RSUP sup vdd {fmt(EFT_R_SUPPLY)}",
        # The generator's open-circuit voltage rides on the rail (rail + pulse behind 50 ohm), so it
        # draws nothing at DC. (A 33 nF IEC coupling capacitor instead, tried first, stored the pulse
        # charge and held VDD off its rail for about 4 us with tau = 33 nF x 60 ohm: the network's
        # recovery, not the clamp's.)
        f"VEFT eft 0 PWL(0 0 {fmt(POWERUP_RAMP)} {fmt(c.vdd)} {fmt(t_pulse)} {fmt(c.vdd)} "
        f"{fmt(t_pulse + EFT_RISE)} {fmt(c.vdd + c.level)} {fmt(t_pulse + EFT_RISE + flat)} {fmt(c.vdd + c.level)} "
        f"{fmt(t_end)} {fmt(c.vdd)})",
        f"REFT eft vdd {fmt(EFT_R_SOURCE)}",
        "VS vdd dut 0",
        f"X dut 0 {p.name}", "",
        ".control", opts, f"option temp={corner.temp:g}",
        f"tran 0.1n {fmt(stop)} 0 {fmt(EFT_TMAX)}",
        f"meas tran i0 find i(vs) at={fmt(t_pulse)}",
        f"meas tran v0 find v(dut) at={fmt(t_pulse)}",
        f"meas tran vmax max v(dut) from={fmt(t_pulse)}",
        f"meas tran vmin min v(dut) from={fmt(t_pulse)}",
        # (ngspice's '|' did not act as a logical or here: measured; so a sum of two 0/1 vectors)
        f"let offrail = abs(v(dut) - {fmt(c.vdd)}) gt {fmt(RAIL_TOL * c.vdd)}",
        f"let clampon = (i(vs) - i0) gt {fmt(ileak_limit)}",
        "let bad = (offrail + clampon) gt 0.5",
        f"meas tran tlast when bad=0.5 cross=last from={fmt(t_pulse)}",
        f"meas tran bad_end find bad at={fmt(stop)}",
        f"meas tran vend find v(dut) at={fmt(stop)}",
        f"meas tran iend find i(vs) at={fmt(stop)}",
        f"let tpulse_end = {fmt(t_end)}",
        "print tpulse_end"]
    if wave:
        lines += ["set wr_singlescale", f"wrdata {wave} v(dut) i(vs)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------- run

@dataclass
class _Job:
    make: Callable[[str], str]   # transient options line -> deck text
    run_dir: Path
    name: str
    expect: list[str]
    ladder: tuple[str, ...]      # transient options lines, tried in order on a time-out or failure
    solver: str = ""             # an extra options line (solver_for)
    timeout_scale: float = 1.0
    include: Path | None = None  # the DUT netlist the deck includes (for _deck_key)


# A reduced R+C extraction still holds about 20,000 resistors (runners.netreduce). ngspice's KLU solver ran
# an on-time deck of it 3x faster than the default sparse solver (measured: R network alone, 2059 time
# points, 73 s against more than 250 s); the deck still takes 3-6x as long as on the C-only view.
KLU_ABOVE = 1000           # resistors in the DUT netlist


def solver_for(include: Path) -> tuple[str, float]:
    """(options line, deck time-out factor) for the DUT netlist `include`."""
    n = sum(1 for ln in include.read_text().splitlines() if ln[:1] in "Rr")
    return ("option klu", 6.0) if n > KLU_ABOVE else ("", 1.0)


# A deck equal to one already run in this process, up to the DUT's cell name and file paths, with a DUT
# netlist equal up to that name, gives the same result: it is not run again, its folder is copied. This
# happens for the default clamps (the 1.8 V one is the 3.3 V one's layout under another name; the stress
# and capability decks do not depend on the supply range).
_DONE: dict[str, tuple[SpiceResult, str]] = {}
_DONE_LOCK = threading.Lock()


def _deck_key(deck: str, job: _Job, cell: str) -> str | None:
    if job.include is None or not cell:
        return None
    name = re.compile(rf"\b{re.escape(cell)}\b")
    text = deck.replace(str(job.include), "<dut>").replace(str(job.run_dir), "<run>")
    return hashlib.sha256((name.sub("<cell>", text) + name.sub("<cell>", job.include.read_text())).encode()).hexdigest()


def _run_one(job: _Job, cell: str) -> tuple[SpiceResult, str]:
    key = _deck_key(job.make(f"{job.solver}\n{job.ladder[0]}"), job, cell)
    with _DONE_LOCK:
        done = _DONE.get(key) if key else None
    if done is not None and done[0].run_dir.is_dir():     # (its folder may have been removed since)
        res, opts = done
        shutil.copytree(res.run_dir, job.run_dir, dirs_exist_ok=True)
        return replace(res, run_dir=job.run_dir), opts
    res, opts = _run_ladder(job, cell)
    if key:
        with _DONE_LOCK:
            _DONE[key] = (res, opts)
    return res, opts


def _run_ladder(job: _Job, cell: str) -> tuple[SpiceResult, str]:
    errors: list[ToolError] = []
    ladder = job.ladder
    for k, opts in enumerate(ladder):
        name = job.name if k == 0 else f"{job.name}_retry{k}"
        try:
            deck = job.make(f"{job.solver}\n{opts}" if job.solver else opts)
            return run_deck(deck, job.run_dir, name, cell, job.expect,
                            timeout=(DECK_TIMEOUT if len(ladder) > 1 else 900) * job.timeout_scale), opts
        except ToolError as exc:
            errors.append(exc)
    last = errors[-1]
    raise ToolError(last.tool, cell, last.log, f"{job.name}: every option set failed: "
                    + " | ".join(f"[{o}] {e.message}" for o, e in zip(ladder, errors)))


def _run_jobs(jobs: list[_Job], workers: int | None, cell: str) -> list[tuple[SpiceResult, str]]:
    """Run the decks in parallel (like runners.ngspice.run_many) with a time-out and option ladder per
    deck; order kept; the first ToolError is re-raised after every deck has finished."""
    if not workers:
        try:
            workers = len(os.sched_getaffinity(0))  # the cores this process may use, not the machine's
        except AttributeError:
            workers = os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(_run_one, j, cell) for j in jobs]
        out, first = [], None
        for f in futs:
            try:
                out.append(f.result())
            except ToolError as exc:
                first = first or exc
                out.append(None)
    if first:
        raise first
    return out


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
    """Run the clamp benches on `p` at every corner; Measurements per spec row, corner and case.

    netlist_path None: the schematic netlist of write_netlist(p); otherwise an extracted netlist
    holding subckt p.name with ports VDD VSS. corners: pdk.CORNERS keys, optionally '/<temp C>'
    (default temperature: tt 27 C, fast-NMOS corners 125 C, slow-NMOS corners -40 C); None or empty:
    QUICK_CORNERS or FULL_CORNERS. quick: EFT at the top of the supply range only (full: both ends),
    on-time at 27 C only (full: also at the corner's temperature). benches: a subset of BENCHES
    (planted-fault tests run only what they need).
    """
    unknown = set(benches) - set(BENCHES)
    if unknown:
        raise ValueError(f"unknown clamp benches {sorted(unknown)}; allowed {BENCHES}")
    spec = load_spec()
    run_dir, include = bench_netlist(run_dir, p.name, write_netlist(p), netlist_path)
    gate = _gate_node(include.read_text(), p.name)
    cs = [parse_corner(c) for c in (corners or (QUICK_CORNERS if quick else FULL_CORNERS))]
    temps = leakage_temps(spec)
    ileak_limit = spec.rows["clamp_leakage"].limit
    window = EFT_WINDOW_FACTOR * spec.rows["eft_recovery"].limit
    stresses = spec_stresses()
    t_stress = stress_temperature()
    i_on = ontime_current(spec)
    i_stress = max(abs(s.short_circuit_current) for s in stresses)
    eft_amp = i_stress * EFT_R_SOURCE
    eft_cases = [EftCase(v, sg * eft_amp) for v in eft_supplies(p, spec, quick) for sg in (1, -1)]

    jobs, kinds = [], []

    solver, scale = solver_for(include)

    def job(kind, c, case, make, name, expect, ladder):
        # one folder per deck: ngspice reads .spiceinit at start-up, and run_deck rewrites it
        jobs.append(_Job(make, run_dir / f"{c.name}_{_temp_tag(c.temp)}C" / name, name, expect, ladder,
                         solver, scale, include))
        kinds.append((kind, c, case))

    for c in cs:
        if "powerup" in benches or "leakage" in benches:
            job("powerup_leakage", c, None, lambda o, c=c: powerup_leakage_deck(p, include, c, temps),
                "powerup_leakage", ["ipk_ramp", "vend_ramp", *[f"ileak_{_temp_tag(t)}" for t in temps]], (TRAN_LADDER[0],))
        if "stress" in benches:
            for s in stresses:
                job("stress", c, s, lambda o, c=c, s=s: stress_deck(p, include, c, s, t_stress, o),
                    f"stress_{s.tag}", ["vpk", "ipk", "vend"], TRAN_LADDER)
        if "ontime" in benches:
            for t in sorted({27.0, c.temp}) if not quick else [27.0]:
                job("ontime", c, t, lambda o, c=c, t=t: ontime_deck(p, include, c, t, i_on, gate, o),
                    f"ontime_{_temp_tag(t)}C", ["ipk", "iend", "tstep"], TRAN_LADDER)
        if "eft" in benches:
            for e in eft_cases:
                job("eft", c, e, lambda o, c=c, e=e: eft_deck(p, include, c, e, window, ileak_limit, o),
                    f"eft_{e.tag}", list(EFT_MEAS), EFT_LADDER)
    ran = _run_jobs(jobs, workers, p.name)

    out: list[Measurement] = []
    wum = p.clamp_finger_w * p.clamp_fingers  # um of clamp NMOS width, from the parameters
    opts_now = [""]

    def add(row: str, corner: str, value: float, note: str) -> None:
        out.append(Measurement(BLOCK, row, corner, view, float(value), p.name, note + opts_now[0]))

    neg_vdd = {(c.key, c.temp, s.model): r.measurements["vpk"] for (k, c, s), (r, _) in zip(kinds, ran)
               if k == "stress" and s.polarity < 0}
    for (kind, c, case), (r, o) in zip(kinds, ran):
        m = r.measurements
        opts_now[0] = "" if o == TRAN_LADDER[0] else f" [ngspice options after a stalled first try: {o}]"
        if kind == "powerup_leakage":
            if "powerup" in benches:
                add("clamp_powerup_current", c.label(p.vdd_max), m["ipk_ramp"],
                    f"peak VDD-port current (whole clamp, an upper bound on the clamp NMOS drain current) "
                    f"during an ideal 0 -> {p.vdd_max:g} V ramp in {POWERUP_RAMP * 1e3:g} ms")
            if "leakage" in benches:
                for t in temps:
                    add("clamp_leakage", c.label(p.vdd_max, t), m[f"ileak_{_temp_tag(t)}"],
                        f"whole-clamp DC supply current at {p.vdd_max:g} V, {t:g} C")
        elif kind == "stress":
            s: Stress = case
            add("clamp_finger_current", c.stress_label(t_stress), abs(m["ipk"]) / wum,
                f"{s.label}: peak VDD-port current {_eng(m['ipk'], 'A')} over {wum:g} um of clamp NMOS width")
            if s.polarity < 0:
                continue
            vneg = neg_vdd.get((c.key, c.temp, s.model))
            nnote = (f"; the same source negative: VDD min {vneg:.3g} V (clamp NMOS body diode)"
                     if vneg is not None else "")
            add("clamp_stress_vdd", c.stress_label(t_stress), m["vpk"],
                f"{s.label}: peak VDD over the whole waveform{nnote}")
        elif kind == "ontime":
            t: float = case
            t0 = m["tstep"]
            goff = ""
            if "g_on" in m and "g_off" in m:
                goff = f"; gate above VDD/2 for {_eng(m['g_off'] - m['g_on'], 's')}"
            elif "g_on" in m:
                goff = f"; gate still above VDD/2 at {_eng(ONTIME_WINDOW, 's')}"
            desc = (f"VDD stepped 0 -> {p.vdd_max:g} V in {ONTIME_EDGE * 1e9:g} ns from an ideal source, {t:g} C: "
                    f"time the VDD-port current stays above {_eng(i_on, 'A')} (peak {_eng(m['ipk'], 'A')})")
            if m["ipk"] < i_on:
                add("clamp_on_time", c.label(p.vdd_max, t), 0.0, f"{desc}: never on{goff}")
            elif m["iend"] > i_on:
                add("clamp_on_time", c.label(p.vdd_max, t), ONTIME_WINDOW - t0,
                    f"{desc}: still on at the {_eng(ONTIME_WINDOW, 's')} window end (lower bound){goff}")
            else:
                add("clamp_on_time", c.label(p.vdd_max, t), m["ion_off"] - t0, f"{desc}{goff}")
        elif kind == "eft":
            e: EftCase = case
            tend = m["tpulse_end"]
            desc = (f"{e.label} (short-circuit current = the stress level); VDD peak {m['vmax']:.3g} V, "
                    f"min {m['vmin']:.3g} V")
            end = (f"{_eng(window, 's')} after the pulse: VDD {m['vend']:.4g} V, VDD-port current "
                   f"{_eng(m['iend'], 'A')} (before the pulse: {m['v0']:.4g} V, {_eng(m['i0'], 'A')})")
            if m["bad_end"] > 0.5:
                add("eft_recovery", c.label(e.vdd), window,
                    f"{desc}; NEVER RECOVERED within the simulated window (value = window length after the "
                    f"pulse end): latched, {end}")
            else:
                tl = m.get("tlast", tend)
                add("eft_recovery", c.label(e.vdd), max(0.0, tl - tend),
                    f"{desc}; recovered: VDD within {RAIL_TOL:.0%} of {e.vdd:g} V and current within "
                    f"{_eng(ileak_limit, 'A')} of its static value; {end}")
    return out


# ---------------------------------------------------------------------------------------------- datasheet

def _plot_eft(waves: dict[str, Path], t_pulse: float, title: str, png: Path) -> None:
    """VDD and VDD-port current around the EFT pulse, one line per labelled waveform file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_v, ax_i) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for label, path in waves.items():
        w = read_wrdata(path, ["v", "i"])
        keep = [k for k, t in enumerate(w["x"]) if t >= t_pulse - 1e-6]
        t_us = [(w["x"][k] - t_pulse) * 1e6 for k in keep]
        ax_v.plot(t_us, [w["v"][k] for k in keep], label=label)
        ax_i.plot(t_us, [w["i"][k] * 1e3 for k in keep], label=label)
    ax_v.set_ylabel("VDD (V)")
    ax_i.set_ylabel("VDD-port current (mA)")
    ax_i.set_xlabel("time from the EFT pulse (us)")
    ax_v.set_title(title, fontsize=9)
    ax_v.legend(fontsize=8)
    for ax in (ax_v, ax_i):
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def characterize(p: ClampParams, netlist_path: Path | None, view: str, corners: list[str] | None,
                 quick: bool, run_dir: Path, out_dir: Path, workers: int | None = None) -> list[dict]:
    """Datasheet figures beyond the spec rows, as dicts (section, cell, corner, view, quantity, value,
    unit, note[, plot]):

    * current capability: TLP sweep (CAP_LEVELS) into VDD at every corner, the current at which the
      averaged rail reaches the 5 V gate rating (or the largest current swept); the quick form runs it
      on the extracted view only;
    * on the schematic view, the planted feedback fault (fault_feedback, EFT paper Fig. 2(c)) under the
      positive EFT pulse at the top of the supply range: its latched VDD and VDD-port current (tt only
      in the quick form, every corner in the full form), and a PNG of it against the healthy clamp at
      tt written to out_dir.
    """
    spec = load_spec()
    run_dir, include = bench_netlist(run_dir, p.name, write_netlist(p), netlist_path)
    cs = [parse_corner(c) for c in (corners or (QUICK_CORNERS if quick else FULL_CORNERS))]
    rating = pdk.RATINGS[pdk.NFET_5V].vgs_max
    t_stress = stress_temperature()
    wum = p.clamp_finger_w * p.clamp_fingers
    jobs, kinds = [], []
    for c in cs if (view == "extracted" or not quick) else []:
        folder = run_dir / f"{c.name}_{_temp_tag(c.temp)}C"
        jobs.append(_Job(lambda o, c=c: capability_deck(p, include, c, t_stress, rating, "cap.txt", o),
                         folder / "capability", "capability", ["done"], TRAN_LADDER, *solver_for(include), include))
        kinds.append(("cap", c, folder / "capability" / "cap.txt"))
    fault = replace(p, fault_feedback=True)
    if view == "schematic":
        ileak_limit = spec.rows["clamp_leakage"].limit
        window = EFT_WINDOW_FACTOR * spec.rows["eft_recovery"].limit
        amp = max(abs(s.short_circuit_current) for s in spec_stresses()) * EFT_R_SOURCE
        case = EftCase(supply_range(p, spec)[1], amp)
        _, fault_inc = bench_netlist(run_dir / "fault_feedback", fault.name, write_netlist(fault), None)
        for c in [c for c in cs if c.key == "tt"] if quick else cs:
            folder = run_dir / "fault_feedback" / f"{c.name}_{_temp_tag(c.temp)}C"
            for who, inc in (("fault", fault_inc), ("healthy", include)) if c.key == "tt" else (("fault", fault_inc),):
                jobs.append(_Job(lambda o, c=c, inc=inc, who=who: eft_deck(p, inc, c, case, window, ileak_limit, o,
                                                                           wave=f"{who}.txt"),
                                 folder / who, f"eft_{case.tag}", list(EFT_MEAS), EFT_LADDER, *solver_for(inc), inc))
                kinds.append((who, c, folder / who / f"{who}.txt"))
    ran = _run_jobs(jobs, workers, p.name)
    out: list[dict] = []
    waves: dict[str, Path] = {}
    for (kind, c, path), (r, _) in zip(kinds, ran):
        if kind == "cap":
            pts = read_kv_lines(path)
            amps, reached = capability(pts, rating)
            curve = ", ".join(f"{q['iq']:.3g} A: {q['vq']:.3g} V" for q in pts)
            note = (f"TLP (50 ohm, 10 ns rise, 100 ns) into VDD, VSS grounded, {t_stress:g} C; rail averaged over "
                    f"{CAP_WINDOW[0]:.0%}-{CAP_WINDOW[1]:.0%} of the pulse: {curve}; "
                    + (f"the rail reaches {rating:g} V at {amps:.3g} A ({amps / wum * 1e3:.3g} mA/um of clamp NMOS)"
                       if reached else f"the rail stays below {rating:g} V up to the largest current swept, {amps:.3g} A"))
            out.append(dict(section="Current capability", cell=p.name, corner=c.stress_label(t_stress), view=view,
                            quantity=f"TLP current at a {rating:g} V rail" + ("" if reached else " (at least)"),
                            value=amps, unit="A", note=note))
            continue
        m = r.measurements
        latched = m["bad_end"] > 0.5
        if c.key == "tt":
            waves[f"{'feedback fault' if kind == 'fault' else 'healthy clamp'}"] = path
        if kind == "healthy":
            continue
        out.append(dict(
            section="Planted fault: NMOS+PMOS feedback (EFT paper Fig. 2(c))", cell=p.name, corner=c.label(case.vdd),
            view="schematic", quantity="VDD after the EFT pulse", value=m["vend"], unit="V",
            note=(f"MNFB/MPFB {p.fault_fb_wn:g}/{p.fault_fb_wp:g} um; {case.label}; "
                  f"{'LATCHED' if latched else 'recovered'}: {_eng(window, 's')} after the pulse VDD {m['vend']:.4g} V "
                  f"(rail {case.vdd:g} V) and VDD-port current {_eng(m['iend'], 'A')} "
                  f"(before the pulse {_eng(m['i0'], 'A')}); eft_recovery fails when latched"),
            current=m["iend"], latched=bool(latched)))
    if waves:
        png = Path(out_dir) / f"{p.name}_fault_feedback_eft.png"
        _plot_eft(waves, POWERUP_RAMP + EFT_SETTLE,
                  f"{p.name}, tt 27 C: EFT {case.level:+.3g} V via {EFT_R_SOURCE:g} ohm onto "
                  f"{case.vdd:g} V via {EFT_R_SUPPLY:g} ohm", png)
        for d in out:
            if d["section"].startswith("Planted fault") and d["corner"].startswith("tt/"):
                d["plot"] = png.name
    return out
