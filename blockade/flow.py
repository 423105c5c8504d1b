"""build and signoff: the two things a designer runs.

Outputs are written into a temporary sibling folder and moved into place only when complete, so a failed
run never leaves a half-written folder that looks finished. Tool run folders live under build/run/ and are
kept, so a failing tool's log can be read.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from blockade import blocks, checker
from blockade.report import Check, Measurement
from blockade.spec import load_spec
from blockade.tile.params import TileParams

QUICK_CORNERS = ["tt", "ss", "ff"]
FULL_CORNERS = ["tt", "ss", "ff", "fast_n_slow_p", "slow_n_fast_p"]


def progress(msg: str) -> None:
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


@contextmanager
def staged_output(outdir: Path):
    """Yield a temporary folder next to outdir; on success it replaces outdir, on failure it is removed."""
    outdir = Path(outdir).resolve()
    outdir.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{outdir.name}.partial-", dir=outdir.parent))
    try:
        yield tmp
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    if outdir.exists():
        shutil.rmtree(outdir)
    tmp.chmod(0o755)  # mkdtemp makes it private; the finished folder is an ordinary one
    os.replace(tmp, outdir)


def write_views(inst: blocks.Instance, folder: Path) -> dict[str, Path]:
    """SPICE, GDS and LEF of one cell."""
    paths = {k: folder / f"{inst.cell}.{k}" for k in ("spice", "gds", "lef")}
    paths["spice"].write_text(inst.netlist(inst.params))
    lib = inst.layout(inst.params)
    blocks.write_gds(lib, paths["gds"])
    paths["lef"].write_text(inst.lef(inst.params, lib))
    return paths


def write_tile_views(tp: TileParams, folder: Path) -> dict[str, Path]:
    """SPICE, GDS and LEF of the tile (the blocks built so far)."""
    from blockade.tile import signoff as tile_signoff

    return tile_signoff.write_views(tp, folder)[0]


def build(tp: TileParams, outdir: Path, block: str | None = None) -> list[Path]:
    insts = blocks.instances(tp, block)
    with staged_output(outdir) as tmp:
        for k, inst in enumerate(insts, 1):
            progress(f"generate {k}/{len(insts)}: {inst.cell}")
            write_views(inst, tmp)
        if block is None:
            progress(f"generate tile: {tp.name}")
            write_tile_views(tp, tmp)
        for name in blocks.missing(block):
            progress(f"block {name}: missing (not built yet)")
    return sorted(Path(outdir).iterdir())


def cell_area_um2(gds: Path, cell: str) -> float:
    import gdstk

    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    (x0, y0), (x1, y1) = top.bounding_box()
    return (x1 - x0) * (y1 - y0)


# Parasitics of the extracted view. Full R+C extraction of a clamp gives about 120,000 resistors (every
# via and metal square of the ESD stripes); runners.netreduce reduces them exactly for DC to about
# 20,000 (clamp_3v3), but Magic's R extraction (about 3.5 min a clamp) and the benches on the R network
# (measured 3-6x slower a deck than on the C-only view) do not fit the CI budget: the quick (CI) form
# extracts parasitic C only; the full form extracts R and C, reduced, and proves the reduction kept the
# DC resistance from device terminals to the pins (netreduce.verify_dc).
EXTRACTION = {True: "c", False: "rc"}


def match_port_order(extracted: Path, cell: str, reference: str) -> Path:
    """Give the extracted subcircuit the reference's port order: Magic orders ports its own way
    (clamp_3v3: VSS VDD) and benches instantiate by position, so a swapped order reverses the supply."""
    ref = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", reference, flags=re.M | re.I)
    text = extracted.read_text()
    ext = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
    if not ref or not ext:
        raise ValueError(f"{cell}: no .subckt header in the reference or in {extracted}")
    want, have = ref.group(1).split(), ext.group(1).split()
    if sorted(p.upper() for p in want) != sorted(p.upper() for p in have):
        raise ValueError(f"{cell}: extracted ports {have} differ from the reference ports {want}")
    text = text[:ext.start(1)] + " ".join(want) + text[ext.end(1):]
    extracted.write_text(text)
    return extracted


def geometry_key(gds: Path, cell: str) -> str:
    """A fingerprint of `cell`'s flattened shapes and labels (not its name): two instances with the same
    key are the same layout under two names (the default 1.8 V and 3.3 V clamps)."""
    import hashlib

    import gdstk

    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell)
    shapes = sorted((p.layer, p.datatype, p.points.round(4).tobytes()) for p in top.get_polygons())
    labels = sorted((lb.text, lb.layer, lb.texttype, tuple(round(v, 4) for v in lb.origin)) for lb in top.get_labels())
    return hashlib.sha256(repr((shapes, labels)).encode()).hexdigest()


# Physical checks of a layout already checked in this process under another cell name (geometry_key,
# sign-off form): their results hold for it too, so they are reused, not run again.
_CHECKED: dict[tuple[str, bool], tuple[str, list[Check], Path]] = {}


def _physical_checks(inst: blocks.Instance, views: dict[str, Path], run_root: Path,
                     quick: bool) -> tuple[list[Check], Path]:
    """Magic DRC, KLayout DRC, the latch-up rule, extraction + netgen LVS, then parasitic extraction
    for the benches (or those of an identical layout checked before, renamed)."""
    key = (geometry_key(views["gds"], inst.cell), quick)
    if key in _CHECKED:
        cell, checks, extracted = _CHECKED[key]
        same = f"same layout as {cell} (geometry identical up to the cell name): its checks hold"
        mine = run_root / inst.cell / extracted.name.replace(cell, inst.cell)
        mine.parent.mkdir(parents=True, exist_ok=True)
        mine.write_text(re.sub(rf"\b{re.escape(cell)}\b", inst.cell, extracted.read_text()))
        return [Check(inst.cell, c.tool, c.kind, c.errors, c.result, c.log, [same, *c.details]) for c in checks], mine
    checks, extracted = _run_physical_checks(inst, views, run_root, quick)
    _CHECKED[key] = (inst.cell, checks, extracted)
    return checks, extracted


def _run_physical_checks(inst: blocks.Instance, views: dict[str, Path], run_root: Path,
                         quick: bool) -> tuple[list[Check], Path]:
    from blockade.runners import klayout, latchup, magic, netgen

    run = run_root / inst.cell
    checks = []
    with ThreadPoolExecutor(max_workers=3) as pool:
        f_mdrc = pool.submit(magic.drc, views["gds"], inst.cell, run / "magic_drc")
        f_kdrc = pool.submit(klayout.drc, views["gds"], inst.cell, run / "klayout_drc")
        f_lu = pool.submit(latchup.check, views["gds"], inst.cell, run / "latchup")
        f_lvs_net = pool.submit(magic.extract, views["gds"], inst.cell, run / "extract_lvs", "lvs")
        mode = EXTRACTION[quick] if quick else inst.full_extraction
        f_rc = pool.submit(magic.extract, views["gds"], inst.cell, run / f"extract_{mode}", mode)
        checks.append(magic.to_check(f_mdrc.result()))
        checks.append(klayout.to_check(f_kdrc.result()))
        checks.append(latchup.to_check(f_lu.result()))
        lvs = netgen.lvs(f_lvs_net.result(), inst.cell, views["spice"], inst.cell, run / "lvs")
        checks.append(netgen.to_check(lvs))
        extracted = match_port_order(f_rc.result(), inst.cell, views["spice"].read_text())
    if mode == "rc":
        from blockade.runners import netreduce
        ports = re.search(rf"^\.subckt\s+{re.escape(inst.cell)}\s+(.*)$", views["spice"].read_text(),
                          flags=re.M | re.I).group(1).split()
        checks.append(netreduce.verify_dc(extracted.with_name(f"{inst.cell}_rc_full.spice"), extracted, ports,
                                          run / "netreduce_dc", inst.cell))
    return checks, extracted


def _tile_signoff(tp: TileParams, tmp: Path, run_root: Path, quick: bool, spec, checks: list[Check],
                  areas: dict[str, float]) -> list[Measurement]:
    """The assembled tile: views, area with each block's share, and the tile-level checks."""
    from blockade.tile import signoff as tile_signoff

    t0 = time.time()
    progress(f"tile {tp.name}: generate")
    views, lay = tile_signoff.write_views(tp, tmp)
    areas[tp.name] = lay.area_um2
    for line in tile_signoff.area_lines(tp, lay, spec.rows[tile_signoff.TILE_AREA_ROW].limit):
        progress(f"tile {tp.name}: {line}")
    progress(f"tile {tp.name}: DRC (Magic, KLayout), fill and density, flat extraction, LVS, LEF")
    cks, ms, _ = tile_signoff.tile_checks(tp, lay, views, run_root / tp.name, quick)
    checks += cks
    for c in cks:
        progress(f"tile {tp.name}: {c.tool} {c.kind}: {c.result} ({c.errors} errors)")
    progress(f"tile {tp.name}: checks done in {time.time() - t0:.0f} s")
    return ms


