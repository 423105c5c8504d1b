"""The specification table (spec/spec.toml) and its freeze (spec/frozen.toml).

Only blockade.checker judges measurements against these rows; this module only reads them.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SPEC_DIR = Path(__file__).resolve().parent.parent / "spec"
SPEC_FILE = SPEC_DIR / "spec.toml"
FROZEN_FILE = SPEC_DIR / "frozen.toml"
KINDS = ("max", "min", "range", "condition")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Revision:
    from_limit: str
    to_limit: str
    reason: str
    ref: str
    milestone: str


@dataclass(frozen=True)
class Row:
    id: str
    quantity: str
    block: str
    kind: str
    unit: str
    brief_text: str
    conditions: str
    in_brief: bool
    limit: float | None = None
    lo: float | None = None
    hi: float | None = None
    brief: float | None = None
    brief_lo: float | None = None
    brief_hi: float | None = None
    revisions: tuple[Revision, ...] = field(default_factory=tuple)

    def limit_text(self) -> str:
        if self.kind == "max":
            return f"<= {self.limit:g}"
        if self.kind == "min":
            return f">= {self.limit:g}"
        return f"{self.lo:g} .. {self.hi:g}"

    def limit_values(self) -> dict[str, float | None]:
        return {"limit": self.limit, "lo": self.lo, "hi": self.hi}


@dataclass(frozen=True)
class Spec:
    rows: dict[str, Row]

    def for_block(self, block: str) -> list[Row]:
        return [r for r in self.rows.values() if r.block == block]


def _row(raw: dict) -> Row:
    raw = dict(raw)
    revs = tuple(Revision(from_limit=str(r["from"]), to_limit=str(r["to"]), reason=r["reason"], ref=r["ref"],
                          milestone=r["milestone"]) for r in raw.pop("revision", []))
    try:
        row = Row(revisions=revs, **raw)
    except TypeError as exc:
        raise SpecError(f"spec row {raw.get('id', '?')}: {exc}") from exc
    if row.kind not in KINDS:
        raise SpecError(f"spec row {row.id}: kind {row.kind!r} not one of {KINDS}")
    if row.kind in ("max", "min") and row.limit is None:
        raise SpecError(f"spec row {row.id}: kind {row.kind} needs limit")
    if row.kind in ("range", "condition") and (row.lo is None or row.hi is None):
        raise SpecError(f"spec row {row.id}: kind {row.kind} needs lo and hi")
    if row.in_brief and row.brief is None and row.brief_lo is None:
        raise SpecError(f"spec row {row.id}: a row of the brief's table must carry the brief's figure")
    for rev in row.revisions:
        if not rev.reason.strip() or "hand-analysis.md" not in rev.ref:
            raise SpecError(f"spec row {row.id}: a revision needs a reason and a pointer into docs/hand-analysis.md")
    return row


def load_spec(path: Path = SPEC_FILE) -> Spec:
    with Path(path).open("rb") as fh:
        data = tomllib.load(fh)
    rows: dict[str, Row] = {}
    for raw in data.get("row", []):
        row = _row(raw)
        if row.id in rows:
            raise SpecError(f"spec row {row.id} appears twice")
        rows[row.id] = row
    return Spec(rows)


def frozen_limits(path: Path = FROZEN_FILE) -> dict[str, dict]:
    with Path(path).open("rb") as fh:
        return tomllib.load(fh)["row"]


def freeze_violations(spec: Spec, frozen: dict[str, dict]) -> list[str]:
    """What breaks the freeze: a row dropped, a limit moved without a recorded revision after the freeze,
    or a row revised more than once."""
    problems = []
    for rid, values in frozen.items():
        row = spec.rows.get(rid)
        if row is None:
            problems.append(f"{rid}: row removed from the frozen table")
            continue
        now = {k: v for k, v in row.limit_values().items() if v is not None}
        was = {k: float(v) for k, v in values.items() if k in ("limit", "lo", "hi")}
        if now != was:
            late = [r for r in row.revisions if r.milestone != "1"]
            if not late:
                problems.append(f"{rid}: limit {was} changed to {now} with no revision recorded")
    for row in spec.rows.values():
        if len(row.revisions) > 1:
            problems.append(f"{row.id}: revised {len(row.revisions)} times; a limit may be revised only once")
    return problems


def write_frozen(spec: Spec, path: Path = FROZEN_FILE) -> None:
    """Record the limits in force when the table was frozen (end of milestone 1)."""
    lines = ["# Limits frozen at the end of milestone 1. Written by `blockade freeze-spec`; never edit by hand.",
             "# tests/test_spec.py fails if spec/spec.toml moves a limit away from these without a revision.", ""]
    for row in spec.rows.values():
        lines.append(f"[row.{row.id}]")
        for k, v in row.limit_values().items():
            if v is not None:
                lines.append(f"{k} = {v!r}")
        lines.append("")
    Path(path).write_text("\n".join(lines))
