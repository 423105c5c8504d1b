"""The tool runners against the real tools, on tiny inputs written here.

Every DRC test plants an error and requires the runner to see it, so a runner that checks
nothing (and reports 0) fails.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from blockade import pdk
from blockade.runners import ToolError, build_dir, klayout, magic, netgen, ngspice

pytestmark = pytest.mark.tools

# Layer/datatype pairs: libs.tech/klayout/tech/sky130A.lyp (name "diff.drawing - 65/20" etc.).
DIFF, TAP, POLY, LICON, LI, LI_PIN, MET1 = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 16), (68, 20)
HVI, HVNTM, NSDM, PSDM, NPC = (75, 20), (125, 20), (93, 44), (94, 20), (95, 20)

NFET_DECK = """* one kit nfet at a fixed bias
{lib}
X1 d g 0 0 {nfet} w=4 l=1 nf=1 m=1
Vd d 0 1
Vg g 0 1.5
.dc Vd 1 1.1 0.1
.meas dc idd find i(Vd) at=1
{extra}
.end
"""


def _rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def _write(cell: gdstk.Cell, path: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path)
    return path


def met1_pair(tmp: Path, gap: float) -> tuple[Path, str]:
    name = f"m1pair_{int(round(gap * 1000))}"
    c = gdstk.Cell(name)
    _rect(c, MET1, 0, 0, 1, 2)
    _rect(c, MET1, 1 + gap, 0, 2 + gap, 2)
    return _write(c, tmp / f"{name}.gds"), name


def nfet_cell(tmp: Path, name: str = "nf1") -> Path:
    """A 5 V nfet W=4 L=1 with li pins S D G B (body by a tap strip), drawn here."""
    c = gdstk.Cell(name)
    _rect(c, DIFF, -0.79, -2, 0.79, 2)
    _rect(c, NSDM, -0.915, -2.125, 0.915, 2.125)
    _rect(c, HVNTM, -0.975, -2.185, 0.975, 2.185)
    _rect(c, POLY, -0.5, -2.44, 0.5, 2.44)
    _rect(c, HVI, -1.645, -2.6, 1.645, 2.6)
    _rect(c, NPC, -0.355, 2.09, 0.355, 2.46)
    _rect(c, LICON, -0.085, 2.19, 0.085, 2.36)
    _rect(c, LI, -0.5, 2.19, 0.5, 2.36)
    for x in (-0.73, 0.56):                       # source / drain contacts
        _rect(c, LI, x, -1.9, x + 0.17, 1.9)
        for i in range(10):
            y = -1.7 + i * 0.34
            _rect(c, LICON, x, y, x + 0.17, y + 0.17)
    _rect(c, TAP, -1.46, -2.0, -1.17, 2.0)
    _rect(c, PSDM, -1.585, -2.125, -1.045, 2.125)
    _rect(c, LI, -1.46, -1.9, -1.17, 1.9)
    for i in range(5):
        y = -1.7 + i * 0.68
        _rect(c, LICON, -1.4, y, -1.23, y + 0.17)
    pins = {"S": (-0.73, -1.9, -0.56, 1.9), "D": (0.56, -1.9, 0.73, 1.9),
            "G": (-0.5, 2.19, 0.5, 2.36), "B": (-1.46, -1.9, -1.17, 1.9)}
    for n, (x1, y1, x2, y2) in pins.items():
        _rect(c, LI_PIN, x1, y1, x2, y2)
        c.add(gdstk.Label(n, ((x1 + x2) / 2, (y1 + y2) / 2), layer=LI_PIN[0], texttype=LI_PIN[1]))
    return _write(c, tmp / f"{name}.gds")


# ---------------------------------------------------------------- ngspice

def test_build_dir_env(monkeypatch, tmp_path):
    monkeypatch.setenv("BLOCKADE_BUILD", str(tmp_path / "b"))
    assert build_dir() == tmp_path / "b" and build_dir().is_dir()


def test_ngspice_measurement_parsed(tmp_path):
    deck = NFET_DECK.format(lib=ngspice.lib_include("tt"), nfet=pdk.NFET_5V,
                            extra=".control\nrun\nprint i(Vd)\n.endc")
    r = ngspice.run_deck(deck, tmp_path, "op", cell="nfet", expect=["idd"])
    assert (tmp_path / ".spiceinit").is_file()
    # the nfet conducts at Vgs = 1.5 V: current flows out of the Vd source (negative)
    assert r["idd"] < 0 and abs(r["idd"]) > 1e-7
    assert r.vectors["i(vd)"][0] == pytest.approx(r["idd"], rel=1e-4)
    assert "stack" not in r.measurements          # resource lines are not measurements
    chk = ngspice.to_check(r, "nfet")
    assert chk.result == "pass"


def test_ngspice_failed_measurement_raises(tmp_path):
    deck = NFET_DECK.format(lib=ngspice.lib_include("tt"), nfet=pdk.NFET_5V,
                            extra=".meas dc never when i(Vd)=1e3")
    with pytest.raises(ToolError) as ei:
        ngspice.run_deck(deck, tmp_path, "bad", cell="nfet", expect=["idd", "never"])
    assert "never" in str(ei.value) and "failed" in str(ei.value)
    assert "idd" not in ei.value.message.split("failed:")[1]
    with pytest.raises(ToolError, match="absent: nothere"):
        ngspice.run_deck(deck, tmp_path, "bad2", cell="nfet", expect=["nothere"])


def test_ngspice_mc_loop_repeatable(tmp_path):
    body = 'op\nlet idd = -i(Vd)\necho "seed={seed} idd=$&idd" >> {outfile}'
    ctl = ngspice.mc_control([1, 2, 3, 1], body, "mc.txt")
    deck = (f"* mc\n{ngspice.lib_include('tt_mm')}\nX1 d g 0 0 {pdk.NFET_5V} w=4 l=1 nf=1 m=1\n"
            f"Vd d 0 1\nVg g 0 1.5\n{ctl}.end\n")
    ngspice.run_deck(deck, tmp_path, "mc")
    rows = ngspice.read_kv_lines(tmp_path / "mc.txt")
    assert [r["seed"] for r in rows] == [1, 2, 3, 1]
    ids = [r["idd"] for r in rows]
    assert ids[0] == ids[3]                       # same seed, same draw
    assert len(set(ids[:3])) == 3                 # different seeds, different draws


def test_ngspice_run_many_keeps_order(tmp_path):
    jobs = []
    for i, vg in enumerate((1.0, 2.0)):
        deck = NFET_DECK.format(lib=ngspice.lib_include("tt"), nfet=pdk.NFET_5V, extra="").replace(
            "Vg g 0 1.5", f"Vg g 0 {vg}")
        jobs.append((deck, tmp_path, f"j{i}", ["idd"]))
    r0, r1 = ngspice.run_many(jobs, workers=2)
    assert r0.name == "j0" and abs(r1["idd"]) > abs(r0["idd"])


# ---------------------------------------------------------------- DRC

@pytest.mark.parametrize("runner", [magic, klayout], ids=["magic", "klayout"])
def test_drc_catches_planted_error(runner, tmp_path):
    bad, bad_name = met1_pair(tmp_path, 0.10)      # met1 spacing rule is 0.14 um (met1.2)
    good, good_name = met1_pair(tmp_path, 0.50)
    rb = runner.drc(bad, bad_name, tmp_path / "bad")
    rg = runner.drc(good, good_name, tmp_path / "good")
    assert rb.errors >= 1, rb
    assert any("m1.2" in d.lower() or "met1.2" in d.lower() for d in rb.details), rb.details
    assert rg.errors == 0, rg.details
    assert runner.to_check(rb).result == "fail" and runner.to_check(rg).result == "pass"


def test_magic_drc_unknown_cell(tmp_path):
    gds, _ = met1_pair(tmp_path, 0.5)
    with pytest.raises(ToolError, match="not in"):
        magic.drc(gds, "no_such_cell", tmp_path)


# ---------------------------------------------------------------- extraction + LVS

REF = """* reference
.subckt nf1 S D G B
X0 {d} G {s} B sky130_fd_pr__nfet_g5v0d10v5 w={w} l=1
.ends
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("lvs")
    gds = nfet_cell(tmp)
    return tmp, gds, magic.extract(gds, "nf1", tmp / "ext")


