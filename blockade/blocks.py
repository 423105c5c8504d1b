"""The blocks of the tile, each with the same four views: netlist, layout, LEF and benches.

A block not built yet is listed in MISSING and reported as missing by sign-off, never as passing.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

from blockade.tile.params import TileParams


@dataclass(frozen=True)
class Instance:
    """One cell of a block, generated from one parameter dataclass."""

    block: str                     # clamp, trim_if, bandgap, calibration
    cell: str
    params: Any
    netlist: Callable[[Any], str]  # subckt text (LVS reference and simulation netlist)
    layout: Callable[[Any], Any]   # -> a layout object whose .library (gdstk) has the top cell `cell`
    lef: Callable[[Any, Any], str]  # (params, layout object) -> LEF text
    benches: Callable[..., list]   # (params, netlist_path|None, view, corners, quick, run_dir) -> [Measurement]
    # datasheet figures beyond the spec rows: (params, netlist_path|None, view, corners, quick, run_dir,
    # out_dir) -> [dict(section, cell, corner, view, quantity, value, unit, note[, plot])]
    characterize: Callable[..., list] | None = None
    # the block's own default corners, (quick) -> corner names, when the sign-off names none
    corners: Callable[[bool], list[str]] | None = None
    # parasitic extraction of the full form: "rc" (R and C) or "c" where R+C extraction cannot run
    full_extraction: str = "rc"


BLOCK_NAMES = ("clamp", "trim_if", "bandgap", "calibration")
MISSING: tuple[str, ...] = ()


def instances(tp: TileParams, block: str | None = None) -> list[Instance]:
    """The cells of one block (or of every built block, block=None)."""
    from blockade.clamp import benches as clamp_benches
    from blockade.clamp import layout as clamp_layout
    from blockade.clamp import netlist as clamp_netlist

    out = []
    if block in (None, "clamp"):
        for p in (tp.clamp_3v3, tp.clamp_1v8):
            out.append(Instance("clamp", p.name, p, clamp_netlist.write_netlist, clamp_layout.build_clamp,
                                clamp_layout.clamp_lef, clamp_benches.run_clamp_benches,
                                clamp_benches.characterize, clamp_benches.default_corners))
    if block in (None, "trim_if"):
        from blockade.trim_if import benches as trim_benches
        from blockade.trim_if import layout as trim_layout
        from blockade.trim_if import netlist as trim_netlist
        p = tp.trim_if
        out.append(Instance("trim_if", p.name, p, trim_netlist.write_netlist, trim_layout.build_trim_if,
                            trim_layout.trim_if_lef, trim_benches.run_trim_if_benches,
                            corners=trim_benches.default_corners))
    if block in (None, "calibration"):
        from blockade.calibration import benches as cal_benches
        from blockade.calibration import comparator as cal_netlist
        from blockade.calibration import layout as cal_layout
        p = tp.calibration
        out.append(Instance("calibration", p.name, p, cal_netlist.write_netlist, cal_layout.build_comparator,
                            cal_layout.comparator_lef, cal_benches.run_calibration_benches,
                            full_extraction=cal_benches.FULL_EXTRACTION))
    if block in (None, "bandgap"):
        from blockade.bandgap import benches as bandgap_benches
        from blockade.bandgap import layout as bandgap_layout
        from blockade.bandgap import netlist as bandgap_netlist

        p = tp.bandgap
        out.append(Instance("bandgap", p.name, p, bandgap_netlist.write_netlist, bandgap_layout.build_bandgap,
                            bandgap_layout.bandgap_lef, bandgap_benches.run_bandgap_benches,
                            bandgap_benches.characterize))
    return out


def missing(block: str | None = None) -> list[str]:
    return [b for b in MISSING if block in (None, b)]


def write_gds(layout: Any, path: Path) -> None:
    layout.library.write_gds(str(path))
