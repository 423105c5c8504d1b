"""ngspice benches of the trimmable bandgap: Iq, trim (range, step, monotonicity), TC, PSRR, start-up,
Monte Carlo after trim, and TC per Monte Carlo run at its own trimmed code (the tc row's corner mc).

Conditions come from spec/spec.toml (rows bg_iq, vref_after_trim, trim_range, trim_step, trim_monotonic,
tc, psrr_1k, startup, supply_3v3). Ideal sources exist only here, in the benches.

Convergence: the kit's res_xhigh_po is a behavioural resistor with a voltage coefficient; a fresh
operating point at some temperatures converged to non-physical solutions (e.g. the PNP nodes at -120 V),
and a dc temp continuation in 1 C steps once jumped between two solutions at -38 C. Every DC bench
therefore (1) gives .nodeset hints on the named internal nets of the schematic, (2) checks every point
(VREF in a plausible window, no jump between neighbouring points, amplifier inputs equal within 5 mV,
supply current positive and below 200 uA), and (3) re-runs a deck whose points fail the check with the
next solver settings (the temperature deck: a dc temp continuation from 25 C first, then a fresh
operating point at each temperature); a deck that never passes raises BenchError instead of being
reported.

Extracted netlists: an R+C extraction's supply meshes are lumped (supply_nets_lumped); every note of
such a run says so.
"""
from __future__ import annotations

import json
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blockade import pdk
from blockade.bandgap.netlist import BITS, PORTS, code_bits, write_netlist
from blockade.bandgap.params import CODES, BandgapParams
from blockade.report import Measurement
from blockade.runners.ngspice import bench_netlist, lib_include, mc_control, read_wrdata, run_many
from blockade.spec import load_spec

BLOCK = "bandgap"
VREF_TARGET = 1.200          # brief: VREF 1.20 V
T_NOM = 27.0
T_LO, T_HI = -40.0, 125.0    # tc row: -40 to 125 C
VDD_NOM = 3.3
IQ_TEMPS = (-40.0, 27.0, 125.0)   # bg_iq row conditions
PSRR_FREQ = 1e3
SUPPLY_R = 10.0              # ohm: the rail's source resistance (the clamp's EFT bench holds VDD through 10 ohm)
WORKERS = 3                  # ngspice jobs at once (the machines are shared)
# Public SKY130 bandgaps, for the datasheet comparison (figures quoted in issue 5): typical TC after
# layout and PSRR; ours are printed beside them and beside the specification.
PUBLIC_SKY130 = {"tc": (19.0, "ppm/C", "about 19 ppm/C typical after layout"),
                 "psrr_1k": (25.0, "dB", "near 25 dB")}
SETTLE_TOL = 0.01            # startup row: VREF within +-1 % of its settled value
RAMPS = (1e-6, 1e-3)         # startup row: 1 us and 1 ms supply ramps (CI form: 1 ms at tt only)
SETTLE_WINDOW = 100e-6       # simulated after each ramp: twice the 50 us limit
QUICK_CORNERS = ["tt", "ss", "ff"]
FULL_CORNERS = ["tt", "ss", "ff", "fast_n_slow_p", "slow_n_fast_p"]
MC_RUNS_QUICK = 8
MC_TC_RUNS_QUICK = 4         # CI form: the TC Monte Carlo on the first 4 of those seeds (full form: all 40)
MC_RUNS_FULL = 40            # vref_after_trim row: 40 runs, seeds 1..40
MC_DECKS = 2                 # the seeds run in this many decks (each deck loads the model lib once)
# Plausibility window of a converged DC point (see module doc); wide, only to catch non-physical solutions.
VREF_OK = (0.9, 1.5)
DV_OK = 5e-3
# Monte Carlo runs hold VA - VB at the amplifier's own offset (seed 26 of the extracted view: -5.6 mV
# at every temperature, VREF +4.5 % before trim; 1 mV of offset moves VREF by 0.67 %): their check
# allows what the trim range could correct, and still rejects the hundreds of mV of a wrong solution.
DV_OK_MC = 20e-3
# tc row: -40 to 125 C in 5 C steps, and 27 C (the nominal point of the bg_iq row)
TEMPS = sorted({T_LO + 5.0 * k for k in range(int((T_HI - T_LO) / 5) + 1)} | {T_NOM})
TEMP_JUMP = 3e-3    # V between neighbouring points (the design moves about 0.15 mV per C at most)
CODE_JUMP = 30e-3   # V per code step (2.5 % of 1.2 V: five times the largest designed step)
IQ_OK = (0.0, 200e-6)
# Internal nets used for .nodeset hints and the amplifier-input check (schematic names; the layout
# labels the same nets so an extracted netlist keeps them).
NODESET = {"PG": lambda vdd: vdd - 1.6, "TAIL": lambda vdd: vdd - 1.2, "NG": lambda vdd: 0.95,
           "NA": lambda vdd: 0.95, "VA": lambda vdd: 0.68, "VB": lambda vdd: 0.68, "QB": lambda vdd: 0.6,
           "ST": lambda vdd: 0.0, "VTOP": lambda vdd: 1.29}


# Temperature decks by attempt: (method, OPTION_SETS index). The dc continuation runs upwards in two
# halves, from 25 C and from -40 C (a fresh operating point there from the .nodeset hints): run
# downwards from 25 C it hopped to a non-physical solution (VREF -0.7 V) at -35 or -40 C in some decks
# (tt 3.0 V schematic, ss 3.0 V extracted) whatever the solver settings, and each such deck went round
# again; upwards it passed at all five corners, both supplies, both views (measured).
TEMP_METHODS = (("dc", 0), ("op", 0), ("op", 2))
TEMP_SPLIT = T_LO + 5.0 * round((T_NOM - T_LO) / 5.0 - 0.5)       # the grid point below 27 C
TEMP_HALVES = ((TEMP_SPLIT, T_HI), (T_LO, TEMP_SPLIT))
# Start-up decks by attempt: OPTION_SETS index, by ramp. 1 us ramp: reltol 1e-4 first (the settling
# time moved by 0.2 us of 7 us against reltol 1e-5, at half the run time). 1 ms ramp: reltol 1e-5
# first: with 1e-4 it ended on a non-physical point at ff (VREF 2.84 V) after twice the run time.
STARTUP_OPTIONS = {"fast": (1, 0, 2), "slow": (0, 1, 2)}
SLOW_RAMP = 100e-6

