"""Magic runner: full DRC and extraction of a GDS cell, in separate Magic processes.

Flow facts (../shared/notes/sky130-flow.md): full DRC is `drc style drc(full); drc check;
drc catchup` and the error count is the number of boxes of `drc listall why` (`drc list count
total` undercounted); extraction must run in a process that did no DRC (it dropped devices).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from blockade import pdk
from blockade.report import Check
from blockade.runners import ToolError, netreduce, run_tool

TOOL = "magic"
_MARK = "BLOCKADE"


@dataclass
class DrcResult:
    cell: str
    tool: str
    errors: int
    details: list[str] = field(default_factory=list)   # "rule text: N boxes, first at (x1 y1 x2 y2) um"
    log: Path = Path()


def _magic(script: str, run_dir: Path, name: str, cell: str, timeout: float) -> tuple[str, Path]:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script)
    log = run_dir / f"{name}.log"
    rc = pdk.kit_file(pdk.MAGICRC)
    proc = run_tool(TOOL, ["-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], run_dir, log, cell,
                    timeout=timeout, stdin="")
    return proc.stdout or "", log


def _load(gds: Path, cell: str) -> str:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    # Prefer the cell found in the GDS; stop if it is absent (else Magic would create an empty one).
    return f"""gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    puts "{_MARK}_NOCELL"
    quit -noprompt
}}
load {{{cell}}}
select top cell
"""


def drc(gds: Path, cell: str, run_dir: Path, timeout: float = 1200) -> DrcResult:
    """Full Magic DRC of `cell` in `gds`. Raises ToolError if Magic gave no count."""
    script = _load(gds, cell) + f"""
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total 0
set sc [cif scale out]
puts "{_MARK}_SCALE $sc"
foreach {{why boxes}} [drc listall why] {{
    set n [llength $boxes]
    incr total $n
    set b [lindex $boxes 0]
    puts "{_MARK}_RULE\\t$n\\t$b\\t$why"
}}
puts "{_MARK}_TOTAL $total"
quit -noprompt
"""
    out, log = _magic(script, run_dir, f"{cell}_drc", cell, timeout)
    if f"{_MARK}_NOCELL" in out:
        raise ToolError(TOOL, cell, log, f"cell {cell} not in {gds}")
    m = re.search(rf"^{_MARK}_TOTAL (\d+)", out, re.M)
    if not m:
        raise ToolError(TOOL, cell, log, "no DRC total printed (script failed?)")
    sm = re.search(rf"^{_MARK}_SCALE (\S+)", out, re.M)
    scale = float(sm.group(1)) if sm else None     # um per Magic internal unit (cif scale out)
    details = []
    for ln in out.splitlines():
        if ln.startswith(f"{_MARK}_RULE\t"):
            _, n, box, why = ln.split("\t", 3)
            try:
                box = " ".join(f"{float(v) * scale:.3f}" for v in box.split()) + " um" if scale else box
            except ValueError:
                pass
            details.append(f"{why}: {n} boxes, first box {box}")
    return DrcResult(cell, TOOL, int(m.group(1)), details, log)


def fix_diode_scale(text: str) -> str:
    """Undo the scaling of extracted diode area/perim.

    Measured (Magic 8.3.629, ext2spice lvs): a 0.45 x 0.45 um pw2nd diode came out as
    `perim=1.8e+06 area=2.025e+11`, i.e. 1e6 x perim in um and 1e12 x area in um^2; under the
    lib's scale=1e-6 that is a huge diode (a short). Values above the thresholds (no real diode
    reaches them: area 1e8 um^2, perim 1e4 um) are divided back to um^2 / um.
    """
    def sub(m: re.Match) -> str:
        key, val = m.group(1), float(m.group(2))
        k = key.lower()
        if k == "area" and val > 1e8:
            val /= 1e12
        elif k in ("perim", "pj") and val > 1e4:
            val /= 1e6
        return f"{key}={val:.6g}"

    out = []
    for line in text.splitlines():
        if "diode" in line.lower() and not line.lstrip().startswith("*"):
            line = re.sub(r"\b(area|perim|pj)=([-+0-9.eE]+)", sub, line, flags=re.I)
        out.append(line)
    return "\n".join(out) + "\n"


def extract(gds: Path, cell: str, run_dir: Path, mode: str = "lvs", timeout: float = 1800) -> Path:
    """Extract `cell` to SPICE; returns run_dir/<cell>_<mode>.spice.

    mode "lvs": `ext2spice lvs` (devices and connectivity, for netgen);
    "c": parasitic capacitance to ground/coupling (`ext2spice cthresh 0`);
    "rc": flattened, `extract do resistance; extresist all; ext2spice extresist on` plus C, then
    reduced by blockade.runners.netreduce (exact for DC; the unreduced netlist is kept beside it as
    <cell>_rc_full.spice).
    Runs its own Magic process (no DRC in it). Diode area/perim are rescaled (fix_diode_scale).
    """
    if mode not in ("lvs", "c", "rc"):
        raise ValueError(f"extract mode {mode!r}: use lvs, c or rc")
    run_dir = Path(run_dir)
    exdir = run_dir / f"ext_{mode}"
    exdir.mkdir(parents=True, exist_ok=True)
    out_spice = run_dir / f"{cell}_{mode}.spice"
    raw = exdir / f"{cell}.spice"
    body = _load(gds, cell)
    body += f"cd {{{exdir.resolve()}}}\n"
    if mode == "lvs":
        body += "extract do local\nextract all\next2spice lvs\n"
    elif mode == "c":
        body += ("extract do local\nextract do capacitance\nextract do coupling\nextract all\n"
                 "ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\n")
    else:
        body += (f"flatten {{{cell}_flat}}\nload {{{cell}_flat}}\nselect top cell\n"
                 "extract do local\nextract do capacitance\nextract do coupling\nextract do resistance\n"
                 "extract all\nextresist tolerance 10\nextresist all\n"
                 "ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n")
    body += f"ext2spice -o {{{raw.resolve()}}}\nputs \"{_MARK}_DONE\"\nquit -noprompt\n"
    out, log = _magic(body, run_dir, f"{cell}_ext_{mode}", cell, timeout)
    if f"{_MARK}_NOCELL" in out:
        raise ToolError(TOOL, cell, log, f"cell {cell} not in {gds}")
    if f"{_MARK}_DONE" not in out or not raw.is_file():
        raise ToolError(TOOL, cell, log, f"extraction ({mode}) wrote no {raw.name}")
    text = raw.read_text()
    if mode == "rc":
        # the flattened copy is named <cell>_flat: give the subcircuit the real name back
        text = re.sub(rf"\b{re.escape(cell)}_flat\b", cell, text)
        full = run_dir / f"{cell}_rc_full.spice"
        full.write_text(fix_diode_scale(text))
        netreduce.reduce_file(full, out_spice)
        return out_spice
    out_spice.write_text(fix_diode_scale(text))
    return out_spice


def to_check(result: DrcResult) -> Check:
    return Check(result.cell, result.tool, "drc", result.errors,
                 "pass" if result.errors == 0 else "fail", str(result.log), list(result.details))
