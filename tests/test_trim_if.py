"""Trim interface: netlist, layout geometry, and (marked `tools`) the planted faults of the brief.

* the netlist holds every part of the brief (driver with its source blocking resistor, level-shifter
  receiver with source pumping, GC-PMOS/GC-NMOS with gate resistors, the diode pair) and the layout
  draws the same devices, each in its own tap ring, with the diode pair's ESD current budget met;
* GC-NMOS deleted: the VDD1-to-VDD2 bench reports a receiver gate-source voltage over the 5 V rating
  (the intact block stays under it in the sign-off test);
* the vb bias starved (its PMOS each diode-connected: a weak-inversion stack like the bias this block
  had before): the power-up bench reports T following D later than the 50 us row at ss -40 C;
* the ring between channel 0's driver PMOS and NMOS removed: the latch-up rule names both and where;
* a net shorted (ar0 to VSS2) and a route cut (M1_0's gate) in the layout: netgen LVS fails, where the
  intact layout passes (the sign-off test runs the intact block, tests/test_signoff.py).
"""
import dataclasses
import re

import gdstk
import pytest

from blockade import checker
from blockade.layout.primitives import GRID_NM
from blockade.runners import build_dir
from blockade.spec import load_spec
from blockade.trim_if.benches import run_trim_if_benches, stress_events
from blockade.trim_if.layout import build_trim_if, trim_if_lef, write_trim_if
from blockade.trim_if.netlist import (DIODES, bias_devices, channel_resistors, driver_devices, receiver_devices,
                                      write_netlist)
from blockade.trim_if.params import TrimIfParams

SPEC = load_spec()
P = TrimIfParams()
# The VDD1-to-VDD2 events of the GC-NMOS fault: negative polarity drives the receiver input below VSS2
# (the GC-NMOS's job); both source models.
FAULT_EVENTS = stress_events(("vdd1_vdd2",), ("hbm", "tlp"), (-1,))


@pytest.fixture(scope="module")
def layout():
    return build_trim_if(P)


def test_netlist_has_every_part():
    text = write_netlist(P)
    for k in range(P.channels):
        for m in driver_devices(P, k) + receiver_devices(P, k):
            assert re.search(rf"^X{m.inst} {m.d} {m.g} {m.s} {m.b} ", text, re.M), m.inst
        for r in channel_resistors(P, k):
            assert re.search(rf"^X{r.inst} {r.a} {r.b} {r.body} sky130_fd_pr__res_xhigh_po_", text, re.M), r.inst
        assert f"XRB{k} VDD1 dps{k} " in text and f"XMDP_{k} a{k} D{k} dps{k} dps{k} " in text
        assert f"XMGP_{k} sn{k} gp{k} ar{k} VDD2 " in text and f"XRGP{k} gp{k} VDD2 " in text
        assert f"XMGN_{k} sp{k} gn{k} ar{k} VSS2 " in text and f"XRGN{k} gn{k} VSS2 " in text
    for inst, anode, cathode in DIODES:
        assert f"X{inst} {anode} {cathode} sky130_fd_pr__diode_pw2nd_05v5 " in text
    faulty = write_netlist(dataclasses.replace(P, fault_no_gc_nmos=True))
    assert "XMGN_" not in faulty and "XRGN" not in faulty and "XMGP_0" in faulty


def test_layout_draws_the_netlist_devices(layout):
    names = {d.name for d in layout.devices}
    want = {m.inst for k in range(P.channels) for m in driver_devices(P, k) + receiver_devices(P, k)}
    want |= {r.inst for k in range(P.channels) for r in channel_resistors(P, k)}
    want |= {m.inst for m in bias_devices(P)}
    assert names == want
    # gate poly over diffusion (thick-oxide devices): as many fingers as the netlist's nf add up to
    nf = sum(int(n) for n in re.findall(r"_g5v0d10v5 .*? nf=(\d+)", write_netlist(P)))
    polys = {(pl.layer, pl.datatype): [] for pl in layout.cell.polygons}
    for pl in layout.cell.polygons:
        polys[(pl.layer, pl.datatype)].append(pl)
    gates = gdstk.boolean(polys[(65, 20)], polys[(66, 20)], "and")
    assert len(gates) == nf


