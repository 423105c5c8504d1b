"""Density of a finished tile, as the kit defines it.

The tile carries its own fill (blockade.tile.fill, on the kit's fill layers); the checks run on the
tile's GDS as it is. (The kit's fill script, libs.tech/magic/generate_fill.py with Magic's
"wafflefill" style, fills every layer wherever there is room: it pushed the tile's met3 over its
maximum while leaving li under its minimum.)

Density: libs.tech/magic/check_density.py measures `cif list cover` of the CIF style "density"
(fom_all = alldiff + fomfill, li_all = allli + lifill, m1_all ... m5_all) and holds it to the limits
below. Its 700 um sliding window does not fit in a tile (the script stops below 700 x 700 um), so
its whole-layout form ("Whole-chip density results") is applied to the tile. The maximum-density deck
libs.tech/klayout/drc/met_min_ca_density.lydrc (clear area of li1 and met1-4 at least 0.4, met5 at
least 0.24, over the prBoundary; fill layers counted) is run too (`klayout_density`).
"""
from __future__ import annotations

import re
from pathlib import Path

from blockade import pdk
from blockade.report import Check
from blockade.runners import ToolError, magic, run_tool
from blockade.runners.klayout import parse_lyrdb
from blockade.runners.magic import DrcResult

KLAYOUT_DENSITY = "libs.tech/klayout/drc/met_min_ca_density.lydrc"
# libs.tech/magic/check_density.py, "Whole-chip density results": (min, max) per cover layer.
LIMITS = {"fom_all": (0.33, 0.57), "poly_all": (None, None), "li_all": (0.35, 0.60), "m1_all": (0.35, 0.60),
          "m2_all": (0.35, 0.60), "m3_all": (0.35, 0.60), "m4_all": (0.35, 0.60), "m5_all": (0.45, 0.76)}
_MARK = "BLOCKADE"


def magic_density(gds: Path, cell: str, boundary_um: tuple[float, float], run_dir: Path,
                  timeout: float = 1200) -> dict[str, float]:
    """Cover fraction of each layer of the CIF style "density" over the tile's boundary.

    `cif list cover` measures over the bounding box of the cell's geometry (whatever the box), so its
    figure is scaled by that box's area over the boundary's (all geometry lies inside the boundary)."""
    w, h = boundary_um
    layers = " ".join(LIMITS)
    script = "drc off\ngds readonly true\n" + magic._load(gds, cell) + f"""puts "{_MARK}_BBOX [box values] [cif scale out]"
cif ostyle density
foreach l {{{layers}}} {{ puts "{_MARK}_COVER $l [cif list cover $l]" }}
quit -noprompt
"""
    text, log = magic._magic(script, run_dir, f"{cell}_density", cell, timeout)
    cover = {m.group(1): float(m.group(2)) for m in re.finditer(rf"^{_MARK}_COVER (\S+) (\S+)", text, re.M)}
    bb = re.search(rf"^{_MARK}_BBOX (\S+) (\S+) (\S+) (\S+) (\S+)", text, re.M)
    if set(cover) != set(LIMITS) or not bb:
        raise ToolError(magic.TOOL, cell, log, "no density figure for every layer")
    x0, y0, x1, y1, scale = (float(v) for v in bb.groups())   # internal units, um per unit
    bbox_area = (x1 - x0) * (y1 - y0) * scale ** 2
    return {k: v * bbox_area / (w * h) for k, v in cover.items()}


def judge(cover: dict[str, float]) -> list[str]:
    """The layers outside the kit's density window, as text; empty when all are inside."""
    out = []
    for layer, (lo, hi) in LIMITS.items():
        v = cover[layer]
        if lo is not None and v < lo:
            out.append(f"{layer} density {v:.3f} < {lo} (check_density.py)")
        if hi is not None and v > hi:
            out.append(f"{layer} density {v:.3f} > {hi} (check_density.py)")
    return out


def klayout_density(gds: Path, cell: str, run_dir: Path, timeout: float = 1800) -> DrcResult:
    """The kit's maximum-density deck (met_min_ca_density.lydrc)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report = (run_dir / f"{cell}_density.lyrdb").resolve()
    report.unlink(missing_ok=True)
    log = run_dir / f"{cell}_klayout_density.log"
    args = ["-b", "-r", str(pdk.kit_file(KLAYOUT_DENSITY)), "-rd", f"input={Path(gds).resolve()}",
            "-rd", f"top_cell={cell}", "-rd", f"report={report}"]
    proc = run_tool("klayout", args, run_dir, log, cell, timeout=timeout)
    if proc.returncode != 0 or not report.is_file():
        raise ToolError("klayout", cell, log, f"density deck failed (exit {proc.returncode}) or wrote no report")
    n, details = parse_lyrdb(report)
    details += [ln.strip() for ln in (proc.stdout or "").splitlines() if "_ca_density is" in ln]
    return DrcResult(cell, "klayout", n, details, log)


def density_checks(gds: Path, cell: str, boundary_um: tuple[float, float], run_dir: Path,
                   with_klayout: bool) -> list[Check]:
    """The kit's density checks on the tile with its fill."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cover = magic_density(gds, cell, boundary_um, run_dir)
    bad = judge(cover)
    details = bad + [f"{k} {v:.3f}" for k, v in cover.items()]
    checks = [Check(cell, "magic", "density", len(bad), "fail" if bad else "pass",
                    str(run_dir / f"{cell}_density.log"), details)]
    if with_klayout:
        r = klayout_density(gds, cell, run_dir)
        checks.append(Check(cell, "klayout", "density", r.errors, "fail" if r.errors else "pass", str(r.log),
                            list(r.details)))
    return checks