# Solver settings, tried in order for a deck whose points fail the check (see module doc).
OPTION_SETS = (
    ".option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=500",
    ".option reltol=1e-4 abstol=1e-12 vntol=1e-6 itl1=1000 itl2=500",
    ".option reltol=3e-5 abstol=1e-13 vntol=1e-7 itl1=1000 itl2=500 gmin=1e-13",
)


class BenchError(RuntimeError):
    """A bench produced no trustworthy number (non-physical DC point, missing data)."""


@dataclass(frozen=True)
class Corner:
    key: str       # pdk.CORNERS key

    @property
    def section(self) -> str:
        return pdk.CORNERS[self.key]

    def label(self, vdd: float | None = None, temp: float | None = None, extra: str = "") -> str:
        parts = [self.key]
        if temp is not None:
            parts.append(f"{temp:g}C")
        if vdd is not None:
            parts.append(f"{vdd:g}V")
        if extra:
            parts.append(extra)
        return "/".join(parts)


def supply_range() -> tuple[float, float]:
    row = load_spec().rows["supply_3v3"]
    return float(row.lo), float(row.hi)


# ------------------------------------------------------------------------------------------- decks

def _dut(tag: str, vdd_node: str, vref_node: str, bits: list[str], cell: str) -> str:
    return f"X{tag} {vdd_node} 0 {vref_node} {' '.join(bits)} {cell}"


def _nodeset(tag: str, vdd: float) -> str:
    vals = []
    for net, fn in NODESET.items():
        vals.append(f"v(x{tag}.{net.lower()})={fn(vdd):.4g}")
    return ".nodeset " + " ".join(vals)


def _head(title: str, corner: Corner, include: Path, attempt: int = 0) -> str:
    return "\n".join([f"* {title}", lib_include(corner.section), f'.include "{include}"',
                      OPTION_SETS[attempt], ""])


def _fixed_code(tag: str, code: int, vdd_node: str) -> tuple[list[str], list[str]]:
    """Trim inputs of one DUT held at `code` (a bit at 1 is tied to the DUT's supply)."""
    nodes, lines = [], []
    for b, bit in enumerate(code_bits(code)):
        n = f"tr{tag}{b}"
        nodes.append(n)
        lines.append(f"V{n} {n} {vdd_node if bit else '0'} 0")
    return nodes, lines


def code_deck(cell: str, include: Path, corner: Corner, vdd: float, nodeset: bool, attempt: int = 0) -> str:
    """VREF over the 32 codes at 27 C: the code is a swept source decoded into 3.3 V logic levels."""
    lines = [_head(f"bandgap code sweep {corner.label(vdd, T_NOM)}", corner, include, attempt),
             f"VDD vdd 0 {vdd}", "VCODE code 0 0"]
    bits = []
    for b in range(BITS):
        n = f"tr{b}"
        bits.append(n)
        lines.append(f"B{n} {n} 0 V = {vdd}*(floor((v(code)+0.25)/{2 ** b}) - 2*floor((v(code)+0.25)/{2 ** (b + 1)}))")
    lines.append(_dut("1", "vdd", "vref", bits, cell))
    if nodeset:
        lines.append(_nodeset("1", vdd))
    dv = "let dv = v(x1.va)-v(x1.vb)" if nodeset else "let dv = 0*v(vref)"
    lines += [".control", "set wr_singlescale", f"option temp={T_NOM:g}", f"dc vcode 0 {CODES - 1} 1",
              "let iq = 0-i(vdd)", dv, "wrdata {name}.txt v(vref) iq dv", ".endc", ".end", ""]
    return "\n".join(lines)


def temp_deck(cell: str, include: Path, corner: Corner, code: int, vdd: float, nodeset: bool,
              attempt: int = 0) -> str:
    """One DUT at the typical trim code over TEMPS. First attempt: dc temp continuations in 5 C steps,
    from 25 C up to 125 C and from -40 C up to 25 C (fast), and an operating point at 27 C; later
    attempts (when a point fails the check): a fresh operating point at every temperature from the
    .nodeset hints."""
    method, options = TEMP_METHODS[attempt]
    lines = [_head(f"bandgap temperature sweep {corner.label(vdd)} code {code}", corner, include, options)]
    tag = "0"
    lines.append(f"VDD{tag} vdd{tag} 0 {vdd}")
    bits, src = _fixed_code(tag, code, f"vdd{tag}")
    lines += src
    lines.append(_dut(tag, f"vdd{tag}", f"vref{tag}", bits, cell))
    if nodeset:
        lines.append(_nodeset(tag, vdd))
    va, vb = (f"v(x{tag}.va)", f"v(x{tag}.vb)") if nodeset else (f"v(vref{tag})", f"v(vref{tag})")
    point = f'echo "$t $&v(vref{tag}) $&i(vdd{tag}) $&{va} $&{vb}" >> {{name}}.txt'
    ctl = [".control", "shell rm -f {name}.txt"]
    if method == "dc":
        vecs = f"v(vref{tag}) i(vdd{tag}) {va} {vb}"
        ctl += ["set wr_singlescale", "set appendwrite"]
        for lo, hi in TEMP_HALVES:
            ctl += [f"dc temp {lo:g} {hi:g} 5", f"wrdata {{name}}.txt {vecs}"]
        ctl += [f"set t = {T_NOM:g}", f"option temp={T_NOM:g}", "op", point]
    else:
        ctl += [f"foreach t {' '.join(f'{t:g}' for t in TEMPS)}", "option temp=$t", "op", point, "destroy all", "end"]
    return "\n".join(lines + ctl + [".endc", ".end", ""])


def psrr_deck(cell: str, include: Path, corner: Corner, code: int, vdds: tuple[float, ...], nodeset: bool,
              attempt: int = 0) -> str:
    """AC on each supply at 27 C: the source (AC 1 V) feeds the VDD pin through SUPPLY_R, the supply
    model of the project's benches; PSRR = -20 log10 |vref/source| at 1 kHz."""
    lines = [_head(f"bandgap PSRR {corner.key} code {code}", corner, include, attempt)]
    ctl = [".control", f"option temp={T_NOM:g}", "op"]
    for i, vdd in enumerate(vdds):
        tag = f"{i}"
        lines += [f"VDD{tag} src{tag} 0 DC {vdd} AC 1", f"RSRC{tag} src{tag} vdd{tag} {SUPPLY_R:g}"]
        bits, src = _fixed_code(tag, code, f"vdd{tag}")
        lines += src
        lines.append(_dut(tag, f"vdd{tag}", f"vref{tag}", bits, cell))
        if nodeset:
            lines.append(_nodeset(tag, vdd))
        ctl += [f"let opv{tag} = v(vref{tag})", f"print opv{tag}"]
        if nodeset:
            ctl += [f"let opdv{tag} = v(x{tag}.va)-v(x{tag}.vb)", f"print opdv{tag}"]
    ctl += ["ac dec 20 10 1e6"]
    for i, _ in enumerate(vdds):
        ctl += [f"meas ac g{i} find vdb(vref{i}) at={PSRR_FREQ:g}"]
    ctl += [".endc", ".end", ""]
    return "\n".join(lines + ctl)


