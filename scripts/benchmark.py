#!/usr/bin/env python3
"""Time and peak memory of each sign-off stage (generate, DRC, LVS, extract, simulate) per cell and
for the assembled tile (its stages: generate, DRC, LVS, extract, density with the kit's fill, LEF).

Each stage runs in a child process of its own, so its peak resident memory (its own, or its largest tool
child's) is measured separately: `python scripts/benchmark.py params/default.toml [--out FILE]`.
This is a measurement, not a test; its results go in docs/performance.md.
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

STAGES = ("generate", "drc", "lvs", "extract", "simulate")
TILE_STAGES = ("generate", "drc", "lvs", "extract", "density", "lef")


def run_tile_stage(stage: str, params: str, work: Path) -> None:
    """One stage of the assembled tile, inside this (child) process (the tile signs off flat)."""
    import gdstk

    from blockade.cli import load_params
    from blockade.runners import density, klayout, magic, netgen
    from blockade.tile import assemble
    from blockade.tile import signoff as ts

    tp = load_params(params)
    cell = tp.name
    views = {k: work / f"{cell}.{k}" for k in ("spice", "gds", "lef")}
    if stage == "generate":
        ts.write_views(tp, work)
    elif stage == "drc":
        magic.drc(views["gds"], cell, work / "magic_drc", 3600)
        klayout.drc(views["gds"], cell, work / "klayout_drc", 3600, 2)
    elif stage == "lvs":
        netgen.lvs(ts.extract_flat(views["gds"], cell, work / "extract_lvs"), cell, views["spice"], cell, work / "lvs")
    elif stage == "extract":
        ts.extract_flat(views["gds"], cell, work / "extract_c", "c")
    elif stage == "density":
        b = assemble.cell_boundary(next(c for c in gdstk.read_gds(str(views["gds"])).cells if c.name == cell))
        density.density_checks(views["gds"], cell, (b.w / 1000, b.h / 1000), work / "density", True)
    elif stage == "lef":
        ts.lef_check(views, cell, work / "lef")


def run_stage(stage: str, params: str, cell: str, work: Path) -> None:
    """One stage for one cell, inside this (child) process."""
    from blockade import blocks
    from blockade.cli import load_params
    from blockade.flow import QUICK_CORNERS, write_views
    from blockade.runners import klayout, magic, netgen

    tp = load_params(params)
    if cell == tp.name:
        return run_tile_stage(stage, params, work)
    inst = next(i for i in blocks.instances(tp) if i.cell == cell)
    views = {k: work / f"{cell}.{k}" for k in ("spice", "gds", "lef")}
    if stage == "generate":
        write_views(inst, work)
    elif stage == "drc":
        magic.drc(views["gds"], cell, work / "magic_drc")
        klayout.drc(views["gds"], cell, work / "klayout_drc")
    elif stage == "lvs":
        net = magic.extract(views["gds"], cell, work / "extract_lvs", "lvs")
        netgen.lvs(net, cell, views["spice"], cell, work / "lvs")
    elif stage == "extract":
        magic.extract(views["gds"], cell, work / "extract_rc", "rc")
    elif stage == "simulate":
        inst.benches(inst.params, None, "schematic", QUICK_CORNERS, True, work / "bench")


def peak_mib() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    kids = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, kids) / 1024.0  # ru_maxrss is in KiB on Linux


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("params")
    ap.add_argument("--out", help="append a markdown table to this file")
    ap.add_argument("--stage", help=argparse.SUPPRESS)
    ap.add_argument("--cell", help=argparse.SUPPRESS)
    ap.add_argument("--work", help=argparse.SUPPRESS)
    args = ap.parse_args()
    if args.stage:
        run_stage(args.stage, args.params, args.cell, Path(args.work))
        print(json.dumps({"peak_mib": peak_mib()}))
        return 0

    from blockade import blocks
    from blockade.cli import load_params
    from blockade.runners import build_dir

    tp = load_params(args.params)
    work_root = build_dir() / "benchmark" / Path(args.params).stem
    results = []
    jobs = [(inst.cell, STAGES) for inst in blocks.instances(tp)] + [(tp.name, TILE_STAGES)]
    for cell, stages in jobs:
        work = work_root / cell
        work.mkdir(parents=True, exist_ok=True)
        for stage in stages:
            t0 = time.time()
            proc = subprocess.run([sys.executable, __file__, args.params, "--stage", stage, "--cell", cell,
                                   "--work", str(work)], capture_output=True, text=True)
            dt = time.time() - t0
            if proc.returncode:
                print(proc.stdout + proc.stderr, file=sys.stderr)
                print(f"stage {stage} of {cell} failed", file=sys.stderr)
                return 1
            peak = json.loads(proc.stdout.strip().splitlines()[-1])["peak_mib"]
            results.append((cell, stage, dt, peak))
            print(f"{cell:<14} {stage:<9} {dt:8.1f} s {peak:9.1f} MiB", flush=True)
    cores = len(os.sched_getaffinity(0))
    table = [f"### {args.params} on {cores} cores (of {os.cpu_count()}), {time.strftime('%Y-%m-%d')}", "",
             "| cell | stage | time (s) | peak memory (MiB) |", "|---|---|---|---|"]
    table += [f"| {c} | {s} | {t:.1f} | {m:.0f} |" for c, s, t, m in results]
    table.append(f"| all | total | {sum(r[2] for r in results):.1f} | {max(r[3] for r in results):.0f} |")
    text = "\n".join(table) + "\n"
    print(text)
    if args.out:
        with open(args.out, "a") as fh:
            fh.write("\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
