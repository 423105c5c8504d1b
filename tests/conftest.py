"""Time of each stage of the test run, printed at the end of every run (the CI log keeps it).

A stage is a test module (clamp benches, clamp layout, tile, planted faults, ...); its time is the sum
of its tests' setup, call and teardown. The slowest single tests follow, then the wall time.
"""
from __future__ import annotations

import time
from collections import defaultdict

_stage_time: dict[str, float] = defaultdict(float)
_stage_tests: dict[str, int] = defaultdict(int)
_test_time: dict[str, float] = defaultdict(float)
_start = time.time()


def pytest_sessionstart(session):
    global _start
    _start = time.time()


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _stage_time[stage] += report.duration
    _test_time[report.nodeid] += report.duration
    if report.when == "call":
        _stage_tests[stage] += 1


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if not _stage_time:
        return
    tr.write_sep("-", "time per stage (test module)")
    for stage, t in sorted(_stage_time.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{stage:<40} {_stage_tests[stage]:>4} tests {t:9.1f} s")
    tr.write_sep("-", "slowest tests")
    for node, t in sorted(_test_time.items(), key=lambda kv: -kv[1])[:12]:
        tr.write_line(f"{t:9.1f} s  {node}")
    tr.write_line(f"wall time of the run: {time.time() - _start:.1f} s")
