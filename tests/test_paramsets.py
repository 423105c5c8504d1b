"""Whole-tile parameter sets of tests/cases/tiles/: each builds, fits the frozen tile area and carries its
stress currents, and (marked `tools`) its tile is DRC clean in Magic and KLayout and LVS clean (in CI
for one set, CI_SET; for every set under the `full` marker).

Their benches (every clamp row at three corners, schematic and extracted) run through
`blockade signoff <set> --quick` in scripts/paramsets.py, outside CI; docs/paramsets.md records the run.
Sets that the tile cannot take are in tests/cases/params/ and are rejected by validation there.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blockade.cli import load_params
from blockade.runners import build_dir, klayout, magic, netgen
from blockade.spec import load_spec
from blockade.tile import signoff as tile_signoff

SETS = sorted((Path(__file__).parent / "cases" / "tiles").glob("*.toml"))
DEFAULT = Path(__file__).parent.parent / "params" / "default.toml"
LIMIT_MM2 = load_spec().rows["tile_area"].limit


def test_there_are_at_least_three_sets():
    assert len(SETS) >= 3 and CI_SET in {c.stem for c in SETS}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each set's views and tile layout, built once."""
    cache = {}

    def get(case):
        if case not in cache:
            cache[case] = tile_signoff.write_views(load_params(str(case)), tmp_path_factory.mktemp(case.stem))
        return cache[case]
    return get


@pytest.mark.parametrize("case", SETS, ids=[c.stem for c in SETS])
def test_set_builds_within_budget(case, built):
    tp = load_params(str(case))
    views, lay = built(case)
    assert all(b.ok for b in lay.budget), [b.text() for b in lay.budget if not b.ok]
    default = load_params(str(DEFAULT))
    assert tp != default
    assert {p.name for p in (tp.clamp_3v3, tp.clamp_1v8)} & set(lay.blocks)


@pytest.mark.parametrize("case", SETS, ids=[c.stem for c in SETS])
def test_set_within_the_area_limit(case, built):
    _, lay = built(case)
    assert lay.area_um2 / 1e6 <= LIMIT_MM2, (case.stem, lay.boundary)


# DRC and LVS of a whole tile take minutes on two cores: CI checks one set, the others run under the
# `full` marker (pytest -m full).
CI_SET = "fingers"


@pytest.mark.tools
@pytest.mark.parametrize("case", [c if c.stem == CI_SET else pytest.param(c, marks=pytest.mark.full) for c in SETS],
                         ids=[c.stem for c in SETS])
def test_set_is_drc_and_lvs_clean(case, built):
    tp = load_params(str(case))
    run = build_dir() / "test_paramsets" / case.stem
    run.mkdir(parents=True, exist_ok=True)
    views, _ = built(case)
    gds, cell = views["gds"], tp.name
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_lvs = pool.submit(lambda: netgen.lvs(tile_signoff.extract_flat(gds, cell, run / "ext"), cell,
                                               views["spice"], cell, run / "lvs"))
        f_magic = pool.submit(magic.drc, gds, cell, run / "magic")
        lvs = f_lvs.result()
        k = klayout.drc(gds, cell, run / "klayout", threads=1)
        m = f_magic.result()
    assert lvs.passed and lvs.unique, lvs.summary
    assert k.errors == 0, k.details
    assert m.errors == 0, m.details
