"""Clamp benches on real ngspice runs: the default clamp passes every clamp row at tt, and the
planted faults of the brief fail theirs (short form, tt only, a few decks each).

Limits come from spec/spec.toml through blockade.spec; nothing here restates a figure.
"""
from __future__ import annotations

import shutil
from dataclasses import replace

import pytest

from blockade.clamp.benches import BENCHES, eft_supplies, parse_corner, run_clamp_benches
from blockade.clamp.params import ClampParams, default_1v8
from blockade.report import Measurement
from blockade.spec import load_spec
from blockade.stress import Stress, spec_stresses, stress_source


SPEC = load_spec()
CLAMP_ROWS = ("clamp_powerup_current", "clamp_leakage", "clamp_stress_vdd", "clamp_finger_current",
              "clamp_on_time", "eft_recovery")


def passes(m: Measurement) -> bool:
    row = SPEC.rows[m.row]
    if row.kind == "max":
        return m.measured <= row.limit
    if row.kind == "min":
        return m.measured >= row.limit
    raise AssertionError(f"{m.row}: kind {row.kind} is not a pass/fail row")


def rows(ms: list[Measurement], row: str) -> list[Measurement]:
    out = [m for m in ms if m.row == row]
    assert out, f"no measurement of {row}"
    return out


def show(ms: list[Measurement]) -> str:
    return "\n".join(f"{m.row} {m.corner} {m.measured:.4g} ({'pass' if passes(m) else 'FAIL'}): {m.note}"
                     for m in ms)


@pytest.fixture(scope="module")
def default_tt(tmp_path_factory) -> list[Measurement]:
    return run_clamp_benches(ClampParams(), None, "schematic", ["tt"], True,
                             tmp_path_factory.mktemp("clamp_default"))


# ------------------------------------------------------------------------------------------ no ngspice

def test_stress_sources_follow_the_spec_level():
    ss = spec_stresses()
    assert {(s.model, s.polarity) for s in ss} == {("hbm", 1), ("hbm", -1), ("tlp", 1), ("tlp", -1)}
    hbm = next(s for s in ss if s.model == "hbm" and s.polarity > 0)
    tlp = next(s for s in ss if s.model == "tlp" and s.polarity > 0)
    assert hbm.level == SPEC.rows["stress_level"].hi
    assert tlp.short_circuit_current == pytest.approx(hbm.short_circuit_current)
    text = stress_source("tlp", -1, tlp.level, "pad", "gnd", tag="t1")
    assert "VSTR_t1" in text and "RSTR_t1 str_t1_src pad" in text and f"{-tlp.level * 50:g}" in text
    with pytest.raises(ValueError):
        Stress("cdm", 1, 1.0)


def test_eft_runs_both_supply_ends_in_the_full_form():
    for p, lo, hi in ((ClampParams(), SPEC.rows["supply_3v3"].lo, SPEC.rows["supply_3v3"].hi),
                      (default_1v8(), SPEC.rows["supply_1v8"].lo, SPEC.rows["supply_1v8"].hi)):
        assert eft_supplies(p, SPEC, quick=False) == [lo, hi]
        assert eft_supplies(p, SPEC, quick=True) == [hi]


def test_corner_names_say_what_they_measure():
    assert parse_corner("fast_n_slow_p").section == "sf"
    assert parse_corner("fast_n_slow_p").label(3.6) == "fastN_slowP/125C/3.6V"
    assert parse_corner("ss/85").temp == 85.0
    with pytest.raises(ValueError):
        parse_corner("typical")


# ------------------------------------------------------------------------------------------ ngspice

def test_default_clamp_passes_every_clamp_row_at_tt(default_tt):
    for row in CLAMP_ROWS:
        rows(default_tt, row)
    bad = [m for m in default_tt if not passes(m)]
    assert not bad, "default clamp fails:\n" + show(bad)
    # the negative stress is measured too (body diode), and shows up in the positive row's note
    assert any("negative: VDD min -" in m.note for m in rows(default_tt, "clamp_stress_vdd"))


def test_feedback_fault_latches_and_fails_eft_recovery(default_tt, tmp_path):
    """Brief: NMOS+PMOS feedback (EFT paper Fig. 2(c)) must fail the EFT-recovery row (latched), with the
    pair sized by the ClampParams defaults (fault_fb_wn/wp, hand analysis section 2.8)."""
    p = replace(ClampParams(), fault_feedback=True)
    ms = run_clamp_benches(p, None, "schematic", ["tt"], True, tmp_path, benches=("eft",))
    eft = rows(ms, "eft_recovery")
    assert all(passes(m) for m in rows(default_tt, "eft_recovery")), show(rows(default_tt, "eft_recovery"))
    failing = [m for m in eft if not passes(m)]
    assert failing, "feedback fault recovered:\n" + show(eft)
    # the report shows the latched state: rail held off its value with a large supply current
    assert all("latched" in m.note and "VDD-port current" in m.note for m in failing), show(failing)


def test_detector_rc_tenfold_smaller_fails_powerup_or_stress(tmp_path):
    """Brief: shrinking the detector RC tenfold must fail the power-up or the stress row."""
    base = ClampParams()
    p = replace(base, c_w=base.c_w / 10)           # C / 10, R unchanged: tau / 10
    ms = run_clamp_benches(p, None, "schematic", ["tt"], True, tmp_path,
                           benches=("powerup", "stress", "ontime"))
    failing = [m for m in ms if not passes(m)]
    assert {m.row for m in failing} & {"clamp_powerup_current", "clamp_stress_vdd", "clamp_on_time"}, \
        "RC/10 fault passes:\n" + show(ms)


def test_benches_reject_unknown_names(tmp_path):
    with pytest.raises(ValueError):
        run_clamp_benches(ClampParams(), None, "schematic", ["tt"], True, tmp_path, benches=("esd",))
    assert "eft" in BENCHES
