#!/usr/bin/env python3
"""Sign off every whole-tile parameter set of tests/cases/tiles/ (and the bad ones of tests/cases/params/
that the tile rejects), and write what each gave: `python scripts/paramsets.py [--out docs/paramsets.md]`.

Each good set runs `blockade signoff <set> --quick` (DRC, LVS, extraction and every bench of the blocks
built so far at tt and two extreme corners, schematic and extracted, and the tile's own checks). This is
a record, not a test (CI runs the sets' DRC and LVS: tests/test_paramsets.py).
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
GOOD = sorted((REPO / "tests" / "cases" / "tiles").glob("*.toml"))
REJECTED = [REPO / "tests" / "cases" / "params" / n for n in
            ("clamp_too_short_for_rails.toml", "narrow_ground_rail.toml", "trim_bits.toml")]


def blockade(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "blockade", *args], cwd=REPO, capture_output=True, text=True)


def summary(report: dict) -> tuple[str, str, str]:
    rows = [r for r in report["rows"] if r["note"] != "missing"]
    failed = [f"{r['cell']} {r['row']} {r['corner']} {r['view']}: {r['measured_text']}" for r in rows if not r["pass"]]
    checks = {}
    for c in report["checks"]:
        checks.setdefault(f"{c['tool']} {c['kind']}", []).append(c["result"])
    text = ", ".join(f"{k}: {'/'.join(sorted(set(v)))}" for k, v in checks.items())
    return f"{len(rows) - len(failed)}/{len(rows)} rows pass", text, "; ".join(failed[:6])


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", help="write the markdown record here")
    ap.add_argument("--sets", nargs="+", help="run only these sets (file stems); the record still lists every "
                    "set that has a report from an earlier run")
    args = ap.parse_args()
    times = {}
    for case in GOOD:
        if args.sets and case.stem not in args.sets:
            continue
        t0 = time.time()
        proc = blockade("signoff", str(case), "-o", str(REPO / "build" / "paramsets" / case.stem), "--quick")
        times[case.stem] = time.time() - t0
        print(f"{case.stem}: exit {proc.returncode} after {times[case.stem]:.0f} s", flush=True)
        if proc.returncode not in (0, 1):
            print(proc.stdout[-3000:] + proc.stderr[-3000:], file=sys.stderr)
    lines = [f"# Whole-tile parameter sets ({time.strftime('%Y-%m-%d')}, {len(os.sched_getaffinity(0))} cores)", "",
             "`python scripts/paramsets.py --out docs/paramsets.md`: `blockade signoff <set> --quick` on each set.",
             "Blocks not built yet are missing in every set (not counted below).", "",
             "| set | tile area (um2) | rows | checks | failed rows |", "|---|---|---|---|---|"]
    for case in GOOD:
        report_file = REPO / "build" / "paramsets" / case.stem / "report.json"
        if not report_file.is_file():
            lines.append(f"| {case.stem} | - | no report | - | - |")
            continue
        report = json.loads(report_file.read_text())
        rows, checks, failed = summary(report)
        area = report["areas_um2"].get(report["tile"], 0)
        lines.append(f"| {case.stem} | {area:.0f} | {rows} | {checks} | {failed or '-'} |")
    lines += ["", "Rejected by validation (exit 2, nothing written):", ""]
    for case in REJECTED:
        proc = blockade("build", str(case), "-o", str(REPO / "build" / "paramsets" / case.stem))
        lines.append(f"- `{case.relative_to(REPO)}`: exit {proc.returncode}: {proc.stderr.strip()}")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
