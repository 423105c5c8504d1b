"""ngspice benches of the calibration block.

* comparator_offset: fixed-seed mismatch Monte Carlo (tt_mm, seeds 1..mc_runs, 27 C, 3.3 V / 1.8 V):
  per seed a DC sweep of INP around INN = the external reference; the trip point is where OUT (after
  the down-shifter, 1.8 V domain) crosses VDD1/2. measured = 3 sigma of (trip - INN); mean in the note.
* cal_lands: the controller (calib_ctrl.v, Verilator through d_cosim) closes the loop with the
  comparator, the trim interface and the bandgap as transistor netlists (or the stand-in, see
  blockade.calibration.cosim). All 32 start codes at tt and two extreme corners, one short transient
  each, run in parallel; measured = worst |VREF - 1.200 V| in % of 1.200 V after DONE; a run that does
  not reach DONE (FAIL or no finish) is a failed row. The note gives the clock cycles to finish.
"""
from __future__ import annotations

import math
import os
import statistics
from dataclasses import dataclass
from pathlib import Path

from blockade.calibration import cosim
from blockade.calibration.params import CalibrationParams
from blockade.report import Measurement
from blockade.runners import ToolError
from blockade.runners.ngspice import lib_include, mc_control, read_kv_lines, run_deck, run_many
from blockade.spec import load_spec
from blockade.spice import fmt

BLOCK = "calibration"
# Magic 8.3.629 `extract do resistance` merges the substrate island (isosub) of VSS1 into VSS2 ("Ports
# VSS1 and VSS2 are electrically shorted") and `extresist all` then crashes (signal 11), flattened or
# not; the full form therefore extracts parasitic C only. The block's R are its xhigh_po devices
# (hundreds of kOhm); its wiring R (tens of Ohm) is far below what a comparator decision can see.
FULL_EXTRACTION = "c"
VREF_TARGET = 1.200           # brief: VREF after trim 1.20 V
SWEEP_HALF = 3e-3             # trip-point ramps +-3 mV around their centre over 80 % of a compare phase
STATIC_SPAN = 4e-3            # static-offset bisection over +-4 mV ...
STATIC_STEPS = 8              # ... to 31 uV
TRIP_STEPS = 400              # time steps per compare phase (finer steps moved no trip point by 1 uV)
OFFSET_SEEDS_PER_DECK = 10    # decks stay far from the runner's timeout on a busy machine

# corner key -> (lib section, name by what it measures, temperature C, VDD2, VDD1). The extremes pair
# fast devices with heat and the top of both supplies, slow devices with cold and the bottom.
CORNERS = {
    "tt": ("tt", "tt", 27.0, "nom", "nom"),
    "ff": ("ff", "ff", 125.0, "hi", "hi"),
    "ss": ("ss", "ss", -40.0, "lo", "lo"),
}
QUICK_CORNERS = ["tt", "ff", "ss"]


def supplies() -> dict[str, tuple[float, float, float]]:
    """(lo, nom, hi) of each domain from spec rows supply_3v3 / supply_1v8 (nom = 3.3 / 1.8 V)."""
    spec = load_spec()
    out = {}
    for key, nom in (("supply_3v3", 3.3), ("supply_1v8", 1.8)):
        r = spec.rows[key]
        out[key] = (r.lo, nom, r.hi)
    return out


def corner_conditions(key: str) -> tuple[str, str, float, float, float]:
    """(lib section, label, temp, vdd2, vdd1) of a corner key."""
    if key not in CORNERS:
        raise ValueError(f"calibration corner {key!r}: allowed {', '.join(CORNERS)}")
    section, name, temp, s2, s1 = CORNERS[key]
    sup = supplies()
    pick = {"lo": 0, "nom": 1, "hi": 2}
    vdd2 = sup["supply_3v3"][pick[s2]]
    vdd1 = sup["supply_1v8"][pick[s1]]
    return section, f"{name}/{temp:g}C/{vdd2:g}V/{vdd1:g}V", temp, vdd2, vdd1