def test_layout_on_grid_with_pins(layout):
    b = layout.boundary
    for pl in layout.cell.polygons:
        for x, y in pl.points:
            xn, yn = round(x * 1000), round(y * 1000)
            assert xn % GRID_NM == 0 and yn % GRID_NM == 0
            assert b.x0 <= xn <= b.x1 and b.y0 <= yn <= b.y1
    labels = {(lb.text, lb.layer, lb.texttype) for lb in layout.cell.labels}
    for name, (metal, _) in layout.pins.items():
        layer = {"met2": 69, "met3": 70}[metal]
        assert (name, layer, 16) in labels and (name, layer, 5) in labels
    assert set(layout.pins) == {"VDD1", "VSS1", "VDD2", "VSS2", *[f"D{k}" for k in range(P.channels)],
                                *[f"T{k}" for k in range(P.channels)]}


def test_every_transistor_in_its_own_ring(layout):
    for d in layout.devices:
        if d.kind in ("n", "p"):
            taps = [s.box for s in d.shapes.items if s.layer.spec == (65, 44)]
            ring = d.outer
            assert any(t.x0 == ring.x0 for t in taps) and any(t.x1 == ring.x1 for t in taps), d.name
            assert any(t.y0 == ring.y0 for t in taps) and any(t.y1 == ring.y1 for t in taps), d.name


def test_diode_pair_meets_the_esd_current_rule(layout):
    assert len(layout.budget) == 2 * (2 * P.diode_fingers + 1)
    bad = [b for b in layout.budget if not b.ok]
    assert not bad, bad[:3]
    weak = build_trim_if(dataclasses.replace(P, diode_fingers=40, diode_finger_l=3.0))
    assert not all(b.ok for b in weak.budget)      # the budget can fail: short fingers lack vias


def test_lef(layout):
    text = trim_if_lef(P, layout)
    assert f"MACRO {P.name}" in text and "CLASS BLOCK ;" in text
    for name, use in (("VDD1", "POWER"), ("VSS2", "GROUND"), ("D0", "SIGNAL"), ("T4", "SIGNAL")):
        block = text[text.index(f"PIN {name}\n"):text.index(f"END {name}\n")]
        assert f"USE {use} ;" in block and "RECT" in block


def test_bad_fault_name():
    with pytest.raises(ValueError, match="fault"):
        build_trim_if(P, "melt")


# ---------------------------------------------------------------- planted faults with the real tools

@pytest.mark.tools
def test_fault_no_gc_nmos_fails_vdd1_to_vdd2():
    """The same events pass on the intact block in test_trim_if_signoff_quick (schematic at every corner, extracted at tt)."""
    run = build_dir() / "test_trim_if"
    bad = run_trim_if_benches(dataclasses.replace(P, fault_no_gc_nmos=True), None, "schematic", ["tt"], True,
                              run / "fault_no_gc_nmos", benches=("stress",), events=FAULT_EVENTS, workers=2)
    vgs = [m for m in bad if m.row == "rx_vgs_stress"]
    assert len(vgs) == len(FAULT_EVENTS)
    worst = max(vgs, key=lambda m: m.measured)
    assert worst.measured > 5.0, worst.note
    assert "MPI_" in worst.note or "P1_" in worst.note or "MOP_" in worst.note, worst.note   # a receiver PMOS
    assert not all(j["pass"] for j in checker.judge(SPEC, vgs))


