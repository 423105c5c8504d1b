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
from pathlib import Path

from blockade.calibration import cosim
from blockade.calibration.params import CalibrationParams
from blockade.report import Measurement
from blockade.runners import ToolError
from blockade.runners.ngspice import lib_include, mc_control, read_kv_lines, run_many
from blockade.spec import load_spec
from blockade.spice import fmt

BLOCK = "calibration"
VREF_TARGET = 1.200           # brief: VREF after trim 1.20 V
SWEEP_HALF = 10e-3            # offset sweep +-10 mV around the reference
SWEEP_STEP = 50e-6            # 50 uV steps; `meas when` interpolates the (sharp) output edge
OFFSET_SEEDS_PER_DECK = 10    # about 12 s of one core per deck: far from the runner's timeout on a busy machine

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

def offset_deck(p: CalibrationParams, include: Path, seeds: list[int], outfile: str,
                vref: float = VREF_TARGET) -> str:
    lo, hi = vref - SWEEP_HALF, vref + SWEEP_HALF
    body = (f"dc VINP {fmt(lo)} {fmt(hi)} {fmt(SWEEP_STEP)}\n"
            f"meas dc vtrip when v(out)={fmt(0.9)} cross=1\n"
            'echo "seed={seed} vtrip=$&vtrip" >> {outfile}\n')
    lines = [f"* {p.name}: input offset, mismatch Monte Carlo", lib_include("tt_mm"), f'.include "{include}"',
             "VDD2 vdd2 0 3.3", "VDD1 vdd1 0 1.8", f"VINN inn 0 {fmt(vref)}", f"VINP inp 0 {fmt(vref)}",
             f"XC vdd2 0 inp inn vdd1 0 0 out {p.name}", "", ".options temp=27",
             mc_control(seeds, body, outfile), ".end"]
    return "\n".join(lines) + "\n"