# ------------------------------------------------------------------------------ comparator offset

@dataclass(frozen=True)
class Phase:
    """One stretch of the comparator's phase inputs (levels 0/1 of AZ, SELA, SELB)."""

    length: float
    az: int
    sela: int
    selb: int


def decision_phases(p: CalibrationParams) -> list[Phase]:
    """One decision cycle as the controller drives it: auto-zero, then compare, half a clock each."""
    half = p.clock_period / 2
    return [Phase(half, 1, 0, 0), Phase(half, 0, 1, 0)]


def midpoint_phases(p: CalibrationParams, hold_b: bool = True) -> list[Phase]:
    """A decision cycle (the comparator settles), HOLD (TB on VREF(X), auto-zero in the first half),
    MID (TA on VREF(Y); TB back on INN half a clock later), as calib_ctrl.v drives them. hold_b =
    False (a planted fault): TB stays on INN, so MID compares VREF(Y) alone."""
    T = p.clock_period
    b = int(hold_b)
    return decision_phases(p) + [Phase(T / 2, 1, 0, b), Phase(T / 2, 0, 0, b), Phase(T / 2, 0, 1, b),
                                 Phase(T / 2, 0, 1, 0)]


def phase_sources(phases: list[Phase], vdd1: float) -> list[str]:
    """PWL sources of AZ, SELA, SELB for the phases, edges of 1 % of the shortest phase."""
    tr = min(ph.length for ph in phases) / 100
    lines = []
    for port in ("az", "sela", "selb"):
        t, pts, level = 0.0, [], getattr(phases[0], port)
        pts.append((0.0, level))
        for ph in phases:
            new = getattr(ph, port)
            if new != level:
                pts += [(t, level), (t + tr, new)]
                level = new
            t += ph.length
        pts.append((t, level))
        lines.append(f"V{port.upper()} {port} 0 PWL(" + " ".join(f"{fmt(x)} {fmt(v * vdd1)}" for x, v in pts) + ")")
    return lines