@pytest.mark.tools
def test_starved_vb_bias_fails_powerup(tmp_path):
    """The intact bias passes rx_powerup at ss -40 C in test_trim_if_signoff_quick."""
    text = re.sub(r"^(XMBP\d+) (\S+) vb ", r"\1 \2 \2 ", write_netlist(P), flags=re.M)
    assert text.count(" vb ") < write_netlist(P).count(" vb ")
    weak = tmp_path / "weak_vb.spice"
    weak.write_text(text)
    rows = run_trim_if_benches(P, weak, "schematic", ["ss"], True, build_dir() / "test_trim_if" / "fault_weak_vb",
                               benches=("powerup",), workers=2)
    assert rows and {m.row for m in rows} == {"rx_powerup"}
    worst = max(rows, key=lambda m: m.measured)
    assert worst.measured > SPEC.rows["rx_powerup"].limit, worst.note
    assert not all(j["pass"] for j in checker.judge(SPEC, rows))


@pytest.mark.tools
def test_fault_missing_driver_ring_is_reported():
    from blockade.runners import latchup
    run = build_dir() / "test_trim_if" / "fault_ring"
    gds, _ = write_trim_if(P, run, fault="no_driver_ring")
    res = latchup.check(gds, P.name, run)
    assert [(v["pmos"], v["nmos"]) for v in res.violations] == [("MDP_0", "MDN_0")]
    text = latchup.to_check(res).details[1]
    assert "MDP_0" in text and "MDN_0" in text and re.search(r"at \(\d+\.\d+, \d+\.\d+\) um", text)


@pytest.mark.tools
@pytest.mark.parametrize("fault", ["short", "open"])
def test_layout_short_and_open_fail_lvs(fault):
    from blockade.runners import magic, netgen
    run = build_dir() / "test_trim_if" / f"fault_{fault}"
    gds, _ = write_trim_if(P, run, fault=fault)
    spice = magic.extract(gds, P.name, run)
    ref = run / "ref.spice"
    ref.write_text(write_netlist(P))
    lvs = netgen.lvs(spice, P.name, ref, P.name, run)
    assert not lvs.passed, lvs.summary


# ---------------------------------------------------------------- sign-off, CI short form

@pytest.mark.tools
def test_trim_if_signoff_quick(tmp_path, capsys):
    """The block through `blockade signoff --block trim_if --quick`: Magic and KLayout DRC, the latch-up
    rule, LVS, extraction, and every trim_if row at tt and two extreme corners, schematic and
    extracted (function loaded by the bandgap); every stress event at every corner on the schematic,
    at tt on the extracted netlist (the quick form); everything passes."""
    import json
    from pathlib import Path

    from blockade import cli
    out = tmp_path / "signoff"
    default = str(Path(__file__).parent.parent / "params" / "default.toml")
    code = cli.main(["signoff", default, "-o", str(out), "--block", "trim_if", "--quick"])
    printed = capsys.readouterr().out
    print(printed)
    report = json.loads((out / "report.json").read_text())
    rows = [r for r in report["rows"] if r["cell"] == P.name]
    want = {r.id for r in SPEC.for_block("trim_if")}
    for view in ("schematic", "extracted"):
        vrows = [r for r in rows if r["view"] == view]
        assert {r["row"] for r in vrows} == want, view
        assert len({r["corner"].split("/")[0] for r in vrows}) >= 3, view
        # the quick form stresses the extracted netlist at tt only, the schematic at every corner
        corners = 3 if view == "schematic" else 1
        assert len([r for r in vrows if r["row"] == "rx_vgs_stress"]) == corners * len(stress_events()), view
    kinds = {(c["tool"], c["kind"]): c["result"] for c in report["checks"] if c["cell"] == P.name}
    assert kinds == {("magic", "drc"): "pass", ("klayout", "drc"): "pass", ("klayout", "latchup"): "pass",
                     ("netgen", "lvs"): "pass"}
    failed = [r for r in report["rows"] if not r["pass"]]
    assert failed == [], "\n".join(f"{r['row']} {r['corner']} {r['view']}: {r['measured_text']}" for r in failed)
    assert code == 0, printed[-3000:]
    assert "Receiver gate-source voltage under VDD1-to-VSS2" in (out / "datasheet.md").read_text()
