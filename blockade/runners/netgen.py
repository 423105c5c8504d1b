"""netgen LVS runner with a run-time copy of the kit setup (libs.tech/netgen/sky130A_setup.tcl).

netgen exits 0 even on a mismatch, and a property mismatch still prints "Circuits match
uniquely" (flow notes): the verdict is read from the text after the LAST "Final result:" of the
comparison output, plus "Property errors were found" and the JSON "properties" entries.
"""
from __future__ import annotations

import json
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from blockade import pdk
from blockade.report import Check
from blockade.runners import ToolError, run_tool

TOOL = "netgen"


@dataclass
class LvsResult:
    cell: str
    match: bool
    property_errors: bool
    unique: bool
    summary: list[str] = field(default_factory=list)
    log: Path = Path()

    @property
    def passed(self) -> bool:
        return self.match and not self.property_errors


def parse(text: str, data: object | None = None) -> tuple[bool, bool, bool, list[str]]:
    """(match, property_errors, unique, summary) from netgen's comparison output (+ JSON)."""
    idx = text.rfind("Final result:")
    if idx < 0:
        raise ValueError("no 'Final result:' in netgen output")
    tail = text[idx:]
    verdict_lines = [ln.strip() for ln in tail.splitlines()[:12] if ln.strip() and ln.strip() != "."]
    verdict = " ".join(verdict_lines)
    mismatch = bool(re.search(r"do not match|failed pin matching|\bmismatch", verdict, re.I))
    match = bool(re.search(r"Circuits match", verdict)) and not mismatch
    unique = match and "uniquely" in verdict
    prop = "Property errors were found" in text or "with property errors" in text
    summary = [ln for ln in verdict_lines if not ln.startswith("Logging to file")]
    if isinstance(data, list):
        for entry in data:
            if not isinstance(entry, dict):
                continue
            if entry.get("properties"):
                prop = True
                summary.append("properties: " + json.dumps(entry["properties"])[:500])
            if entry.get("badnets"):
                summary.append(f"{len(entry['badnets'])} bad net group(s) in {entry.get('name')}")
            if entry.get("badelements"):
                summary.append(f"{len(entry['badelements'])} bad element group(s) in {entry.get('name')}")
    return match, prop, unique, summary


def lvs(layout_spice: Path, layout_cell: str, ref_spice: Path, ref_cell: str, run_dir: Path,
        timeout: float = 1200) -> LvsResult:
    """netgen LVS of layout_cell (extracted) against ref_cell (reference netlist)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    setup = run_dir / "sky130A_setup.tcl"          # run-time copy of the kit file
    shutil.copyfile(pdk.kit_file(pdk.NETGEN_SETUP), setup)
    out = run_dir / f"{layout_cell}_lvs.out"
    jsn = out.with_suffix(".json")
    for p in (out, jsn):
        p.unlink(missing_ok=True)
    log = run_dir / f"{layout_cell}_lvs.log"
    for p in (layout_spice, ref_spice):
        if not Path(p).is_file():
            raise FileNotFoundError(p)
    args = ["-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_cell}",
            f"{Path(ref_spice).resolve()} {ref_cell}", setup.name, out.name, "-json"]
    proc = run_tool(TOOL, args, run_dir, log, layout_cell, timeout=timeout)
    if not out.is_file():
        raise ToolError(TOOL, layout_cell, log, "netgen wrote no comparison output")
    text = out.read_text(errors="replace")
    data = None
    if jsn.is_file():
        try:
            data = json.loads(jsn.read_text())
        except json.JSONDecodeError:
            data = None
    try:
        match, prop, unique, summary = parse(text + "\n" + (proc.stdout or "")[-2000:], data)
    except ValueError as e:
        raise ToolError(TOOL, layout_cell, out, str(e)) from None
    return LvsResult(layout_cell, match, prop, unique, summary, out)


def to_check(result: LvsResult) -> Check:
    errors = (0 if result.match else 1) + (1 if result.property_errors else 0)
    return Check(result.cell, TOOL, "lvs", errors, "pass" if result.passed else "fail",
                 str(result.log), list(result.summary))