def test_nfet_cell_drc_clean(extracted):
    tmp, gds, _ = extracted
    assert magic.drc(gds, "nf1", tmp / "drc").errors == 0


def test_extract_finds_the_nfet(extracted):
    _, _, spice = extracted
    devs = [ln for ln in spice.read_text().splitlines() if pdk.NFET_5V in ln]
    assert len(devs) == 1 and " w=4 " in devs[0] + " " and " l=1" in devs[0]


@pytest.mark.parametrize("w,d,s,match,prop", [
    ("4", "D", "S", True, False),     # the drawn device
    ("3", "D", "S", True, True),      # wrong width: property error
    ("4", "D", "G", False, False),    # source tied to the gate: mismatch
], ids=["match", "wrong_w", "wrong_net"])
def test_lvs(extracted, w, d, s, match, prop):
    tmp, _, spice = extracted
    ref = tmp / f"ref_{w}{d}{s}.spice"
    ref.write_text(REF.format(w=w, d=d, s=s))
    r = netgen.lvs(spice, "nf1", ref, "nf1", tmp / f"lvs_{w}{d}{s}")
    assert (r.match, r.property_errors) == (match, prop), r.summary
    assert r.passed == (match and not prop)
    assert netgen.to_check(r).result == ("pass" if r.passed else "fail")


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_extract_parasitics(extracted, mode):
    tmp, gds, _ = extracted
    text = magic.extract(gds, "nf1", tmp / f"ext_{mode}", mode=mode).read_text()
    assert pdk.NFET_5V in text and any(ln.startswith("C") for ln in text.splitlines())
    if mode == "rc":
        assert any(ln.startswith("R") for ln in text.splitlines())


def test_fix_diode_scale():
    line = "X0 a b sky130_fd_pr__diode_pw2nd_05v5 perim=1.8e+06 area=2.025e+11"
    fixed = magic.fix_diode_scale(line)
    assert "perim=1.8 " in fixed + " " and "area=0.2025" in fixed
    assert magic.fix_diode_scale(fixed) == fixed