def signoff(tp: TileParams, outdir: Path, block: str | None = None, quick: bool = False,
            corners: list[str] | None = None) -> int:
    """Run every check and bench, write report.json and datasheet.md; return 0 only if all pass."""
    from blockade.runners import build_dir

    asked = corners
    corners = corners or (QUICK_CORNERS if quick else FULL_CORNERS)
    spec = load_spec()
    insts = blocks.instances(tp, block)
    if block is None:
        from blockade.tile import assemble
        assemble.build_tile(tp)  # a parameter set the tile cannot take is rejected before any tool runs
    run_root = build_dir() / "run" / Path(outdir).name
    measurements: list[Measurement] = []
    checks: list[Check] = []
    areas: dict[str, float] = {}
    facts: list[dict] = []
    corners_of: dict[str, list[str]] = {}
    t_start = time.time()
    with staged_output(outdir) as tmp:
        n = len(insts)
        for k, inst in enumerate(insts, 1):
            progress(f"[{k}/{n}] {inst.cell}: generate")
            views = write_views(inst, tmp)
            areas[inst.cell] = cell_area_um2(views["gds"], inst.cell)
            progress(f"[{k}/{n}] {inst.cell}: DRC (Magic, KLayout), extraction, LVS")
            cks, extracted = _physical_checks(inst, views, run_root, quick)
            checks += cks
            for c in cks:
                progress(f"[{k}/{n}] {inst.cell}: {c.tool} {c.kind}: {c.result} ({c.errors} errors)")
            cs = asked or (inst.corners(quick) if inst.corners else corners)
            corners_of[inst.cell] = cs
            for view, net in (("schematic", None), ("extracted", extracted)):
                progress(f"[{k}/{n}] {inst.cell}: benches on the {view} netlist, corners {', '.join(cs)}")
                ms = inst.benches(inst.params, net, view, cs, quick, run_root / inst.cell / f"bench_{view}")
                measurements += ms
                if inst.characterize:
                    progress(f"[{k}/{n}] {inst.cell}: datasheet characterization on the {view} netlist")
                    facts += inst.characterize(inst.params, net, view, cs, quick,
                                               run_root / inst.cell / f"characterize_{view}", tmp)
        if block is None:
            measurements += _tile_signoff(tp, tmp, run_root, quick, spec, checks, areas)
        rows = checker.judge(spec, measurements)
        rows += checker.coverage_rows(spec, rows)
        judged_blocks = {i.block for i in insts} | set(blocks.missing(block)) | ({"tile"} if block is None else set())
        rows += checker.missing_rows(spec, rows, sorted(judged_blocks))
        for name in blocks.missing(block):
            checks.append(Check(cell=name, tool="blockade", kind="block", errors=1, result="missing",
                                details=["block not built yet"]))
        report = {"params": Path(outdir).name, "tile": tp.name if block is None else None, "quick": quick, "corners": corners,
                  "corners_by_cell": corners_of, "rows": rows,
                  "checks": [c.to_dict() for c in checks], "areas_um2": areas, "characterization": facts,
                  "extraction": "parasitic C" if quick else "parasitic R and C (R network reduced, exact for DC)",
                  "elapsed_s": round(time.time() - t_start, 1)}
        (tmp / "report.json").write_text(json.dumps(report, indent=1))
        (tmp / "datasheet.md").write_text(datasheet(report))
    print()
    checker.print_table(rows, report["checks"])
    bad = checker.failures(rows, report["checks"])
    print()
    if bad:
        print(f"SIGN-OFF FAILED: {len(bad)} item(s)")
        for b in bad:
            print("  FAIL:", b)
        return 1
    print("SIGN-OFF PASSED")
    return 0


