"""Measured figures and tool checks, as benches and runners hand them to the checker.

A bench returns Measurement objects (one per spec row, corner and view); a sign-off step returns
Check objects. blockade.checker turns both into report.json rows and decides pass or fail.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from typing import Any


@dataclass(frozen=True)
class Measurement:
    block: str          # clamp, trim_if, bandgap, calibration, tile
    row: str            # spec row id (spec/spec.toml)
    corner: str         # e.g. "tt/27C/3.6V" or "sf/125C/3.0V"
    view: str           # "schematic" or "extracted"
    measured: float     # SI value in the row's unit
    cell: str = ""      # which instance, e.g. clamp_1v8
    note: str = ""      # what was measured, e.g. "HBM +2 kV"

    def to_dict(self) -> dict[str, Any]:
        return asdict(self)


@dataclass(frozen=True)
class Check:
    cell: str
    tool: str           # magic, klayout, netgen, blockade
    kind: str           # drc, lvs, latchup, extract, lef
    errors: int
    result: str         # "pass", "fail" or "missing"
    log: str = ""       # path of the tool's log
    details: list[str] = field(default_factory=list)

    def to_dict(self) -> dict[str, Any]:
        return asdict(self)
