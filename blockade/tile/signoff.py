"""Sign-off of the assembled tile: full Magic and KLayout DRC, the tile's fill and the kit's density checks,
flat extraction with netgen LVS against the tile netlist, parasitic extraction, the stress-current
budget of the rails, and the LEF (loaded by OpenROAD and Magic, pins against GDS and netlist).

The tile is extracted flat: Magic's hierarchical extraction of two clamps side by side took about
5 minutes for their interaction areas against about 25 s flat (measured on the default tile), and a
flat netlist compares with netgen against the hierarchical reference just as well (netgen flattens
the reference cells it does not find in the layout). No cell of ours is a black box: every block's
devices are in the flat netlist.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from blockade import pdk
from blockade.report import Check, Measurement
from blockade.runners import ToolError, density, klayout, latchup, magic, netgen, run_tool
from blockade.tile import assemble
from blockade.tile.params import TileParams

TILE_AREA_ROW = "tile_area"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"   # metal/via layers for read_lef
_MARK = "BLOCKADE"


def extract_flat(gds: Path, cell: str, run_dir: Path, mode: str = "lvs", timeout: float = 1800) -> Path:
    """Flattened extraction of `cell`: "lvs" (devices and nets) or "c" (with parasitic C);
    returns run_dir/<cell>_flat_<mode>.spice with the subcircuit named `cell`."""
    if mode not in ("lvs", "c"):
        raise ValueError(f"flat extraction mode {mode!r}: use lvs or c")
    run_dir = Path(run_dir)
    exdir = (run_dir / f"ext_flat_{mode}").resolve()
    exdir.mkdir(parents=True, exist_ok=True)
    raw = exdir / f"{cell}_flat.spice"
    raw.unlink(missing_ok=True)
    body = magic._load(gds, cell) + f"flatten {{{cell}_flat}}\nload {{{cell}_flat}}\nselect top cell\ncd {{{exdir}}}\n"
    body += "extract do local\n"
    if mode == "c":
        body += "extract do capacitance\nextract do coupling\n"
    body += "extract all\next2spice lvs\n"
    if mode == "c":
        body += "ext2spice cthresh 0\n"
    body += f"ext2spice -o {{{raw}}}\nputs \"{_MARK}_DONE\"\nquit -noprompt\n"
    out, log = magic._magic(body, run_dir, f"{cell}_ext_flat_{mode}", cell, timeout)
    if f"{_MARK}_DONE" not in out or not raw.is_file():
        raise ToolError(magic.TOOL, cell, log, f"flat extraction ({mode}) wrote no netlist")
    text = re.sub(rf"\b{re.escape(cell)}_flat\b", cell, raw.read_text())
    dest = run_dir / f"{cell}_flat_{mode}.spice"
    dest.write_text(magic.fix_diode_scale(text))
    return dest


# ---------------------------------------------------------------- LEF

def lef_pins(text: str) -> dict[str, list[tuple[str, tuple[float, ...]]]]:
    """PIN name -> [(layer, rect)] of a LEF macro."""
    out: dict[str, list[tuple[str, tuple[float, ...]]]] = {}
    for m in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", text, re.M | re.S):
        layer = None
        for ln in m.group(2).splitlines():
            lm = re.match(r"\s*LAYER (\S+) ;", ln)
            rm = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", ln)
            if lm:
                layer = lm.group(1)
            elif rm:
                out.setdefault(m.group(1), []).append((layer, tuple(float(v) for v in rm.groups())))
    return out


def gds_pins(gds: Path, cell: str) -> dict[str, list[tuple[str, tuple[float, ...]]]]:
    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell)
    return {name: [(metal, tuple(v / 1000 for v in (b.x0, b.y0, b.x1, b.y1))) for metal, b in boxes]
            for name, boxes in assemble.cell_pins(top).items()}


def openroad_lef(lef: Path, cell: str, run_dir: Path) -> tuple[set[str], list[str]]:
    """(pin names OpenROAD read, error lines) for `lef` on top of the kit's technology LEF."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "read_lef.tcl"
    script.write_text(f"""read_lef {pdk.kit_file(TECH_LEF)}
read_lef {Path(lef).resolve()}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    if {{[$m getName] == "{cell}"}} {{ foreach t [$m getMTerms] {{ puts "{_MARK}_PIN [$t getName]" }} }}
  }}
}}
exit
""")
    proc = run_tool("openroad", ["-no_init", "-exit", script.name], run_dir, run_dir / "read_lef.log", cell,
                    timeout=300)
    text = proc.stdout or ""
    errors = [ln for ln in text.splitlines() if re.search(r"\[(ERROR|WARNING)\b|^Error", ln)]
    if proc.returncode != 0:
        errors.append(f"openroad exit {proc.returncode}")
    return set(re.findall(rf"^{_MARK}_PIN (\S+)", text, re.M)), errors


def magic_lef(lef: Path, cell: str, run_dir: Path) -> tuple[set[str], list[str]]:
    """(port names Magic made, error lines) from `lef read`."""
    script = f"""lef read {{{Path(lef).resolve()}}}
load {{{cell}}}
select top cell
set p [port first]
while {{$p != -1}} {{ puts "{_MARK}_PORT [port $p name]"; set p [port $p next] }}
puts "{_MARK}_DONE"
quit -noprompt
"""
    text, log = magic._magic(script, run_dir, f"{cell}_lef_read", cell, 300)
    errors = [ln for ln in text.splitlines() if re.search(r"LEF read, Line|[Ee]rror", ln)]
    if f"{_MARK}_DONE" not in text:
        errors.append("magic did not finish reading the LEF")
    return set(re.findall(rf"^{_MARK}_PORT (\S+)", text, re.M)), errors


