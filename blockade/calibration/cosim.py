"""Co-simulation of the calibration loop: calib_ctrl.v (Verilator, through ngspice's d_cosim) with the
comparator and the analog side (trim interface + bandgap, or a bench stand-in) as transistor netlists.

* build_model(): `ngspice vlnggen calib_ctrl.v` into build/calibration/vlnggen/<hash>/, cached by the
  hash of the Verilog source (and the Verilator and ngspice versions). A failed build raises ToolError
  naming "ngspice vlnggen" (Verilator + g++) and the log.
* cosim_deck(): one ngspice deck, clocked by an ngspice PULSE source; adc_bridge in, d_cosim, dac_bridge
  out. d_cosim ports: inputs first, then outputs, in calib_ctrl's declaration order, vector bits MSB
  first. A d_cosim load failure in a run raises ToolError naming "ngspice d_cosim" and the log.
* AnalogSide: what closes the loop between the 1.8 V code outputs and VREF: tile_analog() (the real
  trim_if + bandgap netlists, given as files) or standin_analog() (bench-only: thick-oxide inverters,
  an NMOS switch tree and a res_xhigh_po ladder fed from its own ideal source; its code bits take
  3.3 V levels straight from the dac_bridge, i.e. the bridge stands in for the trim interface).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from blockade import pdk
from blockade.calibration.comparator import write_netlist as comparator_netlist
from blockade.calibration.params import CalibrationParams
from blockade.runners import ToolError, build_dir, run_tool
from blockade.runners.ngspice import SpiceResult, lib_include, run_deck
from blockade.spice import Subckt, fmt

HERE = Path(__file__).resolve().parent
CONTROLLER_V = HERE / "calib_ctrl.v"
TB_V = HERE / "tb_calib_ctrl.v"
TOP = "calib_ctrl"
BITS = 5
STATES = {0: "IDLE", 1: "GROW", 2: "SHRINK", 3: "DONE", 4: "FAIL", 5: "HOLD", 6: "MID"}
# calib_ctrl ports in declaration order (d_cosim order: inputs, then outputs; vectors MSB first).
INPUTS = ["clk", "rst_n", "start", "pol", "cmp"] + [f"start_code{b}" for b in range(BITS - 1, -1, -1)]
OUTPUTS = [f"code{b}" for b in range(BITS - 1, -1, -1)] + ["hold", "az", "sela", "selb", "busy", "done", "fail", "state2",
                                                             "state1", "state0"]
# Upper bound of clock cycles from start to DONE/FAIL: see max_cycles(); the unit TB measures the real one.
LOAD_FAIL_RE = re.compile(r"failed to load simulation binary|Cannot open shared library", re.I)


def max_cycles() -> int:
    """Transient bound, in clock cycles from start to DONE/FAIL. With a comparator that answers the
    same at the same code, the unit bench measures at most 17 (every start code and bracket). Near
    its threshold a real comparator may answer differently on two visits of one code (its slow
    small-overdrive settling remembers the previous code), which adds moves at the same step; the
    step never grows in SHRINK, so the search still ends. 32 leaves room for that; the run stops
    one cycle after DONE anyway, so the bound costs nothing when the search is short."""
    return 32


# ------------------------------------------------------------------------------ Verilator model

def _version(tool: str, arg: str = "--version") -> str:
    exe = shutil.which(tool)
    if exe is None:
        return f"{tool}: missing"
    try:
        out = subprocess.run([exe, arg], capture_output=True, text=True, timeout=30, stdin=subprocess.DEVNULL)
        return (out.stdout + out.stderr).strip().splitlines()[0] if (out.stdout + out.stderr).strip() else ""
    except (OSError, subprocess.SubprocessError):
        return f"{tool}: no version"


def source_hash(source: Path) -> str:
    h = hashlib.sha256()
    h.update(Path(source).read_bytes())
    h.update(_version("verilator").encode())
    h.update(_version("ngspice", "-v").encode())
    return h.hexdigest()[:16]


def build_model(source: Path = CONTROLLER_V, root: Path | None = None, timeout: float = 600) -> Path:
    """The d_cosim shared object of `source` (a .v file whose top module has the file's base name).

    Cached: build/calibration/vlnggen/<hash>/<base>.so; built by `ngspice vlnggen <base>.v` in a
    private folder and renamed into place (parallel callers are safe). ToolError on failure.
    """
    source = Path(source).resolve()
    if not source.is_file():
        raise ToolError("ngspice vlnggen", source.stem, "", f"Verilog source {source} not found")
    root = Path(root) if root else build_dir() / "calibration" / "vlnggen"
    final = root / source_hash(source)
    so = final / f"{source.stem}.so"
    if so.is_file():
        return so
    root.mkdir(parents=True, exist_ok=True)
    work = root / f".tmp-{final.name}-{os.getpid()}-{id(source)}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    shutil.copyfile(source, work / source.name)
    log = work / "vlnggen.log"
    run_tool("ngspice", ["vlnggen", source.name], work, log, source.stem, timeout=timeout, stdin="")
    built = work / f"{source.stem}.so"
    if not built.is_file():
        # keep the log where the caller can read it
        keep = root / f"failed-{final.name}"
        shutil.rmtree(keep, ignore_errors=True)
        work.rename(keep)
        text = (keep / "vlnggen.log").read_text(errors="replace")
        why = [ln.strip() for ln in text.splitlines() if re.search(r"%Error|error:", ln)][:3]
        raise ToolError("ngspice vlnggen (Verilator)", source.stem, keep / "vlnggen.log",
                        f"no {source.stem}.so built" + (": " + " | ".join(why) if why else ""))
    try:
        work.rename(final)
    except OSError:          # another process won the race: use its copy
        shutil.rmtree(work, ignore_errors=True)
    return so


# ------------------------------------------------------------------------------ analog side

@dataclass
class AnalogSide:
    """Netlist text (or files) and instance lines from the code nodes c0..c4 to node vref.

    Node names the lines may use: vdd2, vdd1 (supplies), 0 (both grounds), c0..c4 (code bits as the
    dac_bridge drives them, levels 0 / code_high), vref. includes: files; text: inline netlist."""

    name: str
    lines: list[str]
    includes: list[Path] = field(default_factory=list)
    text: str = ""
    code_high: str = "vdd1"         # "vdd1" (1.8 V logic into the trim interface) or "vdd2"


def tile_analog(bandgap: Path, trim_if: Path, bandgap_cell: str = "bandgap",
                trim_if_cell: str = "trim_if") -> AnalogSide:
    """The real path: trim_if (VDD1 VSS1 VDD2 VSS2 D0..D4 T0..T4) into bandgap (VDD VSS VREF TRIM0..4)."""
    d = " ".join(f"c{b}" for b in range(BITS))
    t = " ".join(f"t{b}" for b in range(BITS))
    return AnalogSide("tile", [f"XTIF vdd1 0 vdd2 0 {d} {t} {trim_if_cell}",
                               f"XBG vdd2 0 vref {t} {bandgap_cell}"],
                      includes=[Path(trim_if), Path(bandgap)], code_high="vdd1")


def bandgap_analog(bandgap: Path, bandgap_cell: str = "bandgap") -> AnalogSide:
    """The bandgap alone, its TRIM bits driven at 3.3 V levels by the dac_bridge (the bridge stands
    in for the trim interface): a check of the loop while the trim interface is not usable."""
    t = " ".join(f"c{b}" for b in range(BITS))
    return AnalogSide("bandgap", [f"XBG vdd2 0 vref {t} {bandgap_cell}"], includes=[Path(bandgap)],
                      code_high="vdd2")


@dataclass(frozen=True)
class StandIn:
    """Bench-only stand-in of trim interface + bandgap (real kit devices, ideal ladder supply)."""

    vladder: float = 3.3        # its own ideal source (so the window does not move with VDD2)
    unit_l: float = 2.0         # um of res_xhigh_po_5p73 per code step
    units_total: int = 1100     # ladder length in unit steps: step = vladder / units_total
    mid_code: int = 16          # code that lands nearest 1.200 V
    target: float = 1.200
    seg_max: float = 100.0      # um per series segment

    def taps_below(self) -> int:
        """Unit steps below tap 0."""
        return round(self.target / self.vladder * self.units_total) - self.mid_code


def standin_subckt(s: StandIn) -> Subckt:
    sc = Subckt("cal_standin", ["VL", "VDD2", "VSS2", "VREF"] + [f"B{b}" for b in range(BITS)],
                comment="BENCH-ONLY stand-in of trim interface + bandgap: res ladder, NMOS switch tree")
    res = "sky130_fd_pr__res_xhigh_po_5p73"
    n_bot = s.taps_below()
    n_top = s.units_total - n_bot - (2 ** BITS - 1)
    if n_bot < 1 or n_top < 1:
        raise ValueError("stand-in ladder: target outside the ladder")

    def string(prefix: str, a: str, b: str, length: float) -> None:
        nseg = max(1, int(-(-length // s.seg_max)))
        nodes = [a] + [f"{prefix}_{k}" for k in range(1, nseg)] + [b]
        for k in range(nseg):
            sc.res(f"{prefix}{k}", nodes[k], nodes[k + 1], "VSS2", res, length / nseg)

    string("RBOT", "VSS2", "TAP0", n_bot * s.unit_l)
    for k in range(2 ** BITS - 1):
        sc.res(f"RU{k}", f"TAP{k}", f"TAP{k + 1}", "VSS2", res, s.unit_l)
    string("RTOP", f"TAP{2 ** BITS - 1}", "VL", n_top * s.unit_l)
    for b in range(BITS):
        sc.mos(f"MIN{b}", f"BN{b}", f"B{b}", "VSS2", "VSS2", pdk.NFET_5V, 1.0, 0.5)
        sc.mos(f"MIP{b}", f"BN{b}", f"B{b}", "VDD2", "VDD2", pdk.PFET_5V, 2.0, 0.5)
    prev = [f"TAP{k}" for k in range(2 ** BITS)]
    for b in range(BITS):
        nxt = ["VREF"] if b == BITS - 1 else [f"M{b}_{j}" for j in range(len(prev) // 2)]
        for j, out in enumerate(nxt):
            sc.mos(f"MS{b}_{j}L", out, f"BN{b}", prev[2 * j], "VSS2", pdk.NFET_5V, 2.0, 0.5)
            sc.mos(f"MS{b}_{j}H", out, f"B{b}", prev[2 * j + 1], "VSS2", pdk.NFET_5V, 2.0, 0.5)
        prev = nxt
    return sc


def standin_analog(s: StandIn = StandIn()) -> AnalogSide:
    b = " ".join(f"c{k}" for k in range(BITS))
    return AnalogSide("standin", [f"VLAD vlad 0 {fmt(s.vladder)}", f"XSI vlad vdd2 0 vref {b} cal_standin"],
                      text=standin_subckt(s).text(), code_high="vdd2")


# ------------------------------------------------------------------------------ deck

@dataclass(frozen=True)
class Timing:
    period: float
    t_start: float          # start rises (between clock edges)
    t_first_edge: float     # first rising clock edge that sees start
    t_stop: float           # bound: the run stops one period after DONE/FAIL, or here


def timing(p: CalibrationParams) -> Timing:
    T = p.clock_period
    t_start = p.start_delay_cycles * T            # rising edges at (k + 0.5) T
    return Timing(T, t_start, t_start + 0.5 * T, t_start + (max_cycles() + 3) * T)


def cosim_deck(p: CalibrationParams, analog: AnalogSide, so: Path, comparator: Path, section: str,
               temp: float, vdd2: float, vdd1: float, start_code: int, vext: float = 1.200,
               seed: int | None = None, options: str = "", code_ramp: int = 100) -> str:
    """One closed-loop run. seed: a Monte Carlo run (section must then be the lib's `mc`, process and
    mismatch, as the bandgap's Monte Carlo): `setseed seed; mc_source` before the transient. options:
    an ngspice `option` line; code_ramp: the code bits rise and fall in period / code_ramp (a rung of
    ABORT_LADDER)."""
    if not 0 <= start_code < 2 ** BITS:
        raise ValueError(f"start code {start_code}: allowed 0..{2 ** BITS - 1}")
    tm = timing(p)
    T, tr = tm.period, tm.period / 100
    lines = [f"* calibration co-simulation: {analog.name}, start code {start_code}, {section}"
             + (f", seed {seed}" if seed is not None else ""), lib_include(section)]
    if seed is not None:
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(f'.include "{comparator}"')
    lines += [f'.include "{inc}"' for inc in analog.includes]
    if analog.text:
        lines.append(analog.text)
    lines += [
        f"VDD2 vdd2 0 {fmt(vdd2)}", f"VDD1 vdd1 0 {fmt(vdd1)}",
        f"VEXT vext 0 {fmt(vext)}",
        "* controller inputs, 1.8 V logic (ideal bench sources)",
        f"VCLK clk 0 PULSE(0 {fmt(vdd1)} {fmt(T / 2)} {fmt(tr)} {fmt(tr)} {fmt(T / 2 - tr)} {fmt(T)})",
        f"VRST rst_n 0 PWL(0 0 {fmt(2 * T)} 0 {fmt(2 * T + tr)} {fmt(vdd1)})",
        f"VSTART start 0 PWL(0 0 {fmt(tm.t_start)} 0 {fmt(tm.t_start + tr)} {fmt(vdd1)})",
        f"VPOL pol 0 {fmt(vdd1 if p.code_up_raises else 0.0)}",
    ]
    for b in range(BITS - 1, -1, -1):
        lines.append(f"VSC{b} start_code{b} 0 {fmt(vdd1 if (start_code >> b) & 1 else 0.0)}")
    lines += [
        "* comparator (transistor level, 3.3 V) with its down-shifter to the 1.8 V domain",
        f"XCMP vdd2 0 vref vext vdd1 0 az sela selb cmp {p.name}",
        "* analog side",
        *analog.lines,
        "* bridges and the Verilator model",
        f"AIN [{' '.join(INPUTS)}] [{' '.join('d_' + n for n in INPUTS)}] adc18",
        f".model adc18 adc_bridge(in_low={fmt(0.45 * vdd1)} in_high={fmt(0.55 * vdd1)} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f"ADUT [{' '.join('d_' + n for n in INPUTS)}] [{' '.join('d_' + n for n in OUTPUTS)}] ctrl",
        f'.model ctrl d_cosim simulation="{Path(so).resolve()}" delay=1e-12',
        f"ACODE [{' '.join(f'd_code{b}' for b in range(BITS - 1, -1, -1))}] "
        f"[{' '.join(f'c{b}' for b in range(BITS - 1, -1, -1))}] dac_code",
        f".model dac_code dac_bridge(out_low=0 out_high="
        f"{fmt(vdd1 if analog.code_high == 'vdd1' else vdd2)} t_rise={fmt(T / code_ramp)} t_fall={fmt(T / code_ramp)})",
        "AFLAG [d_hold d_az d_sela d_selb d_busy d_done d_fail d_state2 d_state1 d_state0] "
        "[hold az sela selb busy done fail st2 st1 st0] dac18",
        f".model dac18 dac_bridge(out_low=0 out_high={fmt(vdd1)} t_rise={fmt(tr)} t_fall={fmt(tr)})",
        "",
        ".control",
        # Not KLU: 17 % less CPU at tt (92 s against 110 s, start code 17, the same time points), but at
        # ss -40 C 7 of 27 runs stopped with "timestep too small" in the bandgap's switch tree (the
        # default solver ran 5 of them through; ABORT_LADDER takes the others).
        *([options] if options else []),
        f"option temp={fmt(temp)}",
    ]
    if seed is not None:
        lines += [f"setseed {seed}", "mc_source"]
    # Run until DONE or FAIL rises, then one more clock period (the final code settles), not to the
    # bound t_stop: most searches end in half of it.
    half = fmt(vdd1 / 2)
    lines += [
        f"stop when v(done) > {half}",
        f"stop when v(fail) > {half}",
        f"tran {fmt(T / 50)} {fmt(tm.t_stop)} 0 {fmt(T / 10)}",
        "let tflag = time[length(time) - 1]",
        f"if tflag < {fmt(tm.t_stop - T)}",
        "  delete all",
        f"  let tend = tflag + {fmt(T)}",
        "  stop when time > $&tend",
        "  resume",
        "end",
        f"let tmeas = time[length(time) - 1] - {fmt(0.25 * T)}",
        f"meas tran tdone when v(done)={half} rise=1",
        "meas tran vfinal find v(vref) at=$&tmeas",
        "meas tran donef find v(done) at=$&tmeas",
        "meas tran failf find v(fail) at=$&tmeas",
    ]
    for b in range(BITS):
        lines.append(f"meas tran code{b}f find v(c{b}) at=$&tmeas")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class CosimResult:
    start_code: int
    done: bool
    fail: bool
    code: int
    vref: float
    cycles: int | None
    log: Path


def parse_cosim(res: SpiceResult, p: CalibrationParams, start_code: int, code_high: float,
                vdd1: float) -> CosimResult:
    text = res.log.read_text(errors="replace") if res.log.is_file() else res.stdout
    if LOAD_FAIL_RE.search(text):
        line = next(ln.strip() for ln in text.splitlines() if LOAD_FAIL_RE.search(ln))
        raise ToolError("ngspice d_cosim", res.name, res.log, f"Verilator model did not load: {line}")
    m = res.measurements
    code = sum((1 << b) for b in range(BITS) if m[f"code{b}f"] > code_high / 2)
    tm = timing(p)
    cycles = None
    if "tdone" in m:
        cycles = round((m["tdone"] - tm.t_first_edge) / tm.period) + 1
    return CosimResult(start_code, m["donef"] > vdd1 / 2, m["failf"] > vdd1 / 2, code, m["vfinal"], cycles,
                       res.log)


EXPECT = ["vfinal", "donef", "failf"] + [f"code{b}f" for b in range(BITS)]
# A run that ngspice aborted ("timestep too small", seen at ss -40 C and in Monte Carlo runs on nodes of
# the bandgap's trim switch tree and the trim interface, at the end of a code bit's ramp) is run again
# with the next rung, (option line, code ramp = period / n); the note counts them. Three Monte Carlo
# seeds stopped at the same instant whatever the method (gear, itl4, reltol, rshunt, gmin); with the
# code bits ramping in 0.4 us instead of 0.2 us seed 1 ran through.
ABORTED = "Timestep too small"
ABORT_LADDER = (("option method=gear", 100), ("option method=gear itl4=1000 reltol=2e-3", 100), ("", 50))


def write_comparator(p: CalibrationParams, run_dir: Path) -> Path:
    path = Path(run_dir) / f"{p.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(comparator_netlist(p))
    return path


def run_one(p: CalibrationParams, analog: AnalogSide, run_dir: Path, start_code: int, section: str = "tt",
            temp: float = 27.0, vdd2: float = 3.3, vdd1: float = 1.8, vext: float = 1.200,
            so: Path | None = None) -> CosimResult:
    """One co-simulation (tests and debugging); benches use run_many over cosim_deck."""
    so = so or build_model()
    run_dir = Path(run_dir).resolve()
    cmp_path = write_comparator(p, run_dir)
    deck = cosim_deck(p, analog, so, cmp_path, section, temp, vdd2, vdd1, start_code, vext)
    name = f"cosim_{analog.name}_{start_code:02d}"
    try:
        res = run_deck(deck, run_dir, name, cell=p.name, expect=EXPECT)
    except ToolError as e:
        log = Path(e.log) if e.log else None
        if log and log.is_file() and LOAD_FAIL_RE.search(log.read_text(errors="replace")):
            raise ToolError("ngspice d_cosim", name, log, "Verilator model did not load; " + e.message) from None
        raise
    high = vdd1 if analog.code_high == "vdd1" else vdd2
    return parse_cosim(res, p, start_code, high, vdd1)
