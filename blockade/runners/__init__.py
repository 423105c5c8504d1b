"""Thin runners for the real tools (ngspice, Magic, netgen, KLayout).

Every runner writes the tool's full stdout+stderr into a log file under build/ and raises
ToolError (naming tool, cell and log) when the tool is missing, times out or gives no result.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]


class ToolError(RuntimeError):
    """A tool could not run or gave no usable result."""

    def __init__(self, tool: str, cell: str, log: Path | str, message: str):
        self.tool = tool
        self.cell = cell
        self.log = Path(log) if log else log
        self.message = message
        super().__init__(f"{tool} on {cell or '?'}: {message} (log: {log})")


def build_dir() -> Path:
    """<repo>/build, or $BLOCKADE_BUILD if set."""
    env = os.environ.get("BLOCKADE_BUILD")
    path = Path(env) if env else REPO / "build"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_tool(tool: str, args: list[str], cwd: Path, log: Path, cell: str,
             timeout: float = 600, stdin: str | None = None) -> subprocess.CompletedProcess:
    """Run `tool args` in cwd; stdout+stderr go to log (and are returned, merged, as .stdout).

    Raises ToolError if the binary is missing or the run times out. A non-zero exit is NOT an
    error here (netgen exits 0 always, ngspice exits 1 on some warnings): callers judge results.
    """
    cwd = Path(cwd)
    log = Path(log)
    cwd.mkdir(parents=True, exist_ok=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    exe = shutil.which(tool)
    if exe is None:
        log.write_text(f"{tool}: not found on PATH\n")
        raise ToolError(tool, cell, log, "binary not found on PATH")
    try:
        # One thread per tool run: runs are already spread over the cores by run_many, and ngspice's
        # OpenMP model evaluation oversubscribes the machine when several decks run at once.
        env = dict(os.environ, OMP_NUM_THREADS=os.environ.get("OMP_NUM_THREADS", "1"))
        proc = subprocess.run([exe, *map(str, args)], cwd=cwd, input=stdin, text=True, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout or ""
        if isinstance(out, bytes):
            out = out.decode(errors="replace")
        log.write_text(out + f"\n*** timeout after {timeout} s\n")
        raise ToolError(tool, cell, log, f"timed out after {timeout} s") from None
    log.write_text(f"# cwd: {cwd}\n# cmd: {tool} {' '.join(map(str, args))}\n# exit: {proc.returncode}\n"
                   + (proc.stdout or ""))
    return proc