def lef_check(views: dict[str, Path], cell: str, run_dir: Path) -> Check:
    """The LEF loads in OpenROAD and Magic without error; its pins are the GDS pins (names, layers,
    rectangles) and the netlist's ports."""
    text = views["lef"].read_text()
    lp, gp = lef_pins(text), gds_pins(views["gds"], cell)
    ports = set(assemble.subckt_ports(views["spice"].read_text(), cell))
    problems = []
    or_pins, or_err = openroad_lef(views["lef"], cell, run_dir / "openroad")
    mg_pins, mg_err = magic_lef(views["lef"], cell, run_dir / "magic_lef")
    problems += [f"openroad: {e}" for e in or_err] + [f"magic: {e}" for e in mg_err]
    for what, names in (("GDS pin labels", set(gp)), ("netlist ports", ports), ("OpenROAD pins", or_pins),
                        ("Magic ports", mg_pins)):
        if names != set(lp):
            problems.append(f"LEF pins {sorted(lp)} differ from the {what} {sorted(names)}")
    for name, rects in lp.items():
        for r in rects:
            if not any(r[0] == g[0] and all(abs(a - b) < 1e-3 for a, b in zip(r[1], g[1])) for g in gp.get(name, [])):
                problems.append(f"LEF pin {name} {r} has no GDS pin rectangle")
    return Check(cell, "blockade", "lef", len(problems), "fail" if problems else "pass",
                 str(run_dir / "openroad" / "read_lef.log"), problems or [f"pins: {', '.join(sorted(lp))}"])


# ---------------------------------------------------------------- the tile

def budget_check(cell: str, lay: assemble.TileLayout) -> Check:
    bad = [b.text() for b in lay.budget if not b.ok]
    return Check(cell, "blockade", "esd-metal", len(bad), "fail" if bad else "pass", "",
                 bad or [b.text() for b in lay.budget])


def area_lines(tp: TileParams, lay: assemble.TileLayout, limit_mm2: float) -> list[str]:
    """The tile's area and each block's share of the frozen tile_area limit."""
    lim = limit_mm2 * 1e6
    out = [f"{'cell':<16} {'area um2':>10} {'of the limit':>13}"]
    for cell, b in lay.blocks.items():
        out.append(f"{cell:<16} {b.area_um2:>10.0f} {100 * b.area_um2 / lim:>12.1f} %")
    out.append(f"{'tile ' + tp.name:<16} {lay.area_um2:>10.0f} {100 * lay.area_um2 / lim:>12.1f} %"
               f"   (limit {limit_mm2} mm2 = {lim:.0f} um2)")
    return out


def write_views(tp: TileParams, folder: Path) -> tuple[dict[str, Path], assemble.TileLayout]:
    """SPICE, GDS and LEF of the tile (the blocks built so far) and its layout."""
    paths = {k: Path(folder) / f"{tp.name}.{k}" for k in ("spice", "gds", "lef")}
    paths["spice"].write_text(assemble.tile_netlist(tp))
    lay = assemble.build_tile(tp)
    lay.library.write_gds(str(paths["gds"]))
    paths["lef"].write_text(assemble.tile_lef(tp, lay))
    return paths, lay


def tile_checks(tp: TileParams, lay: assemble.TileLayout, views: dict[str, Path], run: Path,
                quick: bool, progress=print) -> tuple[list[Check], list[Measurement], Path]:
    """Every tile-level check; returns (checks, [tile area], the parasitic netlist)."""
    cell = tp.name
    gds = views["gds"]
    wh = (lay.boundary.w / 1000, lay.boundary.h / 1000)
    checks = [budget_check(cell, lay)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {
            "magic drc": pool.submit(magic.drc, gds, cell, run / "magic_drc", 3600),
            "klayout drc": pool.submit(klayout.drc, gds, cell, run / "klayout_drc", 3600, 2),
            "lvs": pool.submit(lambda: netgen.lvs(extract_flat(gds, cell, run / "extract_lvs", "lvs"), cell,
                                                  views["spice"], cell, run / "lvs")),
            "extract": pool.submit(extract_flat, gds, cell, run / "extract_c", "c"),
            "density": pool.submit(density.density_checks, gds, cell, wh, run / "density", not quick),
            "lef": pool.submit(lef_check, views, cell, run / "lef"),
            "latchup": pool.submit(latchup_check, gds, cell, run),
        }
        checks.append(magic.to_check(jobs["magic drc"].result()))
        checks.append(klayout.to_check(jobs["klayout drc"].result()))
        checks.append(netgen.to_check(jobs["lvs"].result()))
        extracted = jobs["extract"].result()
        checks.append(Check(cell, "magic", "extract", 0, "pass", str(extracted),
                            [f"{sum(1 for ln in extracted.read_text().splitlines() if ln[:1] in 'XC')} "
                             "device and capacitor lines"]))
        checks += jobs["density"].result()
        checks.append(jobs["lef"].result())
        checks.append(jobs["latchup"].result())
    area = Measurement("tile", TILE_AREA_ROW, "-", "layout", lay.area_um2 / 1e6, cell, "bounding box")
    return checks, [area], extracted


def latchup_check(gds: Path, cell: str, run: Path) -> Check:
    """The project's latch-up layout rule (blockade.runners.latchup) over the whole tile."""
    return latchup.to_check(latchup.check(gds, cell, run / "latchup"))
