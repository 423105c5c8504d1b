"""Trim interface: real ngspice runs in quick form.

* the default parameter set passes every trim_if row at tt (function, delay, static currents, and
  the receiver gate voltages under the two-domain stress events);
* the planted fault of the brief (GC-NMOS deleted) pushes a receiver gate-source voltage over the
  5 V rating in the VDD1-to-VDD2 bench, while the defaults stay under it in the same bench.
"""
import dataclasses
import shutil

import pytest

from blockade import checker
from blockade.report import Measurement
from blockade.runners import build_dir
from blockade.spec import load_spec
from blockade.trim_if.benches import run_trim_if_benches, stress_events
from blockade.trim_if.netlist import receiver_devices, write_netlist
from blockade.trim_if.params import TrimIfParams

# The block is not signed off yet (see its issue): these tests run with `pytest -m wip`,
# not in CI, until the block passes its rows.
pytestmark = pytest.mark.wip


SPEC = load_spec()
TRIM_ROWS = [r.id for r in SPEC.for_block("trim_if")]
# The VDD1-to-VDD2 events the fault test runs: negative polarity is the one that drives the
# receiver input below VSS2 (the GC-NMOS's job); both source models.
FAULT_EVENTS = stress_events(("vdd1_vdd2",), ("hbm", "tlp"), (-1,))


def _run(p: TrimIfParams, name: str, **kw) -> list[Measurement]:
    return run_trim_if_benches(p, None, "schematic", ["tt"], True, build_dir() / "test_trim_if" / name,
                               workers=2, **kw)


@pytest.fixture(scope="module")
def defaults() -> list[Measurement]:
    return _run(TrimIfParams(), "defaults")


def test_netlist_has_every_part():
    p = TrimIfParams()
    text = write_netlist(p)
    for k in range(p.channels):
        for d in receiver_devices(p, k):
            assert f"X{d.inst}_{k} " in text
        for r in ("RB", "RI", "RGP", "RGN", "RSN", "RSP", "RSD"):
            assert f"X{r}{k} " in text
    assert "XDF0 VSS1 VSS2" in text and "XDR0 VSS2 VSS1" in text
    faulty = write_netlist(dataclasses.replace(p, fault_no_gc_nmos=True))
    assert "XMGN_" not in faulty and "XRGN" not in faulty and "XMGP_0" in faulty


def test_defaults_pass_every_trim_if_row_at_tt(defaults):
    rows = {m.row for m in defaults}
    assert rows == set(TRIM_ROWS), f"rows measured {sorted(rows)}, spec rows {sorted(TRIM_ROWS)}"
    judged = checker.judge(SPEC, defaults)
    bad = [(j, m.note) for j, m in zip(judged, defaults) if not j["pass"]]
    assert not bad, bad
    stress = [m for m in defaults if m.row == "rx_vgs_stress"]
    assert len(stress) == len(stress_events())   # every event measured
    assert all(0.0 < m.measured < 5.0 for m in stress)


def test_fault_no_gc_nmos_fails_vdd1_to_vdd2(defaults):
    good = [m for m in defaults if m.row == "rx_vgs_stress" and m.note.startswith("VDD1 zapped, VDD2 grounded")]
    assert good and max(m.measured for m in good) < 5.0
    bad = _run(TrimIfParams(fault_no_gc_nmos=True), "fault_no_gc_nmos", benches=("stress",), events=FAULT_EVENTS)
    vgs = [m for m in bad if m.row == "rx_vgs_stress"]
    assert len(vgs) == len(FAULT_EVENTS)
    worst = max(vgs, key=lambda m: m.measured)
    assert worst.measured > 5.0, worst.note
    judged = checker.judge(SPEC, vgs)
    assert not all(j["pass"] for j in judged)
