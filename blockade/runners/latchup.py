"""The project's latch-up layout rule, run by KLayout on a GDS cell (the rule itself is the KLayout
Python macro latchup_rule.py beside this file): every PMOS and NMOS must be separated by a tap ring.
The result names each offending pair and where it is."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from blockade.report import Check
from blockade.runners import ToolError, run_tool
from blockade.runners.klayout import run_files

TOOL = "klayout"
RULE = Path(__file__).with_name("latchup_rule.py")


@dataclass
class LatchupResult:
    cell: str
    pmos: int
    nmos: int
    rings: int
    violations: list[dict] = field(default_factory=list)
    log: Path = Path()

    @property
    def details(self) -> list[str]:
        out = [f"{self.pmos} PMOS and {self.nmos} NMOS finger groups, {self.rings} ring holes"]
        for v in self.violations:
            out.append(f"PMOS {v['pmos']} at {tuple(v['pmos_at'])} um and NMOS {v['nmos']} at {tuple(v['nmos_at'])} um "
                       f"({v['distance_um']} um apart) are not separated by a tap ring")
        return out


def check(gds: Path, cell: str, run_dir: Path, timeout: float = 600) -> LatchupResult:
    gds, report, log = run_files(gds, cell, run_dir, "latchup", "json")
    proc = run_tool(TOOL, ["-b", "-r", str(RULE), "-rd", f"input_gds={gds}", "-rd", f"cell={cell}",
                           "-rd", f"report={report.resolve()}"], run_dir, log, cell, timeout=timeout)
    if proc.returncode != 0 or not report.is_file():
        raise ToolError(TOOL, cell, log, f"latch-up rule failed (exit {proc.returncode}) or wrote no report")
    data = json.loads(report.read_text())
    return LatchupResult(cell, data["pmos"], data["nmos"], data["rings"], data["violations"], log)


def to_check(result: LatchupResult) -> Check:
    n = len(result.violations)
    return Check(result.cell, TOOL, "latchup", n, "pass" if n == 0 else "fail", str(result.log), result.details)
