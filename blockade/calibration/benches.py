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
import statistics
from pathlib import Path

from blockade.calibration import cosim
from blockade.calibration.params import CalibrationParams
from blockade.report import Measurement
from blockade.runners import ToolError
from blockade.runners.ngspice import lib_include, mc_control, read_kv_lines, run_deck, run_many
from blockade.spec import load_spec
from blockade.spice import fmt

BLOCK = "calibration"
VREF_TARGET = 1.200           # brief: VREF after trim 1.20 V
SWEEP_HALF = 10e-3            # offset sweep +-10 mV around the reference
SWEEP_STEP = 50e-6            # 50 uV steps; `meas when` interpolates the (sharp) output edge

# corner key -> (lib section, name by what it measures, temperature C, VDD2, VDD1). The extremes pair
# fast devices with heat and the top of both supplies, slow devices with cold and the bottom.
CORNERS = {
    "tt": ("tt", "tt", 27.0, "nom", "nom"),
    "ff": ("ff", "ff", 125.0, "hi", "hi"),
    "ss": ("ss", "ss", -40.0, "lo", "lo"),
}
QUICK_CORNERS = ["tt", "ff", "ss"]
FULL_CORNERS = ["tt", "ff", "ss"]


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

def offset_deck(p: CalibrationParams, include: Path, vref: float = VREF_TARGET) -> str:
    lo, hi = vref - SWEEP_HALF, vref + SWEEP_HALF
    body = (f"dc VINP {fmt(lo)} {fmt(hi)} {fmt(SWEEP_STEP)}\n"
            f"meas dc vtrip when v(out)={fmt(0.9)} cross=1\n"
            'echo "seed={seed} vtrip=$&vtrip" >> {outfile}\n')
    lines = [f"* {p.name}: input offset, mismatch Monte Carlo", lib_include("tt_mm"), f'.include "{include}"',
             "VDD2 vdd2 0 3.3", "VDD1 vdd1 0 1.8", f"VINN inn 0 {fmt(vref)}", f"VINP inp 0 {fmt(vref)}",
             f"XC vdd2 0 inp inn vdd1 0 out {p.name}", "", ".options temp=27",
             mc_control(list(range(1, p.mc_runs + 1)), body, "offset_mc.txt"), ".end"]
    return "\n".join(lines) + "\n"


def run_offset(p: CalibrationParams, include: Path, run_dir: Path) -> tuple[float, float, int]:
    """(3 sigma, mean, runs) of the comparator's input offset, V."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "offset_mc.txt").unlink(missing_ok=True)
    run_deck(offset_deck(p, include), run_dir, "offset_mc", cell=p.name)
    mc_file = run_dir / "offset_mc.txt"
    rows = read_kv_lines(mc_file) if mc_file.is_file() else []
    offs = [r["vtrip"] - VREF_TARGET for r in rows if "vtrip" in r]
    if len(offs) < p.mc_runs:
        raise ToolError("ngspice", p.name, run_dir / "offset_mc.log",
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
                  trim_if: Path | None = None, workers: int | None = None
                  ) -> tuple[list[Measurement], list[cosim.CosimResult]]:
    """All start codes (default: all 32) at each corner, in parallel. One Measurement per corner
    (worst |VREF - 1.200 V| in %; a run that did not reach DONE counts as inf)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    so = cosim.build_model()
    side = analog_side(analog, run_dir, bandgap, trim_if)
    cmp_path = cosim.write_comparator(p, run_dir)
    codes = list(range(2 ** cosim.BITS)) if start_codes is None else list(start_codes)
    corners = corners or QUICK_CORNERS
    jobs, meta = [], []
    for key in corners:
        section, label, temp, vdd2, vdd1 = corner_conditions(key)
        cdir = run_dir / f"{analog}_{key}"
        for sc in codes:
            deck = cosim.cosim_deck(p, side, so, cmp_path, section, temp, vdd2, vdd1, sc, VREF_TARGET)
            jobs.append((deck, cdir, f"cosim_{sc:02d}", cosim.EXPECT))
            meta.append((key, label, sc, vdd2, vdd1))
    results = run_many(jobs, workers=workers, cell=p.name)
    out: list[Measurement] = []
    all_runs: list[cosim.CosimResult] = []
    by_corner: dict[str, list[cosim.CosimResult]] = {}
    labels = {}
    for res, (key, label, sc, vdd2, vdd1) in zip(results, meta):
        high = vdd1 if side.code_high == "vdd1" else vdd2
        r = cosim.parse_cosim(res, p, sc, high, vdd1)
        all_runs.append(r)
        by_corner.setdefault(key, []).append(r)
        labels[key] = label
    for key, runs in by_corner.items():
        errs = [abs(r.vref - VREF_TARGET) / VREF_TARGET * 100 if r.done else math.inf for r in runs]
        worst = max(errs)
        iw = errs.index(worst)
        cyc = [r.cycles for r in runs if r.cycles is not None]
        bad = [r.start_code for r in runs if not r.done]
        codes_final = sorted({r.code for r in runs})
        note = (f"{len(runs)} start codes, analog side {side.name}; worst at start code {runs[iw].start_code} "
                f"(final code {runs[iw].code}, VREF {runs[iw].vref:.5f} V); final codes {codes_final}; "
                f"clock cycles to DONE: min {min(cyc) if cyc else '-'} max {max(cyc) if cyc else '-'} "
                f"(clock {p.clock_period * 1e6:g} us)")
        if bad:
            note += f"; NOT DONE from start codes {bad}"
        if side.name == "standin":
            note = "BENCH STAND-IN, not the tile; " + note
        out.append(Measurement(BLOCK, "cal_lands", labels[key], "schematic", worst,
                               cell=p.name if side.name != "standin" else "cal_standin", note=note))
    return out, all_runs


def run_calibration_benches(p: CalibrationParams, netlist_path: Path | None, view: str,
                            corners: list[str] | None, quick: bool, run_dir: Path,
                            analog: str = "tile", workers: int | None = None) -> list[Measurement]:
    """Rows comparator_offset and cal_lands. netlist_path: the comparator netlist (None: schematic
    of write_netlist(p)); corners: keys of CORNERS (default tt, ff, ss: typical and the two extremes,
    quick or not: the row always runs all 32 start codes)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    include = Path(netlist_path).resolve() if netlist_path else cosim.write_comparator(p, run_dir)
    out = []
    three_sigma, mean, n = run_offset(p, include, run_dir / "offset")
    out.append(Measurement(BLOCK, "comparator_offset", "tt_mm/27C/3.3V/1.8V", view, three_sigma, cell=p.name,
                           note=f"3 sigma of the trip point - INN over {n} fixed seeds 1..{n}; "
                                f"mean {mean * 1e3:.3f} mV"))
    lands, _ = run_cal_lands(p, run_dir / "cosim", corners or (QUICK_CORNERS if quick else FULL_CORNERS),
                             analog=analog, workers=workers)
    out += lands
    return out
