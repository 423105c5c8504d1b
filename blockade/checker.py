"""The one place that decides pass or fail: measured figures against the specification table.

`judge` turns Measurements into report rows; `print_table` prints measured, limit, brief figure, margin and
pass/fail for every row and corner; `python -m blockade.checker report.json` re-judges a saved report.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from blockade.report import Check, Measurement
from blockade.spec import Row, Spec, load_spec

SI_UNITS = {"V", "A", "s", "A/um", "Hz", "F", "ohm"}
PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k")]


def eng(value: float | None, unit: str) -> str:
    """A value with an SI prefix for SI units (1.2e-5 A -> '12 uA')."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    if math.isinf(value):
        return ("+" if value > 0 else "-") + "inf"
    if unit not in SI_UNITS or value == 0:
        return f"{value:.4g} {unit}"
    scale, prefix = PREFIXES[0]
    for s, p in PREFIXES:
        if abs(value) >= s:
            scale, prefix = s, p
    return f"{value / scale:.4g} {prefix}{unit}"


def margin(row: Row, measured: float) -> float:
    """Distance to the limit in the row's unit; negative means outside."""
    if math.isnan(measured):
        return -math.inf
    if row.kind == "max":
        return row.limit - measured
    if row.kind == "min":
        return measured - row.limit
    return min(measured - row.lo, row.hi - measured)


def brief_text(row: Row) -> str:
    if row.brief is not None:
        return ("<= " if row.kind == "max" else ">= " if row.kind == "min" else "") + eng(row.brief, row.unit)
    if row.brief_lo is not None:
        return f"{eng(row.brief_lo, row.unit)} .. {eng(row.brief_hi, row.unit)}"
    return row.brief_text


def _json_number(x: float) -> float | None:
    return None if (math.isinf(x) or math.isnan(x)) else x


def judge(spec: Spec, measurements: list[Measurement]) -> list[dict]:
    """One report row per measurement; an unknown row id is an error, not a silent pass."""
    rows = []
    for m in measurements:
        row = spec.rows.get(m.row)
        if row is None:
            raise KeyError(f"measurement for unknown spec row {m.row!r} (block {m.block})")
        mg = margin(row, m.measured)
        rows.append({
            "block": m.block, "cell": m.cell, "row": row.id, "quantity": row.quantity, "corner": m.corner,
            "view": m.view, "measured": _json_number(m.measured), "measured_text": eng(m.measured, row.unit),
            "limit": row.limit_text(), "brief": brief_text(row), "unit": row.unit,
            "margin": _json_number(mg), "pass": bool(mg >= 0), "note": m.note,
        })
    return rows


def coverage_rows(spec: Spec, rows: list[dict]) -> list[dict]:
    """Condition rows (supply ranges): pass only if the benches ran at both ends of the range."""
    out = []
    for row in spec.rows.values():
        if row.kind != "condition":
            continue
        seen = [r["measured"] for r in rows if r["row"] == row.id and r["measured"] is not None]
        if not seen:
            continue
        covered = any(abs(v - row.lo) < 1e-9 for v in seen) and any(abs(v - row.hi) < 1e-9 for v in seen)
        out.append({"block": row.block, "cell": "", "row": row.id, "quantity": row.quantity + " (both ends run)",
                    "corner": "all", "view": "all", "measured": None,
                    "measured_text": ", ".join(sorted({eng(v, row.unit) for v in seen})),
                    "limit": row.limit_text(), "brief": brief_text(row), "unit": row.unit,
                    "margin": None, "pass": covered, "note": "coverage of the range by the benches"})
    return out


def missing_rows(spec: Spec, rows: list[dict], blocks: list[str]) -> list[dict]:
    """Spec rows of the checked blocks that no bench measured: reported, and they fail."""
    measured = {r["row"] for r in rows}
    return [{"block": r.block, "cell": "", "row": r.id, "quantity": r.quantity, "corner": "-", "view": "-",
             "measured": None, "measured_text": "not measured", "limit": r.limit_text(), "brief": brief_text(r),
             "unit": r.unit, "margin": None, "pass": False, "note": "missing"}
            for r in spec.rows.values() if r.block in blocks and r.id not in measured]


def check_passed(check: Check | dict) -> bool:
    c = check.to_dict() if isinstance(check, Check) else check
    return c["result"] == "pass" and c["errors"] == 0


def print_table(rows: list[dict], checks: list[dict], out=sys.stdout) -> None:
    cols = ("block", "cell", "quantity", "corner", "view", "measured", "limit", "brief", "margin", "result")
    table = []
    for r in rows:
        mg = "-" if r["margin"] is None else eng(r["margin"], r["unit"])
        table.append((r["block"], r["cell"], r["quantity"][:48], r["corner"], r["view"], r["measured_text"],
                      f"{r['limit']} {r['unit']}", r["brief"], mg, "PASS" if r["pass"] else
                      ("MISSING" if r["note"] == "missing" else "FAIL")))
    widths = [max(len(str(x)) for x in col) for col in zip(cols, *table)] if table else [len(c) for c in cols]
    print("  ".join(c.ljust(w) for c, w in zip(cols, widths)), file=out)
    for t in table:
        print("  ".join(str(x).ljust(w) for x, w in zip(t, widths)), file=out)
    if checks:
        print(file=out)
        print("checks: cell / tool / kind / errors / result / log", file=out)
        for c in checks:
            print(f"  {c['cell']:<16} {c['tool']:<8} {c['kind']:<8} {c['errors']:<6} {c['result'].upper():<8} "
                  f"{c['log']}", file=out)


def failures(rows: list[dict], checks: list[dict]) -> list[str]:
    out = [f"{r['block']}/{r['cell'] or '-'}: {r['row']} at {r['corner']} ({r['view']}): "
           f"{r['measured_text']} against {r['limit']} {r['unit']}" for r in rows if not r["pass"]]
    out += [f"{c['cell']}: {c['tool']} {c['kind']} {c['result']} ({c['errors']} errors, log {c['log']})"
            for c in checks if not check_passed(c)]
    return out


def rejudge(report: dict, spec: Spec) -> list[dict]:
    """Re-judge the measured figures of a saved report against the current table."""
    ms = [Measurement(block=r["block"], row=r["row"], corner=r["corner"], view=r["view"],
                      measured=math.inf if r["measured"] is None else r["measured"], cell=r["cell"],
                      note=r["note"]) for r in report["rows"]
          if r["note"] != "missing" and r["corner"] != "all"]
    return judge(spec, ms)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m blockade.checker REPORT.json", file=sys.stderr)
        return 2
    report = json.loads(Path(argv[0]).read_text())
    spec = load_spec()
    rows = rejudge(report, spec)
    rows += coverage_rows(spec, rows) + [r for r in report["rows"] if r["note"] == "missing"]
    print_table(rows, report.get("checks", []))
    bad = failures(rows, report.get("checks", []))
    for b in bad:
        print("FAIL:", b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