def _corner_text(report: dict) -> str:
    by_cell = report.get("corners_by_cell") or {}
    if not by_cell or all(c == report["corners"] for c in by_cell.values()):
        return ", ".join(report["corners"])
    return "; ".join(f"{cell}: {', '.join(cs)}" for cell, cs in by_cell.items())


def datasheet(report: dict) -> str:
    lines = ["# blockade-ref datasheet", "",
             f"Generated by `blockade signoff` ({'quick' if report['quick'] else 'full'} form, corners: "
             f"{_corner_text(report)}; extracted view with {report['extraction']}). Every figure below was "
             "measured by the benches of this run.", "",
             "## Specification rows", "",
             "| block | cell | quantity | corner | view | measured | limit | brief | margin | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in report["rows"]:
        mg = "-" if r["margin"] is None else checker.eng(r["margin"], r["unit"])
        res = "pass" if r["pass"] else ("MISSING" if r["note"] == "missing" else "FAIL")
        lines.append(f"| {r['block']} | {r['cell']} | {r['quantity']} | {r['corner']} | {r['view']} | "
                     f"{r['measured_text']} | {r['limit']} {r['unit']} | {r['brief']} | {mg} | {res} |")
    lines += ["", "## Checks", "", "| cell | tool | kind | errors | result |", "|---|---|---|---|---|"]
    for c in report["checks"]:
        lines.append(f"| {c['cell']} | {c['tool']} | {c['kind']} | {c['errors']} | {c['result']} |")
    lines += ["", "## Area", "", "| cell | area (um2) |", "|---|---|"]
    for cell, a in report["areas_um2"].items():
        lines.append(f"| {cell} | {a:.0f} |")
    blocks_only = [a for c, a in report["areas_um2"].items() if c != report.get("tile")]
    lines.append(f"| sum of the blocks | {sum(blocks_only):.0f} |")
    for section in dict.fromkeys(f["section"] for f in report.get("characterization", [])):
        facts = [f for f in report["characterization"] if f["section"] == section]
        lines += ["", f"## {section}", "", "| cell | corner | view | quantity | value | note |", "|---|---|---|---|---|---|"]
        for f in facts:
            lines.append(f"| {f['cell']} | {f['corner']} | {f['view']} | {f['quantity']} | "
                         f"{checker.eng(f['value'], f['unit'])} | {f['note']} |")
        for f in facts:
            if f.get("plot"):
                lines += ["", f"![{f['cell']}: {section}]({f['plot']})"]
    notes = sorted({(r["cell"], r["quantity"], r["note"]) for r in report["rows"] if r["note"] not in ("", "missing")})
    if notes:
        lines += ["", "## Bench notes", ""] + [f"- {c} / {q}: {n}" for c, q, n in notes]
    return "\n".join(lines) + "\n"