def trip_deck(p: CalibrationParams, include: Path, section: str, temp: float, vdd2: float, vdd1: float,
              phases: list[Phase], inp_hold: float, inn: float, ramp: tuple[float, float], seeds: list[int] = (),
              outfile: str = "") -> str:
    """The comparator through `phases`; INP stays at inp_hold until the last phase, then ramps from
    ramp[0] to ramp[1] over its middle 80 %; measured: INP where OUT last crosses VDD1/2 (vtrip).
    With seeds: one run per seed (mismatch Monte Carlo, section *_mm), vtrip echoed to outfile."""
    t_last = sum(ph.length for ph in phases[:-1])
    length = phases[-1].length
    t0, t1, t_end = t_last + 0.1 * length, t_last + 0.9 * length, t_last + length
    tr = length / 1000
    rising = ramp[1] > ramp[0]
    lines = [f"* {p.name}: trip point after {len(phases)} phases, INP {'rising' if rising else 'falling'}",
             lib_include(section), f'.include "{include}"',
             f"VDD2 vdd2 0 {fmt(vdd2)}", f"VDD1 vdd1 0 {fmt(vdd1)}", f"VINN inn 0 {fmt(inn)}",
             f"VINP inp 0 PWL(0 {fmt(inp_hold)} {fmt(t_last)} {fmt(inp_hold)} {fmt(t_last + tr)} {fmt(ramp[0])} "
             f"{fmt(t0)} {fmt(ramp[0])} {fmt(t1)} {fmt(ramp[1])} {fmt(t_end)} {fmt(ramp[1])})",
             *phase_sources(phases, vdd1),
             f"XC vdd2 0 inp inn vdd1 0 az sela selb out {p.name}", "", f".options temp={fmt(temp)}"]
    step = length / TRIP_STEPS
    body = (f"tran {fmt(step)} {fmt(t_end)} 0 {fmt(step)}\n"
            f"meas tran tx when v(out)={fmt(vdd1 / 2)} {'rise' if rising else 'fall'}=last from={fmt(t_last + tr)}\n"
            "meas tran vtrip find v(inp) at=tx\n"
            f"let trip_uv = (vtrip - {fmt(inn)}) * 1e6\n")
    if seeds:
        lines.append(mc_control(seeds, body + 'echo "seed={seed} trip_uv=$&trip_uv" >> {outfile}\n', outfile))
    else:
        lines += [".control", body.rstrip("\n"), ".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def decision_deck(p: CalibrationParams, include: Path, key: str, v: float) -> str:
    """One decision cycle at corner `key` with INP = INN + v throughout (the comparator connects INP
    only in the compare half); measured: OUT at the end (vo)."""
    section, _, temp, vdd2, vdd1 = corner_conditions(key)
    T = p.clock_period
    lines = [f"* {p.name}: one decision, INP = INN {v * 1e6:+.0f} uV, {key}", lib_include(section), f'.include "{include}"',
             f"VDD2 vdd2 0 {fmt(vdd2)}", f"VDD1 vdd1 0 {fmt(vdd1)}", f"VINN inn 0 {fmt(VREF_TARGET)}",
             f"VINP inp 0 {fmt(VREF_TARGET + v)}", *phase_sources(decision_phases(p), vdd1),
             f"XC vdd2 0 inp inn vdd1 0 az sela selb out {p.name}",
             ".control", f"option temp={fmt(temp)}", f"tran {fmt(T / 400)} {fmt(T)} 0 {fmt(T / 400)}",
             f"meas tran vo find v(out) at={fmt(0.999 * T)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_static_offset(p: CalibrationParams, include: Path, run_dir: Path, corners: list[str],
                      steps: int = STATIC_STEPS, workers: int | None = None) -> dict[str, float]:
    """Per corner (no mismatch), the input step v = INP - INN at which a decision flips, by bisection
    over +-STATIC_SPAN (steps decisions, each a deck of its own; corners in parallel): the offset the
    closed loop sees. On the extracted view it is the layout's systematic offset (the ramp bench sees
    hysteresis there)."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)

    def one(key: str) -> float:
        lo, hi = -STATIC_SPAN, STATIC_SPAN
        for k in range(steps):
            mid = (lo + hi) / 2
            vo = run_deck(decision_deck(p, include, key, mid), run_dir / key, f"step{k}", cell=p.name,
                          expect=["vo"])["vo"]
            lo, hi = (lo, mid) if vo > corner_conditions(key)[4] / 2 else (mid, hi)
        return (lo + hi) / 2
    with ThreadPoolExecutor(workers or len(os.sched_getaffinity(0))) as pool:
        return dict(zip(corners, pool.map(one, corners)))


RAMPS = {"up": (VREF_TARGET - SWEEP_HALF, VREF_TARGET + SWEEP_HALF),
         "dn": (VREF_TARGET + SWEEP_HALF, VREF_TARGET - SWEEP_HALF)}


def run_offset(p: CalibrationParams, include: Path, run_dir: Path, workers: int | None = None,
               ways: tuple[str, ...] = ("up", "dn")) -> tuple[float, float, int]:
    """(3 sigma, mean, runs) of the comparator's input offset after auto-zero, V: seeds 1..mc_runs,
    each a decision cycle with INP ramping through INN in the compare half, rising ("up") and falling
    ("dn"): the trip point is their mean (the comparator's delay cancels). With one way only (the CI
    form, half the runs) the mean includes the delay, a shift common to all seeds (measured 55 uV
    rising, -41 uV falling over the 40 seeds), and sigma is that of the one-way trip points. Decks of
    at most OFFSET_SEEDS_PER_DECK seeds run in parallel (the same seed gives the same draw in any deck)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    workers = workers or len(os.sched_getaffinity(0))
    seeds = list(range(1, p.mc_runs + 1))
    chunk = min(math.ceil(len(ways) * len(seeds) / workers), OFFSET_SEEDS_PER_DECK)
    jobs, names = [], {}
    for k in range(0, len(seeds), chunk):
        part = seeds[k:k + chunk]
        for way in ways:
            ramp = RAMPS[way]
            name = f"offset_mc_{way}_{part[0]}_{part[-1]}"
            (run_dir / f"{name}.txt").unlink(missing_ok=True)
            deck = trip_deck(p, include, "tt_mm", 27.0, 3.3, 1.8, decision_phases(p), VREF_TARGET, VREF_TARGET,
                             ramp, part, f"{name}.txt")
            jobs.append((deck, run_dir, name, []))
            names.setdefault(way, []).append(name)
    run_many(jobs, workers=workers, cell=p.name)
    trips: dict[str, dict[int, float]] = {}
    for way, files in names.items():
        for name in files:
            f = run_dir / f"{name}.txt"
            for r in read_kv_lines(f) if f.is_file() else []:
                if "trip_uv" in r:
                    trips.setdefault(way, {})[int(r["seed"])] = r["trip_uv"] * 1e-6
    both = [s for s in seeds if all(s in trips.get(w, {}) for w in ways)]
    if len(both) < p.mc_runs:
        raise ToolError("ngspice", p.name, run_dir / f"{jobs[0][2]}.log",
                        f"offset Monte Carlo: {len(both)} of {p.mc_runs} seeds gave a trip point ({', '.join(ways)}; "
                        f"ramp +-{SWEEP_HALF * 1e3:g} mV)")
    offs = [statistics.fmean(trips[w][s] for w in ways) for s in both]
    return 3 * statistics.stdev(offs), statistics.fmean(offs), len(offs)


# ------------------------------------------------------------------------------ calibration lands

def _tile_netlists(run_dir: Path) -> tuple[Path, Path]:
    """Schematic netlists of the default bandgap and trim interface (their own writers)."""
    from blockade.bandgap.netlist import write_netlist as bandgap_netlist
    from blockade.bandgap.params import BandgapParams
    from blockade.trim_if.netlist import write_netlist as trim_if_netlist
    from blockade.trim_if.params import TrimIfParams
    run_dir.mkdir(parents=True, exist_ok=True)
    bg, ti = run_dir / "bandgap.spice", run_dir / "trim_if.spice"
    bg.write_text(bandgap_netlist(BandgapParams()))
    ti.write_text(trim_if_netlist(TrimIfParams()))
    return bg, ti


def analog_side(kind: str, run_dir: Path, bandgap: Path | None = None,
                trim_if: Path | None = None) -> cosim.AnalogSide:
    """'tile' (trim_if + bandgap), 'bandgap' (bandgap driven at 3.3 V by the bridge) or 'standin'."""
    if kind == "standin":
        return cosim.standin_analog()
    if bandgap is None or (kind == "tile" and trim_if is None):
        bg, ti = _tile_netlists(run_dir)
        bandgap, trim_if = bandgap or bg, trim_if or ti
    if kind == "tile":
        return cosim.tile_analog(Path(bandgap).resolve(), Path(trim_if).resolve())
    if kind == "bandgap":
        return cosim.bandgap_analog(Path(bandgap).resolve())
    raise ValueError(f"analog side {kind!r}: allowed tile, bandgap, standin")


def run_cal_lands(p: CalibrationParams, run_dir: Path, corners: list[str] | None = None,
                  analog: str = "tile", start_codes: list[int] | None = None, bandgap: Path | None = None,
                  trim_if: Path | None = None, workers: int | None = None, mc_seeds: list[int] = (),
                  mc_codes: list[int] = (0, 31), comparator: Path | None = None, view: str = "schematic"
                  ) -> tuple[list[Measurement], list[cosim.CosimResult]]:
    """Start codes (default: all 32) at each corner, and mc_codes for each Monte Carlo seed (lib `mc`,
    process + mismatch of every device, bandgap and comparator alike, 27 C, nominal supplies), all in
    parallel. One Measurement per corner and one for the Monte Carlo runs: worst |VREF - 1.200 V| in %
    after DONE; a run that did not reach DONE counts as inf. comparator: its netlist (None: schematic)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    workers = workers or len(os.sched_getaffinity(0))     # the cores this process may use (taskset)
    so = cosim.build_model()
    side = analog_side(analog, run_dir, bandgap, trim_if)
    cmp_path = Path(comparator).resolve() if comparator else cosim.write_comparator(p, run_dir)
    codes = list(range(2 ** cosim.BITS)) if start_codes is None else list(start_codes)
    corners = QUICK_CORNERS if corners is None else corners
    sup = supplies()
    cases = []          # (group key, label, lib section, temp, vdd2, vdd1, start code, seed)
    for key in corners:
        section, label, temp, vdd2, vdd1 = corner_conditions(key)
        cases += [(key, label, section, temp, vdd2, vdd1, sc, None) for sc in codes]
    mc_label = f"mc/27C/{sup['supply_3v3'][1]:g}V/{sup['supply_1v8'][1]:g}V"
    for seed in mc_seeds:
        cases += [("mc", mc_label, "mc", 27.0, sup["supply_3v3"][1], sup["supply_1v8"][1], sc, seed)
                  for sc in mc_codes]
    def job(case: tuple, rung: int) -> tuple[str, Path, str, list[str]]:
        key, _, section, temp, vdd2, vdd1, sc, seed = case
        opts, ramp = cosim.ABORT_LADDER[rung - 1] if rung else ("", 100)
        deck = cosim.cosim_deck(p, side, so, cmp_path, section, temp, vdd2, vdd1, sc, VREF_TARGET, seed=seed,
                                options=opts, code_ramp=ramp)
        name = (f"cosim_{sc:02d}" if seed is None else f"cosim_s{seed:02d}_{sc:02d}") + (f"_r{rung}" if rung else "")
        return deck, run_dir / f"{analog}_{view}_{key}", name, cosim.EXPECT

    results = run_many([job(c, 0) for c in cases], workers=workers, cell=p.name)
    reran: set[int] = set()
    for rung in range(1, len(cosim.ABORT_LADDER) + 1):
        again = [k for k, r in enumerate(results) if cosim.ABORTED in r.log.read_text(errors="replace")]
        if not again:
            break
        reran.update(again)
        for k, r in zip(again, run_many([job(cases[k], rung) for k in again], workers=workers, cell=p.name)):
            results[k] = r
    out: list[Measurement] = []
    all_runs: list[cosim.CosimResult] = []
    groups: dict[str, list[tuple[cosim.CosimResult, int | None]]] = {}
    labels, reran_in = {}, {}
    for k, (res, (key, label, _, _, vdd2, vdd1, sc, seed)) in enumerate(zip(results, cases)):
        high = vdd1 if side.code_high == "vdd1" else vdd2
        r = cosim.parse_cosim(res, p, sc, high, vdd1)
        all_runs.append(r)
        groups.setdefault(key, []).append((r, seed))
        labels[key] = label
        reran_in[key] = reran_in.get(key, 0) + (k in reran)
    for key, pairs in groups.items():
        runs = [r for r, _ in pairs]
        errs = [abs(r.vref - VREF_TARGET) / VREF_TARGET * 100 if r.done else math.inf for r in runs]
        worst = max(errs)
        iw = errs.index(worst)
        cyc = [r.cycles for r in runs if r.cycles is not None]
        bad = [(r.start_code, s) if s else r.start_code for r, s in pairs if not r.done]
        seeds = sorted({s for _, s in pairs if s})
        what = (f"{len(seeds)} Monte Carlo seeds {seeds[0]}..{seeds[-1]} x start codes {sorted(set(mc_codes))}"
                if seeds else f"start codes {_ranges(sorted({r.start_code for r in runs}))}")
        at = f"start code {runs[iw].start_code}" + (f", seed {pairs[iw][1]}" if pairs[iw][1] else "")
        note = (f"{what}, analog side {side.name}; worst at {at} (final code {runs[iw].code}, VREF "
                f"{runs[iw].vref:.5f} V); final codes {sorted({r.code for r in runs})}; clock cycles start to DONE: "
                f"min {min(cyc) if cyc else '-'} max {max(cyc) if cyc else '-'} (clock {p.clock_period * 1e6:g} us)")
        if bad:
            note += f"; NOT DONE from {bad}"
        if reran_in[key]:
            note += (f"; {reran_in[key]} run(s) aborted by ngspice ({cosim.ABORTED}) ran again with "
                     + " / ".join(f"{o or 'default'}, code ramp T/{n}" for o, n in cosim.ABORT_LADDER))
        if side.name == "standin":
            note = "BENCH STAND-IN, not the tile; " + note
        out.append(Measurement(BLOCK, "cal_lands", labels[key], view, worst,
                               cell=p.name if side.name != "standin" else "cal_standin", note=note))
    return out, all_runs


def _ranges(xs: list[int]) -> str:
    """[0, 1, 2, 5] -> '0..2, 5'."""
    out, k = [], 0
    while k < len(xs):
        j = k
        while j + 1 < len(xs) and xs[j + 1] == xs[j] + 1:
            j += 1
        out.append(f"{xs[k]}..{xs[j]}" if j > k else f"{xs[k]}")
        k = j + 1
    return ", ".join(out)


# Which runs each form makes (corners tt, ff, ss unless "corners" says less). Full form: the offset
# Monte Carlo on the schematic, all 32 start codes and the 40 Monte Carlo seeds on the schematic; on
# the extracted comparator the static offset at tt, ff, ss and three start codes per corner. Quick (CI)
# form: the offset Monte Carlo on the schematic with rising ramps only (half the runs), one start code
# per corner, one Monte Carlo seed; on the extracted comparator the static offset at tt (the layout's
# systematic offset; closed-loop runs on the extracted view, 520 s of CPU for start codes 0, 16 and 31
# at tt, stay out of CI's time budget). Start codes next to the landing code keep the CI runs short; the landing code does not
# depend on the start code (the bracket of a monotonic ladder is unique, hand analysis section 4.1):
# the start code changes the path and the cycle count, which the unit bench covers for every start code.
FORMS = {
    ("quick", "schematic"): {"offset": True, "ramps": ("up",), "codes": [17], "mc_seeds": [1], "mc_codes": [16]},
    ("quick", "extracted"): {"offset": False, "static": ["tt"], "codes": [], "mc_seeds": [], "mc_codes": [],
                             "corners": ["tt"]},
    ("full", "schematic"): {"offset": True, "codes": list(range(32)), "mc_seeds": list(range(1, 41)),
                            "mc_codes": [0]},
    ("full", "extracted"): {"offset": False, "static": ["tt", "ff", "ss"], "codes": [0, 16, 31], "mc_seeds": [],
                            "mc_codes": []},
}


def run_calibration_benches(p: CalibrationParams, netlist_path: Path | None, view: str,
                            corners: list[str] | None, quick: bool, run_dir: Path,
                            analog: str = "tile", workers: int | None = None) -> list[Measurement]:
    """Rows comparator_offset and cal_lands. netlist_path: the comparator netlist (None: schematic
    of write_netlist(p)); corners: sign-off corner names, of which tt, ff and ss (typical and the two
    extremes, see CORNERS) are run; start codes and seeds by FORMS."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    include = Path(netlist_path).resolve() if netlist_path else cosim.write_comparator(p, run_dir)
    form = FORMS[("quick" if quick else "full", view)]
    keys = [c for c in (corners or QUICK_CORNERS) if c in CORNERS and c in form.get("corners", CORNERS)]
    out = []
    if form["offset"]:
        ways = form.get("ramps", ("up", "dn"))
        three_sigma, mean, n = run_offset(p, include, run_dir / "offset", workers, ways)
        how = "rising ramp only (mean includes the decision delay)" if ways == ("up",) else "mean of rising and falling ramps"
        out.append(Measurement(BLOCK, "comparator_offset", "tt_mm/27C/3.3V/1.8V", view, three_sigma, cell=p.name,
                               note=f"3 sigma of the trip point - INN after auto-zero over {n} fixed seeds 1..{n}, "
                                    f"{how}; mean {mean * 1e3:.3f} mV"))
    static = [c for c in form.get("static", []) if c in keys]
    for key, off in run_static_offset(p, include, run_dir / "static", static, workers=workers).items():
        out.append(Measurement(BLOCK, "comparator_offset", corner_conditions(key)[1], view, abs(off), cell=p.name,
                               note=f"systematic offset {off * 1e3:+.3f} mV (static threshold by bisection, no "
                                    "mismatch); add the schematic Monte Carlo's 3 sigma for the total"))
    if form["codes"] or form["mc_seeds"]:
        lands, _ = run_cal_lands(p, run_dir / "cosim", keys, analog=analog, start_codes=form["codes"],
                                 workers=workers, mc_seeds=form["mc_seeds"], mc_codes=form["mc_codes"],
                                 comparator=include, view=view)
        out += lands
    return out


# ------------------------------------------------------------------------------ midpoint decision

def run_midpoint(p: CalibrationParams, include: Path, run_dir: Path, corners: list[str],
                 step: float = 5.1e-3, workers: int | None = None, hold_b: bool = True,
                 orders: tuple[str, ...] = ("up", "dn"), with_offset: bool = True) -> dict[str, dict[str, float]]:
    """Per corner, the nearer-code decision as the controller drives it (a decision, HOLD with
    VREF(X) on INP, MID with INP ramping through VREF(Y)): it should trip where VREF(Y) = 2 INN -
    VREF(X), i.e. where the bracket's midpoint crosses INN. Returned per bracket order ("up": Y above
    X, "dn"): mid_<order> = (VREF(X) + VREF(Y) at the trip) / 2 - INN in V (mean of a rising and a
    falling ramp), and offset = a plain decision's trip point - INN, for comparison."""
    jobs, meta = [], []
    for key in corners:
        section, _, temp, vdd2, vdd1 = corner_conditions(key)
        for order in orders:
            vx = VREF_TARGET - step / 2 if order == "up" else VREF_TARGET + step / 2
            vy = 2 * VREF_TARGET - vx
            for way, ramp in (("r", (vy - SWEEP_HALF, vy + SWEEP_HALF)), ("f", (vy + SWEEP_HALF, vy - SWEEP_HALF))):
                jobs.append((trip_deck(p, include, section, temp, vdd2, vdd1, midpoint_phases(p, hold_b), vx, VREF_TARGET,
                                       ramp), Path(run_dir), f"mid_{key}_{order}_{way}", ["vtrip"]))
                meta.append((key, f"mid_{order}", vx))
        for way, ramp in (("r", RAMPS["up"]), ("f", RAMPS["dn"])) if with_offset else ():
            jobs.append((trip_deck(p, include, section, temp, vdd2, vdd1, decision_phases(p), VREF_TARGET,
                                   VREF_TARGET, ramp), Path(run_dir), f"dec_{key}_{way}", ["vtrip"]))
            meta.append((key, "offset", None))
    res = run_many(jobs, workers=workers, cell=p.name)
    out: dict[str, dict[str, float]] = {}
    for k in range(0, len(res), 2):
        key, what, vx = meta[k]
        trip = (res[k]["vtrip"] + res[k + 1]["vtrip"]) / 2
        out.setdefault(key, {})[what] = trip - VREF_TARGET if vx is None else (vx + trip) / 2 - VREF_TARGET
    return out
