"""The frozen specification: every brief row present with its figure, revisions recorded, limits frozen."""
import dataclasses
import re
from pathlib import Path

from blockade.spec import FROZEN_FILE, freeze_violations, frozen_limits, load_spec

SPEC = load_spec()
HAND = (Path(__file__).parent.parent / "docs" / "hand-analysis.md").read_text()
BRIEF_ROWS = ["supply_3v3", "bg_iq", "vref_after_trim", "trim_range", "tc", "psrr_1k", "startup",
              "clamp_powerup_current", "clamp_leakage", "rx_vgs_stress", "eft_recovery", "tile_area"]


def test_every_brief_row_stays_with_its_figure():
    for rid in BRIEF_ROWS:
        row = SPEC.rows[rid]
        assert row.in_brief and row.brief_text
        assert row.brief is not None or row.brief_lo is not None


def test_limit_differs_from_brief_only_with_a_revision():
    for row in SPEC.rows.values():
        if row.brief is not None and row.limit != row.brief:
            assert row.revisions, f"{row.id}: limit {row.limit} differs from the brief's {row.brief} with no reason"
        if row.brief_lo is not None and (row.lo, row.hi) != (row.brief_lo, row.brief_hi):
            assert row.revisions, f"{row.id}: range differs from the brief with no reason"


ANCHORS = {"#" + re.sub(r"[^a-z0-9 -]", "", h.lower()).strip().replace(" ", "-")
           for h in re.findall(r"^#+ (.+)$", HAND, flags=re.M)}


def test_revisions_point_into_the_hand_analysis():
    for row in SPEC.rows.values():
        for rev in row.revisions:
            assert "#" in rev.ref and rev.ref[rev.ref.index("#"):] in ANCHORS, f"{row.id}: {rev.ref}"


def test_every_pointer_into_the_hand_analysis_exists():
    text = (Path(__file__).parent.parent / "spec" / "spec.toml").read_text()
    refs = re.findall(r"hand-analysis\.md(#[a-z0-9-]+)", text)
    assert refs
    assert [r for r in refs if r not in ANCHORS] == []


def test_frozen_table_holds():
    assert FROZEN_FILE.exists(), "spec/frozen.toml is written at the end of milestone 1"
    assert freeze_violations(SPEC, frozen_limits()) == []


def test_freeze_catches_a_silent_change():
    frozen = frozen_limits()
    row = SPEC.rows["clamp_leakage"]
    moved = dataclasses.replace(SPEC, rows={**SPEC.rows, row.id: dataclasses.replace(row, limit=200e-9)})
    assert any("clamp_leakage" in p for p in freeze_violations(moved, frozen))
    dropped = dataclasses.replace(SPEC, rows={k: v for k, v in SPEC.rows.items() if k != "tc"})
    assert any(p.startswith("tc:") for p in freeze_violations(dropped, frozen))
