"""ngspice batch runner: decks with the kit's combined model lib, .meas parsing, Monte Carlo loops."""
from __future__ import annotations

import functools
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from blockade import pdk
from blockade.report import Check
from blockade.runners import ToolError, run_tool

TOOL = "ngspice"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ".meas dc idd find ..." result line: "idd                 =  -9.559391e-05" (may be followed by
# "targ= ... trig= ..." text; "Stack = 0 bytes." is not one). Names come out lower-case.
_MEAS_RE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?:\s*$|\s+\S*=)")
# Failed measure: " .meas dc bad when i(vd)=1e3 failed!" / " meas op x find i(vd) failed!"
_FAIL_RE = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+([A-Za-z_][\w.]*)\b.*failed!", re.IGNORECASE)
# print of a scalar vector expression: "i(vd) = -9.55939e-05"
_PRINT_RE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUM})\s*$")


@functools.lru_cache(maxsize=None)
def lib_include(corner_section: str) -> str:
    """The model section `corner_section` of the kit's combined lib (libs.tech/combined/sky130.lib.spice)
    written out as the lines `.lib <lib> <section>` stands for: its .param lines and its .include
    lines with absolute paths. Measured (ngspice 45): the `.lib` line itself cost 9.5 s per deck
    (ngspice reads every section of the file), these lines 0.3 s, with the same device currents
    (tests/test_model_lib.py compares them)."""
    lib = pdk.kit_file(pdk.COMBINED_LIB)
    body, inside = [], False
    for line in lib.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", corner_section]:
            inside = True
        elif words[:2] == [".endl", corner_section]:
            break
        elif inside and words[:1] == [".include"]:
            body.append(f'.include "{(lib.parent / words[1].strip(chr(34))).resolve()}"')
        elif inside:
            body.append(line)
    else:
        raise pdk.PdkError(f"section {corner_section!r} not found in {lib}")
    return "\n".join([f"* models: {lib} section {corner_section}", *body])


def lib_line(corner_section: str) -> str:
    """The plain `.lib` line of the same section (slow; kept to check lib_include against it)."""
    return f'.lib "{pdk.kit_file(pdk.COMBINED_LIB)}" {corner_section}'


def bench_netlist(run_dir: Path, cell: str, schematic: str, netlist_path: Path | None) -> tuple[Path, Path]:
    """(run folder, netlist file) of a bench: the schematic text written into the run folder, or the
    extracted netlist given by path. Every block's benches take the same two views this way."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if netlist_path is None:
        include = run_dir / f"{cell}.spice"
        include.write_text(schematic)
        return run_dir, include
    return run_dir, Path(netlist_path).resolve()


def prepare_run_dir(path: Path) -> Path:
    """mkdir path and put libs.tech/combined/spinit there as .spiceinit (ngbehavior=hsa).

    Written atomically (temporary file, then rename) and only when missing or different: decks
    run in parallel in one folder, and a plain copy truncates the file while another ngspice
    starts and reads it; that ngspice then ran without hsa and failed a BSIM4 parameter check
    ("Pclm is not positive") that the same deck passes (seen in the trim_if benches)."""
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    target = path / ".spiceinit"
    text = pdk.kit_file(pdk.SPINIT).read_bytes()
    if not target.is_file() or target.read_bytes() != text:
        tmp = path / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_bytes(text)
        os.replace(tmp, target)
    return path


@dataclass
class SpiceResult:
    name: str
    run_dir: Path
    log: Path
    stdout: str
    measurements: dict[str, float] = field(default_factory=dict)
    vectors: dict[str, list[float]] = field(default_factory=dict)
    failed: list[str] = field(default_factory=list)   # measurements ngspice reported as failed

    def __getitem__(self, name: str) -> float:
        return self.measurements[name.lower()]


def parse_output(text: str) -> tuple[dict[str, float], dict[str, list[float]], list[str]]:
    """(measurements, vectors, failed) from ngspice output.

    measurements: every `name = value` line (.meas results, and scalar echo lines of that form);
    a name seen twice keeps the last value. vectors: `print` lines of one value and `print` tables.
    failed: names of measurements ngspice reported as failed (and never later succeeded).
    """
    meas: dict[str, float] = {}
    vecs: dict[str, list[float]] = {}
    failed: list[str] = []
    lines = text.splitlines()
    header: list[str] | None = None
    for line in lines:
        m = _FAIL_RE.match(line)
        if m:
            failed.append(m.group(1).lower())
            continue
        m = _MEAS_RE.match(line)
        if m:
            meas[m.group(1).lower()] = float(m.group(2))
            continue
        m = _PRINT_RE.match(line)
        if m:
            vecs.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
            continue
        toks = line.split()
        if toks and toks[0] == "Index" and len(toks) > 1:
            header = [t.lower() for t in toks[1:]]
            for h in header:
                vecs.setdefault(h, [])
            continue
        if header and toks and toks[0].isdigit() and len(toks) == len(header) + 1:
            try:
                vals = [float(t.rstrip(",")) for t in toks[1:]]
            except ValueError:
                continue
            for h, v in zip(header, vals):
                vecs[h].append(v)
    failed = [f for f in dict.fromkeys(failed) if f not in meas]
    return meas, vecs, failed


def read_wrdata(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of a `wrdata` file (x y pairs per vector, `set wr_singlescale` gives one x column)."""
    rows = [[float(t) for t in ln.split()] for ln in Path(path).read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith(("#", "*"))]
    out: dict[str, list[float]] = {}
    if not rows:
        return {n: [] for n in names}
    ncol = len(rows[0])
    if ncol == 2 * len(names):          # x1 y1 x2 y2 ...
        out["x"] = [r[0] for r in rows]
        for i, n in enumerate(names):
            out[n] = [r[2 * i + 1] for r in rows]
    elif ncol == len(names) + 1:        # wr_singlescale: x y1 y2 ...
        out["x"] = [r[0] for r in rows]
        for i, n in enumerate(names):
            out[n] = [r[i + 1] for r in rows]
    else:
        raise ValueError(f"{path}: {ncol} columns do not fit {len(names)} vectors")
    return out