def startup_deck(cell: str, include: Path, corner: Corner, code: int, cases: list[tuple[float, float]],
                 nodeset: bool, attempt: int = 0) -> str:
    """One DUT per (ramp time, final supply); each supply ramps from 0 V (every node starts at 0)."""
    tr_max = max(tr for tr, _ in cases)
    options = STARTUP_OPTIONS["slow" if tr_max >= SLOW_RAMP else "fast"][attempt]
    lines = [_head(f"bandgap start-up {corner.key} code {code}", corner, include, options)]
    vecs = []
    tstop = tr_max + SETTLE_WINDOW
    tmax = max(1e-6, tr_max / 200.0)        # the time step control resolves the edges; this only caps it
    for i, (tr, vdd) in enumerate(cases):
        tag = f"{i}"
        lines.append(f"VDD{tag} vdd{tag} 0 PWL(0 0 {tr:g} {vdd})")
        bits, src = _fixed_code(tag, code, f"vdd{tag}")
        lines += src
        lines.append(_dut(tag, f"vdd{tag}", f"vref{tag}", bits, cell))
        vecs += [f"v(vdd{tag})", f"v(vref{tag})", f"iq{tag}"]
        if nodeset:
            vecs.append(f"v(x{tag}.st)")
    lets = [f"let iq{i} = 0-i(vdd{i})" for i in range(len(cases))]
    lines += [".control", "set wr_singlescale", f"option temp={T_NOM:g}",
              f"tran {tmax / 5:g} {tstop:g} 0 {tmax:g} uic", *lets, f"wrdata {{name}}.txt {' '.join(vecs)}", ".endc", ".end", ""]
    return "\n".join(lines)


def mc_deck(cell: str, include: Path, seeds: list[int], vdd: float, attempt: int = 0) -> str:
    """Mismatch + process (section mc with the mismatch switch on): per seed the 32-code sweep at 27 C."""
    lines = [f"* bandgap Monte Carlo, {len(seeds)} seeds", lib_include("mc"), ".param MC_MM_SWITCH=1",
             f'.include "{include}"', OPTION_SETS[attempt],
             f"VDD vdd 0 {vdd}", "VCODE code 0 0"]
    bits = []
    for b in range(BITS):
        n = f"tr{b}"
        bits.append(n)
        lines.append(f"B{n} {n} 0 V = {vdd}*(floor((v(code)+0.25)/{2 ** b}) - 2*floor((v(code)+0.25)/{2 ** (b + 1)}))")
    lines.append(_dut("1", "vdd", "vref", bits, cell))
    lines.append(_nodeset("1", vdd))
    body = (f"option temp={T_NOM:g}\ndc vcode 0 {CODES - 1} 1\n"
            'echo "seed={seed} $&v(vref)" >> {outfile}')
    return "\n".join(lines) + "\n" + mc_control(seeds, body, "{name}.txt") + ".end\n"


def mc_tc_deck(cell: str, include: Path, codes: dict[int, int], vdd: float, attempt: int = 0) -> str:
    """Mismatch + process as mc_deck; per seed the temperature sweep of temp_deck at that run's own
    trimmed code (codes: {seed: code}; the trim inputs are re-set per seed after its mismatch is drawn).
    Attempt 0: the dc temp continuations of TEMP_HALVES, one line per half and vector (tagged with the
    half's start); later attempts: a fresh operating point per temperature."""
    method, options = TEMP_METHODS[attempt]
    seeds = sorted(codes)
    lines = [f"* bandgap Monte Carlo temperature sweeps, {len(seeds)} seeds, each at its trimmed code", lib_include("mc"),
             ".param MC_MM_SWITCH=1", f'.include "{include}"', OPTION_SETS[options], f"VDD vdd 0 {vdd}"]
    bits = [f"tr1{b}" for b in range(BITS)]
    lines += [f"V{n} {n} 0 0" for n in bits] + [_dut("1", "vdd", "vref", bits, cell), _nodeset("1", vdd)]
    vecs = ("v(vref)", "v(x1.va)", "v(x1.vb)")
    if method == "dc":
        body = [f"option temp={T_NOM:g}", "op", f'echo "seed={{seed}} pt {T_NOM:g} ' + " ".join(f"$&{v}" for v in vecs) + '" >> {outfile}']
        for lo, hi in TEMP_HALVES:
            body.append(f"dc temp {lo:g} {hi:g} 5")
            body += [f'echo "seed={{seed}} from{lo:g} {k} $&{v}" >> {{outfile}}' for k, v in enumerate(vecs)]
    else:
        body = [f"foreach t {' '.join(f'{t:g}' for t in TEMPS)}", "option temp=$t", "op",
                'echo "seed={seed} pt $t ' + " ".join(f"$&{v}" for v in vecs) + '" >> {outfile}', "end"]
    ctl = mc_control(seeds, "{code}\n" + "\n".join(body), "{name}.txt")
    for seed in seeds:         # the trim inputs of each seed's own code, set after its mismatch is drawn
        alters = "\n".join(f"alter v{n} = {vdd if bit else 0:g}" for n, bit in zip(bits, code_bits(codes[seed])))
        ctl = ctl.replace("{code}", alters, 1)
    return "\n".join(lines) + "\n" + ctl + ".end\n"


# --------------------------------------------------------------------------------------- analysis