def run_offset(p: CalibrationParams, include: Path, run_dir: Path, workers: int | None = None
               ) -> tuple[float, float, int]:
    """(3 sigma, mean, runs) of the comparator's input offset, V: seeds 1..mc_runs, split in decks
    of at most OFFSET_SEEDS_PER_DECK run in parallel (the same seed gives the same draw in any deck)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    workers = workers or len(os.sched_getaffinity(0))
    seeds = list(range(1, p.mc_runs + 1))
    chunk = min(math.ceil(len(seeds) / workers), OFFSET_SEEDS_PER_DECK)
    parts = [seeds[k:k + chunk] for k in range(0, len(seeds), chunk)]
    jobs = []
    for part in parts:
        name = f"offset_mc_{part[0]}_{part[-1]}"
        (run_dir / f"{name}.txt").unlink(missing_ok=True)
        jobs.append((offset_deck(p, include, part, f"{name}.txt"), run_dir, name, []))
    run_many(jobs, workers=workers, cell=p.name)
    rows = []
    for _, _, name, _ in jobs:
        f = run_dir / f"{name}.txt"
        rows += read_kv_lines(f) if f.is_file() else []
    offs = [r["vtrip"] - VREF_TARGET for r in rows if "vtrip" in r]
    if len(offs) < p.mc_runs:
        raise ToolError("ngspice", p.name, run_dir / f"{jobs[0][2]}.log",
                        f"offset Monte Carlo: {len(offs)} of {p.mc_runs} seeds gave a trip point "
                        f"(sweep +-{SWEEP_HALF * 1e3:g} mV)")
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
    jobs = []
    for key, label, section, temp, vdd2, vdd1, sc, seed in cases:
        deck = cosim.cosim_deck(p, side, so, cmp_path, section, temp, vdd2, vdd1, sc, VREF_TARGET, seed=seed)
        name = f"cosim_{sc:02d}" if seed is None else f"cosim_s{seed:02d}_{sc:02d}"
        jobs.append((deck, run_dir / f"{analog}_{view}_{key}", name, cosim.EXPECT))
    results = run_many(jobs, workers=workers, cell=p.name)
    out: list[Measurement] = []
    all_runs: list[cosim.CosimResult] = []
    groups: dict[str, list[tuple[cosim.CosimResult, int | None]]] = {}
    labels = {}
    for res, (key, label, _, _, vdd2, vdd1, sc, seed) in zip(results, cases):
        high = vdd1 if side.code_high == "vdd1" else vdd2
        r = cosim.parse_cosim(res, p, sc, high, vdd1)
        all_runs.append(r)
        groups.setdefault(key, []).append((r, seed))
        labels[key] = label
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
# Monte Carlo on both views, all 32 start codes and the 40 Monte Carlo seeds on the schematic, three
# start codes per corner on the extracted comparator. Quick (CI) form: the offset Monte Carlo on the
# schematic (the extracted view only adds capacitance, which a DC trip point does not see), one start
# code per corner, one Monte Carlo seed, and one run on the extracted comparator at tt. Start codes
# next to the landing code keep the CI runs short; the landing code does not depend on the start code
# (the bracket of a monotonic ladder is unique, hand analysis section 4.1): the start code changes the
# path and the cycle count, which the unit bench covers for every start code.
FORMS = {
    ("quick", "schematic"): {"offset": True, "codes": [17], "mc_seeds": [1], "mc_codes": [16]},
    ("quick", "extracted"): {"offset": False, "codes": [15], "mc_seeds": [], "mc_codes": [], "corners": ["tt"]},
    ("full", "schematic"): {"offset": True, "codes": list(range(32)), "mc_seeds": list(range(1, 41)),
                            "mc_codes": [0]},
    ("full", "extracted"): {"offset": True, "codes": [0, 16, 31], "mc_seeds": [], "mc_codes": []},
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
        three_sigma, mean, n = run_offset(p, include, run_dir / "offset", workers)
        out.append(Measurement(BLOCK, "comparator_offset", "tt_mm/27C/3.3V/1.8V", view, three_sigma, cell=p.name,
                               note=f"3 sigma of the trip point - INN over {n} fixed seeds 1..{n}; "
                                    f"mean {mean * 1e3:.3f} mV"))
    lands, _ = run_cal_lands(p, run_dir / "cosim", keys, analog=analog, start_codes=form["codes"],
                             workers=workers, mc_seeds=form["mc_seeds"], mc_codes=form["mc_codes"],
                             comparator=include, view=view)
    out += lands
    return out


# ------------------------------------------------------------------------------ midpoint decision

def midpoint_deck(p: CalibrationParams, include: Path, key: str, vx: float, vy: float, rising: bool) -> str:
    """The comparator alone doing the nearer-code decision as the controller drives it: INP = vx
    (HOLD low), HOLD rises (SA keeps vx), INP steps to vy, then INN ramps slowly through the bracket
    (up or down). OUT flips where INN crosses the comparator's effective midpoint."""
    section, _, temp, vdd2, vdd1 = corner_conditions(key)
    t_hold, t_step, t_ramp, t_end = 20e-6, 30e-6, 50e-6, 450e-6
    lo, hi = min(vx, vy) - 1e-3, max(vx, vy) + 1e-3
    a, b = (lo, hi) if rising else (hi, lo)
    tr = 200e-9
    lines = [f"* nearer-code decision: vx {vx} vy {vy}, INN {'rising' if rising else 'falling'}",
             lib_include(section), f'.include "{include}"',
             f"VDD2 vdd2 0 {fmt(vdd2)}", f"VDD1 vdd1 0 {fmt(vdd1)}",
             f"VINP inp 0 PWL(0 {fmt(vx)} {fmt(t_step)} {fmt(vx)} {fmt(t_step + tr)} {fmt(vy)})",
             f"VHOLD hold 0 PWL(0 0 {fmt(t_hold)} 0 {fmt(t_hold + tr)} {fmt(vdd1)})",
             f"VINN inn 0 PWL(0 {fmt(a)} {fmt(t_ramp)} {fmt(a)} {fmt(t_end)} {fmt(b)})",
             f"XC vdd2 0 inp inn vdd1 0 hold out {p.name}",
             ".control", f"option temp={fmt(temp)}",
             f"tran 1e-7 {fmt(t_end)} 0 5e-7",
             f"meas tran tx when v(out)={fmt(vdd1 / 2)} {'fall' if rising else 'rise'}=last",
             "meas tran vth find v(inn) at=tx",
             f"meas tran sahold find v(xc.sa) at={fmt(t_step - 1e-6)}",
             f"meas tran samid find v(xc.sa) at={fmt(t_ramp)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_midpoint(p: CalibrationParams, include: Path, run_dir: Path, corners: list[str],
                 step: float = 5.1e-3, workers: int | None = None) -> dict[str, dict[str, float]]:
    """Per corner: where between X (0) and Y (1) the decision threshold sits (0.5 is the midpoint),
    for both orders of the bracket (Y above and below X), the threshold being the mean of a rising
    and a falling INN ramp (their comparator delays cancel); and SA's move when INP steps, as a
    fraction of the step (charge coupling through the held half of the pair)."""
    jobs, meta = [], []
    for key in corners:
        for vx, vy in ((VREF_TARGET, VREF_TARGET + step), (VREF_TARGET + step, VREF_TARGET)):
            for rising in (True, False):
                name = f"mid_{key}_{'up' if vy > vx else 'dn'}_{'r' if rising else 'f'}"
                jobs.append((midpoint_deck(p, include, key, vx, vy, rising), Path(run_dir), name,
                             ["vth", "sahold", "samid"]))
                meta.append((key, vx, vy))
    res = run_many(jobs, workers=workers, cell=p.name)
    out: dict[str, dict[str, float]] = {}
    for k in range(0, len(res), 2):
        key, vx, vy = meta[k]
        th = (res[k]["vth"] + res[k + 1]["vth"]) / 2
        tag = "up" if vy > vx else "dn"
        d = out.setdefault(key, {})
        d[f"frac_{tag}"] = (th - vx) / (vy - vx)
        d[f"couple_{tag}"] = (res[k]["samid"] - res[k]["sahold"]) / (vy - vx)
    return out
