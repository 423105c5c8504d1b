"""Fill and density of a finished tile, as the kit defines them.

Fill: libs.tech/magic/generate_fill.py writes the flattened layout with Magic's CIF output style
"wafflefill" (libs.tech/magic/sky130A.tech, "style wafflefill variants (),(tiled)"), which outputs
the fill shapes only (fomfill 23/28, polyfill 28/28, lifill 56/28, m1fill 36/28, ... m5fill 59/28),
kept clear of the drawn layout by the style's own rules. The script cuts a chip into 700 um steps
(variant "tiled"); a tile is smaller than one step, so the whole-layout variant "wafflefill()" is used.

Density: libs.tech/magic/check_density.py measures `cif list cover` of the CIF style "density"
(fom_all = alldiff + fomfill, li_all = allli + lifill, m1_all ... m5_all) and holds it to the limits
below. Its 700 um sliding window does not fit in a tile (the script stops below 700 x 700 um), so
its whole-layout form ("Whole-chip density results") is applied to the tile with its fill. The
maximum-density deck libs.tech/klayout/drc/met_min_ca_density.lydrc (clear area of li1 and met1-4
at least 0.4, met5 at least 0.24, over the prBoundary) is run too (`klayout_density`).
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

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


def fill(gds: Path, cell: str, run_dir: Path, timeout: float = 1200) -> Path:
    """The kit's fill for `cell`: run_dir/<cell>_fill.gds holding one cell <cell>_fill."""
    out = Path(run_dir).resolve() / f"{cell}_fill.gds"
    out.unlink(missing_ok=True)
    script = "drc off\n" + magic._load(gds, cell) + f"""flatten -nolabels {{{cell}_fill}}
load {{{cell}_fill}}
select top cell
cif ostyle wafflefill()
gds write {{{out}}}
puts "{_MARK}_DONE"
quit -noprompt
"""
    text, log = magic._magic(script, run_dir, f"{cell}_fill", cell, timeout)
    if f"{_MARK}_DONE" not in text or not out.is_file():
        raise ToolError(magic.TOOL, cell, log, "fill generation wrote no GDS")
    return out


def with_fill(gds: Path, cell: str, fill_gds: Path, out: Path) -> tuple[Path, str]:
    """A GDS whose top cell <cell>_filled holds the tile and its fill."""
    lib = gdstk.read_gds(str(gds))
    fill_lib = gdstk.read_gds(str(fill_gds))
    top = next(c for c in lib.cells if c.name == cell)
    filled = gdstk.Cell(f"{cell}_filled")
    filled.add(gdstk.Reference(top))
    for c in fill_lib.cells:
        lib.add(c)
        filled.add(gdstk.Reference(c))
    lib.add(filled)
    lib.write_gds(str(out))
    return out, filled.name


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


def fill_and_density(gds: Path, cell: str, boundary_um: tuple[float, float], run_dir: Path,
                     with_klayout: bool) -> list[Check]:
    """The kit's fill on the tile, then its density checks on tile + fill."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    filled, top = with_fill(gds, cell, fill(gds, cell, run_dir), run_dir / f"{cell}_filled.gds")
    cover = magic_density(filled, top, boundary_um, run_dir)
    bad = judge(cover)
    details = bad + [f"{k} {v:.3f}" for k, v in cover.items()]
    checks = [Check(cell, "magic", "density", len(bad), "fail" if bad else "pass",
                    str(run_dir / f"{cell}_density.log"), details)]
    if with_klayout:
        r = klayout_density(filled, top, run_dir)
        checks.append(Check(cell, "klayout", "density", r.errors, "fail" if r.errors else "pass", str(r.log),
                            list(r.details)))
    return checks