def _check_points(what: str, vref: list[float], iq: list[float] | None, dv: list[float] | None,
                  max_jump: float | None = None, dv_max: float = DV_OK) -> None:
    """Reject a non-physical DC point; max_jump: largest plausible VREF change between neighbouring points."""
    if max_jump is not None:
        for k in range(1, len(vref)):
            if abs(vref[k] - vref[k - 1]) > max_jump:
                raise BenchError(f"{what}: VREF jumps {vref[k - 1]:.4g} -> {vref[k]:.4g} V between points {k - 1} and "
                                 f"{k} (more than {max_jump * 1e3:g} mV): not a converged continuation")
    for k, v in enumerate(vref):
        bad = []
        if not VREF_OK[0] < v < VREF_OK[1]:
            bad.append(f"VREF {v:.4g} V")
        if iq is not None and not IQ_OK[0] < iq[k] < IQ_OK[1]:
            bad.append(f"Iq {iq[k]:.3g} A")
        if dv is not None and abs(dv[k]) > dv_max:
            bad.append(f"VA-VB {dv[k]:.3g} V")
        if bad:
            raise BenchError(f"{what}: point {k} is not a physical operating point ({', '.join(bad)}); "
                             "see the module doc on convergence")


def box_tc(temps: list[float], v: list[float]) -> float:
    """Box-method temperature coefficient, ppm/C: (max - min) / (mean * (Tmax - Tmin))."""
    return (max(v) - min(v)) / (statistics.fmean(v) * (max(temps) - min(temps))) * 1e6


def trim_figures(v: list[float]) -> dict[str, float]:
    steps = [b - a for a, b in zip(v, v[1:])]
    return {"range": min(VREF_TARGET - v[0], v[-1] - VREF_TARGET) / VREF_TARGET * 100.0,
            "lo": (v[0] / VREF_TARGET - 1) * 100.0, "hi": (v[-1] / VREF_TARGET - 1) * 100.0,
            "step": max(abs(s) for s in steps) / VREF_TARGET * 100.0,
            "monotonic": min(steps),
            "best": min(range(len(v)), key=lambda k: abs(v[k] - VREF_TARGET))}


def settle_time(t: list[float], vdd: list[float], vref: list[float], vdd_start: float) -> tuple[float, float]:
    """(time from VDD reaching vdd_start until VREF stays within SETTLE_TOL of its final value, final)."""
    t3 = next((tk for tk, vk in zip(t, vdd) if vk >= vdd_start - 1e-9), None)
    if t3 is None:
        raise BenchError(f"start-up: VDD never reached {vdd_start} V")
    final = vref[-1]
    last_out = t[0]
    for tk, vk in zip(t, vref):
        if abs(vk - final) > SETTLE_TOL * abs(final):
            last_out = tk
    return max(0.0, last_out - t3), final


# ---------------------------------------------------------------------------------------------- run

LUMPED_NETS = ("VSS", "VDD")


def supply_nets_lumped(netlist: Path, out: Path) -> Path:
    """The extracted netlist with the wiring resistance of VSS and VDD lumped (their R-network nodes,
    e.g. VSS.n12, joined to the net): Magic's R extraction splits the supply meshes of the rings
    and taps into about 30,000 resistors, which made a bench deck run for over 15 minutes, while
    the block draws 10 uA (1 ohm of supply wiring is 10 uV). Every other net keeps its resistance
    and every net its capacitance. A netlist without such nodes (C-only extraction) is used as is."""
    text = Path(netlist).read_text()
    pattern = re.compile(r"\b(" + "|".join(LUMPED_NETS) + r")\.[A-Za-z]*\d+\b")
    if not pattern.search(text):
        return Path(netlist)
    lines = []
    for line in pattern.sub(lambda m: m.group(1), text).splitlines():
        toks = line.split()
        if toks and toks[0][:1] in "Rr" and len(toks) >= 4 and toks[1] == toks[2]:
            continue                     # a resistor between two points of a lumped net
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out



def named_nets_restored(netlist: Path, out: Path) -> Path:
    """The netlist with every NODESET net present under its own name: the reduction of an R+C
    extraction (runners.netreduce) keeps only device terminals and ports, so the labelled node VA
    is gone and VA.t0, VA.t1, ... remain. One of them (the first by name) is renamed to VA: a
    renaming, exact; the benches' .nodeset hints and the amplifier-input check then find the net
    (its wiring drop to the other terminals is microvolts at these currents). A netlist that has
    every net (schematic, LVS or C-only extraction) is used as is."""
    text = Path(netlist).read_text()
    tokens = set(text.split())
    rename = {}
    for net in NODESET:
        if net in tokens:
            continue
        kept = sorted(t for t in tokens if re.fullmatch(rf"{net}\.[tn]\d+", t))
        if not kept:
            raise BenchError(f"{netlist}: net {net} (a .nodeset hint) is not in the netlist under any name")
        rename[kept[0]] = net
    if not rename:
        return Path(netlist)
    lines = [" ".join(rename.get(t, t) for t in line.split()) if any(t in rename for t in line.split()) else line
             for line in text.splitlines()]
    out.write_text("\n".join(lines) + "\n")
    return out


def _cols(path: Path, names: list[str]) -> dict[str, list[float]]:
    if not path.is_file():
        raise BenchError(f"{path}: no data written (ngspice failed; see the log next to it)")
    return read_wrdata(path, names)


@dataclass
class _Unit:
    """One deck of the bench, rebuilt with the next OPTION_SETS entry while its points fail the check."""

    kind: str
    corner: Corner | None
    build: object          # (attempt) -> deck text (with {name} for output files)
    run_dir: Path
    name: str
    parse: object          # (run_dir, name) -> payload; raises BenchError
    payload: object = None
    errors: list[str] = None
    vdd: float = 0.0
    cases: list = None


def _run_units(units: list[_Unit], cell: str, workers: int | None) -> None:
    pending = list(units)
    for u in units:
        u.errors = []
    for attempt in range(len(OPTION_SETS)):
        if not pending:
            return
        jobs = []
        for u in pending:
            nm = f"{u.name}_a{attempt}"
            jobs.append((u.build(attempt).replace("{name}", nm), u.run_dir, nm, []))
        try:
            run_many(jobs, workers=workers, cell=cell)
        except Exception as exc:  # a missing tool or a timeout: every unit reads its own files below
            for u in pending:
                u.errors.append(f"attempt {attempt}: {exc}")
        still = []
        for u in pending:
            try:
                u.payload = u.parse(u.run_dir, f"{u.name}_a{attempt}")
            except BenchError as exc:
                u.errors.append(f"attempt {attempt}: {exc}")
                still.append(u)
        pending = still
    if pending:
        raise BenchError("; ".join(f"{u.name} ({u.run_dir}): {' | '.join(u.errors)}" for u in pending))


