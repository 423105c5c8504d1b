"""Bandgap: parameters, netlist structure, and the real ngspice benches (quick form) against the spec.

The bench tests run ngspice on the kit's models (tt and two extremes, ss and ff); the planted fault
mis-sizes the PTAT resistor R1 and must fail the tc row.
"""
from __future__ import annotations

import dataclasses
import re

import pytest

from blockade.bandgap.benches import run_bandgap_benches, trim_figures, box_tc, settle_time
from blockade.bandgap.netlist import PORTS, code_bits, write_netlist
from blockade.bandgap.params import BandgapParams
from blockade.params import ParamError, from_dict
from blockade.runners import build_dir
from blockade.spec import load_spec

# The block is not signed off yet (see its issue): these tests run with `pytest -m wip`,
# not in CI, until the block passes its rows.
pytestmark = pytest.mark.wip

BANDGAP_ROWS = ("bg_iq", "vref_after_trim", "trim_range", "trim_step", "trim_monotonic", "tc", "psrr_1k", "startup")
# Planted fault: R1 (the PTAT resistor) 3 % long. The output tap scales VREF without changing its TC, so
# the trim cannot undo an R1 error. Analysis: the PTAT part of VREF is about 0.55 V of 1.2 V, so an R1 error e
# tilts VREF by about e * 0.55 V / 300 K = e * 1.8 mV/K, about 15 ppm/C per 1 % of R1 on top of the bow
# (measured: nominal 24 ppm/C; +0.53 % gave 25.3 ppm/C; +3 % gives 56 ppm/C at tt). 3 % is the smallest
# round error that fails by a clear margin; it also shifts VREF at 27 C by about -1.4 %, which the trim
# recovers but which takes 1.4 % off the top excursion of the trim_range row.
FAULT_R1_SCALE = 1.03


def passes(row, value: float) -> bool:
    if row.kind == "max":
        return value <= row.limit
    if row.kind == "min":
        return value >= row.limit
    raise AssertionError(f"row {row.id}: kind {row.kind}")


# ------------------------------------------------------------------------------------ static checks

def test_defaults_valid_and_checked():
    p = from_dict(BandgapParams, {})
    assert p.name == "bandgap"
    with pytest.raises(ParamError, match="trim_fine_first"):
        from_dict(BandgapParams, {"trim_fine_first": 25, "trim_fine_n": 10})
    with pytest.raises(ParamError, match="r_w"):
        from_dict(BandgapParams, {"r_w": 0.5})


def test_netlist_devices_and_ports():
    text = write_netlist(BandgapParams())
    head = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert head.group(1) == "bandgap" and head.group(2).split() == PORTS
    body = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", ".subckt", ".ends"))]
    # every element is a kit device (X calls); no ideal R, C, V, I, E, G, B in the block
    assert all(ln.startswith("X") for ln in body), [ln for ln in body if not ln.startswith("X")]
    models = {ln.split()[-1] if "=" not in ln.split()[-1] else next(t for t in ln.split() if t.startswith("sky130"))
              for ln in body}
    assert not any("01v8" in m for m in models), "no 1.8 V devices on the 3.3 V domain"
    assert any("pnp_05v5_W3p40L3p40" in ln for ln in body)
    assert any("res_xhigh_po" in ln for ln in body)
    # 5-bit binary switch tree: 32 + 16 + 8 + 4 + 2 switches
    assert sum(1 for ln in body if re.match(r"XMS\d_", ln)) == 62
    assert code_bits(16) == [0, 0, 0, 0, 1]


def test_analysis_helpers():
    v = [1.1 + 0.005 * k for k in range(32)]
    f = trim_figures(v)
    assert f["monotonic"] > 0 and f["best"] == 20
    assert box_tc([-40, 125], [1.2, 1.2]) == 0
    t = [0, 1, 2, 3, 4]
    ts, final = settle_time(t, [0, 3, 3, 3, 3], [0, 0.5, 1.19, 1.2, 1.2], 3.0)
    assert ts == 0 and final == 1.2


# ---------------------------------------------------------------------------------- ngspice benches

@pytest.fixture(scope="module")
def default_results():
    return run_bandgap_benches(BandgapParams(), None, "schematic", ["tt", "ss", "ff"], True,
                               build_dir() / "test_bandgap" / "default")


def test_default_passes_every_row(default_results):
    spec = load_spec()
    rows = {m.row for m in default_results}
    assert set(BANDGAP_ROWS) <= rows, f"rows not measured: {set(BANDGAP_ROWS) - rows}"
    for key in ("tt", "ss", "ff"):
        assert any(m.corner.startswith(key) for m in default_results if m.row == "tc")
    bad = [f"{m.row} {m.corner}: {m.measured:.4g} ({spec.rows[m.row].limit_text()})"
           for m in default_results if not passes(spec.rows[m.row], m.measured)]
    assert not bad, "\n".join(bad)


def test_planted_fault_ptat_resistor_fails_tc(default_results):
    p = BandgapParams()
    r1 = round(p.r1_l * FAULT_R1_SCALE / 0.005) * 0.005
    fault = dataclasses.replace(p, r1_l=r1)
    got = run_bandgap_benches(fault, None, "schematic", ["tt"], True, build_dir() / "test_bandgap" / "fault_r1",
                              benches=("iq_tc", "trim", "psrr", "startup"))
    spec = load_spec()
    tc = [m for m in got if m.row == "tc"]
    assert tc and all(not passes(spec.rows["tc"], m.measured) for m in tc), [(m.corner, m.measured) for m in tc]
    base = {(m.row, m.corner): passes(spec.rows[m.row], m.measured) for m in default_results}
    # Rows that must keep their state. trim_range is judged against the fixed 1.200 V, so the VREF shift the
    # fault causes before trim moves one excursion by the same amount; it is reported, not asserted (see report).
    changed = [f"{m.row} {m.corner}: {m.measured:.4g}" for m in got
               if m.row not in ("tc", "trim_range") and (m.row, m.corner) in base
               and passes(spec.rows[m.row], m.measured) != base[(m.row, m.corner)]]
    assert not changed, "\n".join(changed)
