"""KLayout DRC runner with the kit deck libs.tech/klayout/drc/sky130A_mr.drc.

The deck reads $input, $top_cell, $report, and checks nothing unless feol/beol are set
(flow notes): feol, beol and offgrid are always passed as 1. Errors are the <item>s of the
.lyrdb report, counted per category.
"""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from blockade import pdk
from blockade.report import Check
from blockade.runners import ToolError, run_tool
from blockade.runners.magic import DrcResult

TOOL = "klayout"


def parse_lyrdb(path: Path) -> tuple[int, list[str]]:
    """(number of items, ["category: description: N"]) of a KLayout report database."""
    root = ET.parse(path).getroot()
    desc: dict[str, str] = {}

    def walk(cats, prefix=""):
        for c in cats.findall("category"):
            name = prefix + (c.findtext("name") or "")
            desc[name] = c.findtext("description") or ""
            sub = c.find("categories")
            if sub is not None:
                walk(sub, name + ".")

    cats = root.find("categories")
    if cats is not None:
        walk(cats)
    counts: Counter[str] = Counter()
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        cat = (it.findtext("category") or "").strip().strip("'")
        counts[cat] += 1
    details = [f"{c}: {desc.get(c, '')}: {n}" for c, n in sorted(counts.items())]
    return sum(counts.values()), details


def run_files(gds: Path, cell: str, run_dir: Path, kind: str, suffix: str) -> tuple[Path, Path, Path]:
    """(resolved gds, fresh report path, log path) of a KLayout batch run `kind` on a cell."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{cell}_{kind}.{suffix}"
    report.unlink(missing_ok=True)
    return gds, report, run_dir / f"{cell}_{kind}.log"


def drc(gds: Path, cell: str, run_dir: Path, timeout: float = 1800, threads: int | None = None) -> DrcResult:
    gds, report, log = run_files(gds, cell, run_dir, "klayout_drc", "lyrdb")
    deck = pdk.kit_file(pdk.KLAYOUT_DRC)
    args = ["-b", "-r", str(deck),
            "-rd", f"input={gds}", "-rd", f"top_cell={cell}", "-rd", f"report={report.resolve()}",
            "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
            "-rd", f"thr={threads or os.cpu_count() or 1}"]
    proc = run_tool(TOOL, args, run_dir, log, cell, timeout=timeout)
    if proc.returncode != 0 or not report.is_file():
        raise ToolError(TOOL, cell, log, f"DRC deck failed (exit {proc.returncode}) or wrote no report")
    try:
        n, details = parse_lyrdb(report)
    except ET.ParseError as e:
        raise ToolError(TOOL, cell, report, f"unreadable report: {e}") from None
    return DrcResult(cell, TOOL, n, details, log)


def to_check(result: DrcResult) -> Check:
    return Check(result.cell, result.tool, "drc", result.errors,
                 "pass" if result.errors == 0 else "fail", str(result.log), list(result.details))