def _parse_codes(what: str, nodeset: bool):
    def parse(d: Path, nm: str) -> list[float]:
        data = _cols(d / f"{nm}.txt", ["vref", "iq", "dv"])
        if len(data["vref"]) != CODES:
            raise BenchError(f"{what}: {len(data['vref'])} of {CODES} codes")
        _check_points(what, data["vref"], data["iq"], data["dv"] if nodeset else None, max_jump=CODE_JUMP)
        return data["vref"]
    return parse


def find_typical_code(p: BandgapParams, include: Path, run_dir: Path, nodeset: bool = True,
                      workers: int | None = None) -> tuple[int, list[float]]:
    """The code that trims the typical part (tt, 27 C, 3.3 V) closest to 1.200 V, and VREF per code."""
    u = _typical_code_unit(p, include, run_dir, nodeset)
    _run_units([u], p.name, workers)
    return trim_figures(u.payload)["best"], u.payload


def _typical_code_unit(p: BandgapParams, include: Path, run_dir: Path, nodeset: bool) -> _Unit:
    c = Corner("tt")
    return _Unit("trim", c, lambda a: code_deck(p.name, include, c, VDD_NOM, nodeset, a), run_dir / "tt", "code",
                 _parse_codes("tt code sweep", nodeset))


def run_bandgap_benches(p: BandgapParams, netlist_path: Path | None, view: str, corners: list[str] | None,
                        quick: bool, run_dir: Path, benches: tuple[str, ...] | None = None,
                        workers: int | None = None) -> list[Measurement]:
    """Run the bandgap benches of `p`; one Measurement per spec row, corner and condition.

    netlist_path None: the schematic of write_netlist(p); otherwise an extracted netlist holding subckt
    p.name with the same ports (and the named internal nets of NODESET). corners: pdk.CORNERS keys
    (None: QUICK_CORNERS or FULL_CORNERS). quick: 8 Monte Carlo runs instead of 40 (VREF after trim)
    and the TC of the first 4 of them at their trimmed codes instead of all 40 (the tc row's corner mc). benches: subset of
    ("iq_tc", "trim", "psrr", "startup", "mc"); None = all. The typical trim code (tt, 27 C, 3.3 V,
    closest to 1.200 V) is found first, beside the VREF Monte Carlo; TC, Iq, PSRR and start-up then run at
    that code at every corner, beside the Monte Carlo TC decks.
    """
    allb = ("iq_tc", "trim", "psrr", "startup", "mc")
    benches = tuple(benches or allb)
    unknown = set(benches) - set(allb)
    if unknown:
        raise ValueError(f"unknown bandgap benches {sorted(unknown)}; allowed {allb}")
    workers = workers or WORKERS
    run_dir, include = bench_netlist(run_dir, p.name, write_netlist(p), netlist_path)
    lumped = ""
    if netlist_path is not None:
        benched = supply_nets_lumped(include, run_dir / f"{p.name}_benched.spice")
        lumped = "" if benched == include else f" [extracted R+C; wiring R of {', '.join(LUMPED_NETS)} lumped]"
        include = named_nets_restored(benched, run_dir / f"{p.name}_named.spice")
    nodeset = True
    cs = [Corner(k) for k in (corners or (QUICK_CORNERS if quick else FULL_CORNERS))]
    vlo, vhi = supply_range()
    vdds = (vlo, vhi)
    # Phase 1: the typical code (tt code sweep) beside the VREF Monte Carlo, which needs no code.
    n_mc = MC_RUNS_QUICK if quick else MC_RUNS_FULL
    mc_units = []
    if "mc" in benches:
        # seeds split into a few decks so they run in parallel; a deck with a failed seed is re-run.
        seeds = list(range(1, n_mc + 1))
        chunk = max(1, math.ceil(n_mc / MC_DECKS))
        for k in range(0, n_mc, chunk):
            ss = seeds[k:k + chunk]
            mc_units.append(_Unit("mc", None, lambda a, ss=ss: mc_deck(p.name, include, ss, VDD_NOM, a),
                                  run_dir / "mc", f"mc_{ss[0]}_{ss[-1]}", _parse_mc(ss)))
    tt_unit = _typical_code_unit(p, include, run_dir, nodeset)
    _run_units([tt_unit] + mc_units, p.name, workers)
    tt_codes = tt_unit.payload
    code = trim_figures(tt_codes)["best"]
    rows = {}
    for u in mc_units:
        rows.update(u.payload)
    out: list[Measurement] = []

    def add(row: str, corner: str, value: float, note: str) -> None:
        out.append(Measurement(BLOCK, row, corner, view, float(value), p.name, note + lumped))

    units: list[_Unit] = []
    for c in cs:
        d = run_dir / c.key
        if "trim" in benches and c.key != "tt":
            units.append(_Unit("trim", c, lambda a, c=c: code_deck(p.name, include, c, VDD_NOM, nodeset, a),
                               d, "code", _parse_codes(f"{c.key} code sweep", nodeset)))
        if "iq_tc" in benches:
            for vdd in vdds:
                units.append(_Unit("temp", c, lambda a, c=c, vdd=vdd: temp_deck(p.name, include, c, code, vdd, nodeset, a),
                                   d, f"temp_{vdd:g}V", _parse_temp(f"{c.key} {vdd:g} V temperature sweep", nodeset)))
                units[-1].vdd = vdd
        if "psrr" in benches:
            units.append(_Unit("psrr", c, lambda a, c=c: psrr_deck(p.name, include, c, code, vdds, nodeset, a),
                               d, "psrr", _parse_psrr(f"{c.key} PSRR", len(vdds), nodeset)))
        if "startup" in benches:
            # CI form: the 1 ms ramp at tt only (VREF is settled before VDD reaches 3.0 V at every corner
            # of the full form); its time pays for the Monte Carlo TC decks
            for tr in (RAMPS if not quick or c.key == "tt" else RAMPS[:1]):
                cases = [(tr, v) for v in vdds]
                units.append(_Unit("startup", c,
                                   lambda a, c=c, cases=cases: startup_deck(p.name, include, c, code, cases, nodeset, a),
                                   d, f"startup_{tr * 1e6:g}us", _parse_startup(f"{c.key} start-up", cases, vlo, nodeset)))
                units[-1].cases = cases
    # Phase 2: the corner decks at the typical code beside the Monte Carlo TC decks (each run at its own
    # trimmed code), so neither waits for the other.
    tc_seeds = sorted(rows)[:MC_TC_RUNS_QUICK] if quick else sorted(rows)
    trimmed = {seed: trim_figures(rows[seed])["best"] for seed in tc_seeds}
    with ThreadPoolExecutor(max_workers=1) as pool:
        mc_tc_job = pool.submit(run_mc_tc, p.name, include, trimmed, run_dir / "mc_tc", MC_DECKS) if trimmed else None
        _run_units(units, p.name, workers)
        mc_tc = mc_tc_job.result() if mc_tc_job else {}

    if "trim" in benches and any(c.key == "tt" for c in cs):
        _add_trim(add, Corner("tt"), tt_codes, code)
    for u in units:
        c = u.corner
        if u.kind == "trim":
            _add_trim(add, c, u.payload, code)
        elif u.kind == "temp":
            temps, v, iq = u.payload
            vdd = u.vdd
            add("tc", c.label(vdd), box_tc(temps, v),
                f"box method {min(temps):g}..{max(temps):g} C in 5 C steps, code {code}; "
                f"VREF {min(v):.5f}..{max(v):.5f} V, {v[temps.index(T_NOM)]:.5f} V at 27 C")
            for t in IQ_TEMPS:
                k = min(range(len(temps)), key=lambda j: abs(temps[j] - t))
                add("bg_iq", c.label(vdd, temps[k]), iq[k], f"whole-block supply current, code {code}")
        elif u.kind == "psrr":
            for i, vdd in enumerate(vdds):
                add("psrr_1k", c.label(vdd, T_NOM), u.payload[i],
                    f"AC source into VDD through {SUPPLY_R:g} ohm, VREF at the trim tap (no load), code {code}, "
                    f"{PSRR_FREQ:g} Hz")
        elif u.kind == "startup":
            for (tr, vdd), (ts, final, iq_end, st_end) in zip(u.cases, u.payload):
                st = f", start-up node ST {st_end:.3g} V at the end (released)" if st_end is not None else ""
                add("startup", c.label(vdd, T_NOM, f"ramp{tr * 1e6:g}us"), ts,
                    f"0 -> {vdd:g} V in {tr * 1e6:g} us from all nodes at 0 V; time from VDD = {vlo:g} V to VREF "
                    f"within 1 % of {final:.4f} V; Iq at the end {iq_end * 1e6:.2f} uA (no zero-current state){st}")
    if mc_units:
        _add_mc(add, rows, code, n_mc)
        _add_mc_tc(add, mc_tc, trimmed)
    sweeps = {"tt": tt_codes} if "trim" in benches else {}
    sweeps.update({u.corner.key: u.payload for u in units if u.kind == "trim"})
    (run_dir / SUMMARY).write_text(json.dumps({"code": code, "codes": sweeps,
                                               "mc": {str(k): v for k, v in sorted(rows.items())},
                                               "mc_tc": {str(k): v for k, v in sorted(mc_tc.items())},
                                               "measurements": [m.to_dict() for m in out]}, indent=1))
    return out