def read_kv_lines(path: Path) -> list[dict[str, float]]:
    """Lines of `key = value` / `key=value` pairs (as mc_control bodies echo them), one dict a line."""
    pat = re.compile(rf"([A-Za-z_][\w.()]*)\s*=\s*({_NUM})")
    rows = []
    for ln in Path(path).read_text().splitlines():
        pairs = pat.findall(ln)
        if pairs:
            rows.append({k.lower(): float(v) for k, v in pairs})
    return rows


def run_deck(deck: str, run_dir: Path, name: str, cell: str = "", expect: list[str] = (),
             timeout: float = 900) -> SpiceResult:
    """Write run_dir/name.spice, run `ngspice -b`, parse measurements.

    Raises ToolError if a name of `expect` is missing or failed, or ngspice reported a fatal error
    with no results.
    """
    run_dir = prepare_run_dir(Path(run_dir))
    deck_path = run_dir / f"{name}.spice"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = run_dir / f"{name}.log"
    proc = run_tool(TOOL, ["-b", deck_path.name], run_dir, log, cell or name, timeout=timeout)
    text = proc.stdout or ""
    meas, vecs, failed = parse_output(text)
    res = SpiceResult(name, run_dir, log, text, meas, vecs, failed)
    missing = [e for e in expect if e.lower() not in meas]
    if missing:
        bad = [m for m in missing if m.lower() in failed]
        absent = [m for m in missing if m.lower() not in failed]
        why = []
        if bad:
            why.append("measurement failed: " + ", ".join(bad))
        if absent:
            why.append("measurement absent: " + ", ".join(absent))
        fatal = [ln.strip() for ln in text.splitlines()
                 if re.search(r"\berror\b|fatal|singular|aborted|timestep too small", ln, re.I)][:5]
        if fatal:
            why.append("ngspice said: " + " | ".join(fatal))
        raise ToolError(TOOL, cell or name, log, "; ".join(why))
    return res


def run_many(jobs: list[tuple[str, Path, str, list[str]]], workers: int | None = None,
             cell: str = "") -> list[SpiceResult]:
    """Run (deck, run_dir, name, expect) jobs in parallel (os.cpu_count() workers); order kept.

    Jobs sharing a run_dir must have distinct names. The first ToolError is re-raised after all
    jobs have finished.
    """
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(run_deck, deck, rd, nm, cell, list(exp)) for deck, rd, nm, exp in jobs]
        results = []
        first_err = None
        for f in futs:
            try:
                results.append(f.result())
            except ToolError as e:
                first_err = first_err or e
                results.append(None)
    if first_err:
        raise first_err
    return results


def mc_control(seeds: list[int], body: str, outfile: str) -> str:
    """A .control block running `body` once per seed with mismatch re-drawn.

    Per seed: `setseed N; mc_source; <body>; destroy all`. In body, {seed} and {outfile} are
    replaced (plain text substitution, other braces untouched). The body should run its analysis
    and `echo "seed={seed} name=$&vec ..." >> {outfile}`; read it back with read_kv_lines().
    Use a mismatch section (e.g. tt_mm) or `mc`. Seeds must be >= 1. The deck's run dir must not
    hold an old outfile (it is appended to): run_deck callers should delete it first; this block
    starts with `shell rm -f outfile` to make sure.
    Measured: same seed gives the same numbers; writing into a preallocated vector inside the
    loop crashed ngspice (flow notes), hence echo to a file.
    """
    if any(s < 1 for s in seeds):
        raise ValueError("ngspice seeds must be >= 1")
    lines = [".control", f"shell rm -f {outfile}"]
    for s in seeds:
        b = body.replace("{seed}", str(s)).replace("{outfile}", outfile)
        lines += [f"setseed {s}", "mc_source", *b.strip("\n").splitlines(), "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def to_check(result: SpiceResult | None, cell: str = "", error: ToolError | None = None) -> Check:
    """A Check row for a simulation run (kind 'sim'): pass if it ran with no failed measurement."""
    if error is not None:
        return Check(cell or error.cell, TOOL, "sim", 1, "fail", str(error.log), [error.message])
    if result is None:
        return Check(cell, TOOL, "sim", 0, "missing")
    n = len(result.failed)
    return Check(cell or result.name, TOOL, "sim", n, "pass" if n == 0 else "fail", str(result.log),
                 [f"failed measurement: {f}" for f in result.failed])