def _echoed(path: Path) -> list[list[str]]:
    """The lines a deck echoed into `path`, split into words."""
    if not path.is_file():
        raise BenchError(f"{path}: no data written (ngspice failed; see the log next to it)")
    return [line.strip().strip('"').split() for line in path.read_text().splitlines()]


def _parse_temp(what: str, nodeset: bool):
    def parse(d: Path, nm: str):
        pts = {float(t[0]): [float(x) for x in t[1:]] for t in _echoed(d / f"{nm}.txt") if len(t) == 5}
        temps = sorted(pts)
        if [round(t, 3) for t in temps] != [round(t, 3) for t in TEMPS]:
            raise BenchError(f"{what}: {len(temps)} of {len(TEMPS)} temperatures")
        v = [pts[t][0] for t in temps]
        iq = [-pts[t][1] for t in temps]
        dv = [pts[t][2] - pts[t][3] for t in temps]
        _check_points(what, v, iq, dv if nodeset else None, max_jump=TEMP_JUMP)
        return temps, v, iq
    return parse


def _parse_psrr(what: str, n: int, nodeset: bool):
    def parse(d: Path, nm: str):
        from blockade.runners.ngspice import parse_output
        meas, _, _ = parse_output((d / f"{nm}.log").read_text(errors="replace"))
        out = []
        for i in range(n):
            if f"opv{i}" not in meas or f"g{i}" not in meas:
                raise BenchError(f"{what}: no result for supply {i}")
            _check_points(f"{what} op", [meas[f"opv{i}"]], None, [meas[f"opdv{i}"]] if nodeset else None)
            out.append(-meas[f"g{i}"])
        return out
    return parse


def _parse_startup(what: str, cases, vlo: float, nodeset: bool):
    def parse(d: Path, nm: str):
        names = []
        for i in range(len(cases)):
            names += [f"vdd{i}", f"vref{i}", f"iq{i}"] + ([f"st{i}"] if nodeset else [])
        data = _cols(d / f"{nm}.txt", names)
        out = []
        for i, _ in enumerate(cases):
            ts, final = settle_time(data["x"], data[f"vdd{i}"], data[f"vref{i}"], vlo)
            iq_end = data[f"iq{i}"][-1]
            _check_points(f"{what} end", [final], [iq_end], None)
            out.append((ts, final, iq_end, data[f"st{i}"][-1] if nodeset else None))
        return out
    return parse


def _parse_mc(seeds: list[int]):
    def parse(d: Path, nm: str):
        rows = {}
        for toks in _echoed(d / f"{nm}.txt"):
            if not toks or not toks[0].startswith("seed="):
                continue
            seed = int(toks[0][5:])
            v = [float(x) for x in toks[1:]]
            if (len(v) == CODES and all(VREF_OK[0] < x < VREF_OK[1] for x in v)
                    and all(abs(y - x) < CODE_JUMP for x, y in zip(v, v[1:]))):
                rows[seed] = v
        bad = [s for s in seeds if s not in rows]
        if bad:
            raise BenchError(f"Monte Carlo seeds {bad}: no physical operating point over the 32 codes")
        return rows
    return parse


def run_mc_tc(cell: str, include: Path, codes: dict[int, int], run_dir: Path,
              workers: int | None = None) -> dict[int, float]:
    """Box TC (-40..125 C) of each Monte Carlo run at its own trimmed code (codes: {seed: code}, the
    seeds of the VREF Monte Carlo): {seed: ppm/C}. The tc row's corner "mc" is the worst of them. A seed
    whose sweep fails the point checks is run again with the next TEMP_METHODS entry, alone with the
    other failed seeds; one that never passes raises BenchError."""
    out: dict[int, float] = {}
    errors: list[str] = []
    todo = sorted(codes)
    for attempt in range(len(TEMP_METHODS)):
        if not todo:
            break
        chunk = max(1, math.ceil(len(todo) / MC_DECKS))
        jobs = []
        for k in range(0, len(todo), chunk):
            ss = todo[k:k + chunk]
            nm = f"mc_tc_{ss[0]}_{ss[-1]}_a{attempt}"
            deck = mc_tc_deck(cell, include, {s: codes[s] for s in ss}, VDD_NOM, attempt)
            jobs.append((deck.replace("{name}", nm), run_dir, nm, []))
        try:
            run_many(jobs, workers=workers, cell=cell)
        except Exception as exc:       # read what each deck wrote; the missing seeds go round again
            errors.append(f"attempt {attempt}: {exc}")
        for _, _, nm, _ in jobs:
            got, bad = _parse_mc_tc(run_dir / f"{nm}.txt")
            out.update(got)
            errors += [f"attempt {attempt}: {b}" for b in bad]
        todo = [s for s in todo if s not in out]
    if todo:
        raise BenchError(f"Monte Carlo TC, seeds {todo}: no trustworthy sweep ({'; '.join(errors[-len(todo):])})")
    return out


def _parse_mc_tc(path: Path) -> tuple[dict[int, float], list[str]]:
    """{seed: box TC} of the seeds whose points pass the checks, and what was wrong with the others."""
    pts: dict[int, dict[float, tuple[float, float, float]]] = {}
    sweeps: dict[tuple[int, str, int], list[float]] = {}
    for toks in (_echoed(path) if path.is_file() else []):
        if not toks or not toks[0].startswith("seed="):
            continue
        seed = int(toks[0][5:])
        if toks[1] == "pt":
            pts.setdefault(seed, {})[float(toks[2])] = tuple(float(x) for x in toks[3:6])
        else:
            sweeps[(seed, toks[1], int(toks[2]))] = [float(x) for x in toks[3:]]
    for (seed, tag, k), v in sweeps.items():
        if k != 0:
            continue
        start = float(tag[len("from"):])
        for i, vref in enumerate(v):
            vecs = [sweeps.get((seed, tag, j), []) for j in (1, 2)]
            if all(len(x) == len(v) for x in vecs):
                pts.setdefault(seed, {})[start + 5.0 * i] = (vref, vecs[0][i], vecs[1][i])
    good, bad = {}, []
    for seed, by_t in sorted(pts.items()):
        temps = sorted(by_t)
        try:
            if [round(t, 3) for t in temps] != [round(t, 3) for t in TEMPS]:
                raise BenchError(f"seed {seed}: {len(temps)} of {len(TEMPS)} temperatures")
            v = [by_t[t][0] for t in temps]
            _check_points(f"seed {seed}", v, None, [by_t[t][1] - by_t[t][2] for t in temps], max_jump=TEMP_JUMP,
                          dv_max=DV_OK_MC)
            good[seed] = box_tc(temps, v)
        except BenchError as exc:
            bad.append(str(exc))
    return good, bad


def _add_trim(add, c: Corner, v: list[float], code: int) -> None:
    f = trim_figures(v)
    note = (f"27 C, {VDD_NOM:g} V: code 0 {v[0]:.4f} V ({f['lo']:+.2f} %), code 31 {v[-1]:.4f} V ({f['hi']:+.2f} %), "
            f"typical code {code} {v[code]:.4f} V, best code here {f['best']}")
    add("trim_range", c.label(VDD_NOM, T_NOM), f["range"], note)
    add("trim_step", c.label(VDD_NOM, T_NOM), f["step"], "largest |step| over the 32 codes, % of 1.200 V")
    add("trim_monotonic", c.label(VDD_NOM, T_NOM), f["monotonic"], "smallest step VREF(k+1)-VREF(k), V")


def _add_mc_tc(add, tcs: dict[int, float], codes: dict[int, int]) -> None:
    """tc row, corner mc: the worst box TC of the Monte Carlo runs, each at its own trimmed code."""
    limit = load_spec().rows["tc"].limit
    worst = max(tcs, key=tcs.get)
    over = sorted(s for s, v in tcs.items() if v > limit)
    vals = list(tcs.values())
    add("tc", f"mc/{VDD_NOM:g}V", tcs[worst],
        f"worst of {len(tcs)} runs (seed {worst}), seeds {min(tcs)}..{max(tcs)}, mismatch + process (lib mc with "
        f"MC_MM_SWITCH=1), each at its own trimmed code ({min(codes.values())}..{max(codes.values())}); box method "
        f"{T_LO:g}..{T_HI:g} C in 5 C steps; mean {statistics.fmean(vals):.1f}, sigma "
        f"{statistics.stdev(vals) if len(vals) > 1 else 0.0:.1f} ppm/C; runs above {limit:g}: "
        f"{len(over)}{' (seeds ' + ', '.join(map(str, over)) + ')' if over else ''}")


def _add_mc(add, rows: dict[int, list[float]], code: int, n_runs: int) -> None:
    """vref_after_trim: each run trimmed to the code nearest 1.200 V (an ideal search: the calibration
    block's comparator is not in this bench); measured = max |VREF_i - 1.200 V| in % (spec conditions)."""
    if len(rows) != n_runs:
        raise BenchError(f"Monte Carlo: {len(rows)} of {n_runs} runs reported")
    runs = [v for _, v in sorted(rows.items())]
    pre = [v[code] for v in runs]
    best = [trim_figures(v)["best"] for v in runs]
    post = [v[b] for v, b in zip(runs, best)]
    err = [abs(x - VREF_TARGET) / VREF_TARGET * 100.0 for x in post]
    mean, sd = statistics.fmean(post), statistics.stdev(post)
    pm, ps = statistics.fmean(pre), statistics.stdev(pre)
    add("vref_after_trim", f"mc/{T_NOM:g}C/{VDD_NOM:g}V", max(err),
        f"{n_runs} runs, seeds 1..{n_runs}, mismatch + process (lib mc with MC_MM_SWITCH=1), each trimmed to the "
        f"code nearest 1.200 V (ideal search, no comparator; codes {min(best)}..{max(best)}): max |error| "
        f"{max(err):.3f} %, mean {mean:.5f} V, sigma {sd * 1e3:.3f} mV; before trim (code {code}): mean {pm:.5f} V, "
        f"sigma {ps / VREF_TARGET * 100:.3f} % (3 sigma {3 * ps / VREF_TARGET * 100:.2f} %), "
        f"range {min(pre):.4f}..{max(pre):.4f} V")


SUMMARY = "summary.json"       # per bench run: the typical code, the Monte Carlo sweeps, the measurements


def characterize(p: BandgapParams, netlist_path: Path | None, view: str, corners: list[str] | None, quick: bool,
                 run_dir: Path, out_dir: Path) -> list[dict]:
    """Datasheet figures from the benches' own run (no new simulation): the Monte Carlo distribution
    before and after trim with its histogram (a PNG written into out_dir), and our TC and PSRR beside
    the specification and beside the public SKY130 bandgaps."""
    bench = Path(run_dir).parent / f"bench_{view}" / SUMMARY
    if not bench.is_file():
        raise BenchError(f"{bench}: the benches of the {view} view wrote no summary")
    data = json.loads(bench.read_text())
    spec = load_spec()
    facts = []

    def fact(section: str, corner: str, quantity: str, value: float, unit: str, note: str, **extra) -> None:
        facts.append(dict(section=section, cell=p.name, corner=corner, view=view, quantity=quantity,
                          value=float(value), unit=unit, note=note, **extra))

    code = data["code"]
    runs = [v for _, v in sorted(data["mc"].items(), key=lambda kv: int(kv[0]))]
    if runs:
        pre = [v[code] for v in runs]
        post = [v[trim_figures(v)["best"]] for v in runs]
        sec = "Bandgap Monte Carlo before and after trim"
        where = f"mc/{T_NOM:g}C/{VDD_NOM:g}V"
        err = [(x / VREF_TARGET - 1) * 100 for x in post]
        plot = f"{p.name}_mc_{view}.png"
        _histogram(pre, post, code, Path(out_dir) / plot, f"{p.name} ({view}), {len(runs)} runs")
        fact(sec, where, "VREF after trim: mean", statistics.fmean(post), "V", f"{len(runs)} runs, seeds 1..{len(runs)}")
        fact(sec, where, "VREF after trim: 3 sigma", 3 * statistics.stdev(post) / VREF_TARGET * 100, "%",
             f"for information; the row {spec.rows['vref_after_trim'].id} judges the largest error")
        fact(sec, where, "VREF after trim: largest error", max(abs(e) for e in err), "%",
             f"limit {spec.rows['vref_after_trim'].limit_text()}", plot=plot)
        fact(sec, where, "VREF before trim (typical code): 3 sigma", 3 * statistics.stdev(pre) / VREF_TARGET * 100,
             "%", f"code {code}; range {min(pre):.4f} to {max(pre):.4f} V; trim reach: the trim_range row")
    tcs = {int(k): v for k, v in data.get("mc_tc", {}).items()}
    if tcs:
        sec = "Bandgap TC over the Monte Carlo runs"
        where = f"mc/{VDD_NOM:g}V"
        lim = spec.rows["tc"]
        worst = max(tcs, key=tcs.get)
        over = sorted(s for s, v in tcs.items() if v > lim.limit)
        note = (f"{len(tcs)} runs (the seeds of the VREF Monte Carlo), each at its own trimmed code, box method "
                f"{T_LO:g}..{T_HI:g} C; the worst run is the tc row's corner mc (at most {lim.limit:g} ppm/C)")
        fact(sec, where, "TC: mean", statistics.fmean(tcs.values()), "ppm/C", note)
        fact(sec, where, "TC: sigma", statistics.stdev(tcs.values()), "ppm/C", note)
        fact(sec, where, f"TC: worst run (seed {worst})", tcs[worst], "ppm/C", note)
        fact(sec, where, f"runs above {lim.limit:g} ppm/C", len(over), "runs",
             f"of {len(tcs)}; seeds {', '.join(map(str, over)) or 'none'}")
    for key, v in data.get("codes", {}).items():
        fact("Bandgap VREF at the nominal code", Corner(key).label(VDD_NOM, T_NOM), f"VREF at code {code}", v[code], "V",
             f"code {code} trims the typical part (tt, 27 C, 3.3 V) nearest 1.200 V; codes 0 and 31: "
             f"{v[0]:.4f} and {v[-1]:.4f} V")
    sec = "Bandgap against the specification and public SKY130 bandgaps"
    ms = [m for m in data["measurements"] if m["row"] in PUBLIC_SKY130]
    for row, (public, unit, text) in PUBLIC_SKY130.items():
        got = [m for m in ms if m["row"] == row]
        if not got:
            continue
        worse = max if spec.rows[row].kind == "max" else min
        worst = worse(got, key=lambda m: m["measured"])
        typ = [m for m in got if m["corner"].startswith("tt")]
        lim = f"spec {spec.rows[row].limit_text()}; public SKY130 {text}"
        if typ:
            t = worse(typ, key=lambda m: m["measured"])
            fact(sec, t["corner"], f"{spec.rows[row].quantity} (typical corner)", t["measured"], unit, lim)
        fact(sec, worst["corner"], f"{spec.rows[row].quantity} (worst of {len(got)})", worst["measured"], unit, lim)
    return facts


def _histogram(pre: list[float], post: list[float], code: int, path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    pre_pc = [(v / VREF_TARGET - 1) * 100 for v in pre]
    post_pc = [(v / VREF_TARGET - 1) * 100 for v in post]
    lim = load_spec().rows["vref_after_trim"].limit
    ax.hist(pre_pc, bins=20, alpha=0.5, label=f"before trim (code {code})")
    ax.hist(post_pc, bins=20, alpha=0.8, label="after trim (each run at its best code)")
    for x in (-lim, lim):
        ax.axvline(x, color="k", ls="--", lw=0.8)
    ax.set_xlabel("VREF error against 1.200 V (%)")
    ax.set_ylabel("runs")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


__all__ = ["run_bandgap_benches", "characterize", "find_typical_code", "box_tc", "trim_figures", "settle_time", "BenchError",
           "QUICK_CORNERS", "FULL_CORNERS", "PORTS", "OPTION_SETS"]
