"""Net reduction of R+C extracted netlists: exact DC resistance between kept nodes, capacitance kept,
devices untouched; on a synthetic metal mesh (numpy check) and, marked `tools`, with ngspice."""
from __future__ import annotations

import random

import numpy as np
import pytest

from blockade.runners.netreduce import dc_resistance_deck, device_nodes, reduce_text, spice_number


def mesh_netlist(n: int = 14, seed: int = 3) -> tuple[str, list[str]]:
    """An n x n resistor mesh (net VDD, the port at one corner) with a grounded capacitance on every
    node, and four devices whose drains sit on mesh nodes (like the fingers of a clamp on its bus)."""
    rnd = random.Random(seed)

    def node(i: int, j: int) -> str:
        return "VDD" if (i, j) == (0, 0) else f"VDD.n{i}_{j}"

    lines = [".subckt cut VDD VSS"]
    taps = [(n - 1, n - 1), (n // 2, n - 1), (n - 1, 0), (n // 3, n // 2)]
    for k, (i, j) in enumerate(taps):
        lines.append(f"X{k} {node(i, j)} g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1")
    r = 0
    for i in range(n):
        for j in range(n):
            for di, dj in ((1, 0), (0, 1)):
                if i + di < n and j + dj < n:
                    lines.append(f"R{r} {node(i, j)} {node(i + di, j + dj)} {rnd.uniform(0.01, 5):.6g}")
                    r += 1
            lines.append(f"C{i}_{j} {node(i, j)} VSS {rnd.uniform(0.1, 2):.4g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n", [node(*t) for t in taps]


def resistances(text: str, port: str, terms: list[str]) -> list[float]:
    """Exact DC resistance from each terminal to the port (dense Laplacian of the resistors)."""
    res = [(t[1], t[2], spice_number(t[3])) for t in (ln.split() for ln in text.splitlines())
           if t and t[0].startswith("R")]
    names = sorted({x for a, b, _ in res for x in (a, b)} - {port})
    idx = {nm: k for k, nm in enumerate(names)}
    lap = np.zeros((len(names), len(names)))
    for a, b, r in res:
        for x, y in ((a, b), (b, a)):
            if x in idx:
                lap[idx[x], idx[x]] += 1 / r
                if y in idx:
                    lap[idx[x], idx[y]] -= 1 / r
    inv = np.linalg.inv(lap)
    return [inv[idx[t], idx[t]] for t in terms]


def total_cap(text: str) -> float:
    return sum(spice_number(t[3]) for t in (ln.split() for ln in text.splitlines()) if t and t[0].startswith("C"))


@pytest.mark.parametrize("max_degree", [3, 16, 1000])
def test_reduction_is_exact_for_dc(max_degree):
    text, taps = mesh_netlist()
    out, red = reduce_text(text, max_degree)
    assert red.nodes_after < red.nodes_before
    assert resistances(out, "VDD", taps) == pytest.approx(resistances(text, "VDD", taps), rel=1e-8)
    # capacitance is moved, not lost (nothing is below the floor here)
    assert total_cap(out) == pytest.approx(total_cap(text), rel=1e-9)
    # devices and their terminals are untouched
    assert [ln for ln in out.splitlines() if ln.startswith("X")] == \
        [ln for ln in text.splitlines() if ln.startswith("X")]
    kept = {n for ln in out.splitlines() for t in [ln.split()] if t and t[0][0] in "RC" for n in t[1:3]}
    assert set(taps) | {"VDD"} <= kept


def test_full_elimination_keeps_only_terminals_and_ports():
    text, taps = mesh_netlist(8)
    out, red = reduce_text(text, 10_000)
    nodes = {n for ln in out.splitlines() for t in [ln.split()] if t and t[0][0] == "R" for n in t[1:3]}
    assert nodes == set(taps) | {"VDD"}
    assert red.resistors_after <= len(nodes) * (len(nodes) - 1) // 2


def test_device_nodes_and_numbers():
    assert device_nodes("X1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1") == ["a", "b", "c", "d"]
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        reduce_text("R1 a b 1\n")


@pytest.mark.tools
def test_dc_deck_agrees_with_numpy(tmp_path):
    """The ngspice deck that verify_dc runs on real extractions gives the same resistances."""
    from blockade.runners.ngspice import run_deck

    text, taps = mesh_netlist(10)
    deck, order = dc_resistance_deck(text, "VDD", taps)
    res = run_deck(deck, tmp_path, "dc", "cut", ["rdc_done"])
    got = [res.measurements[f"rdc_{k}"] for k in range(len(order))]
    assert got == pytest.approx(resistances(text, "VDD", order), rel=1e-6)


@pytest.mark.tools
def test_rc_extraction_of_a_small_clamp_is_reduced_and_keeps_its_dc_resistance(tmp_path):
    """Magic R+C extraction of a small clamp, reduced by extract(mode='rc'), and verify_dc's proof."""
    import dataclasses

    from blockade.clamp.layout import write_clamp
    from blockade.clamp.params import ClampParams
    from blockade.runners import magic
    from blockade.runners.netreduce import verify_dc

    p = dataclasses.replace(ClampParams(), clamp_fingers=4, clamp_finger_w=10.0, r_segments=1, inv_stages=1)
    gds, _ = write_clamp(p, tmp_path)
    reduced = magic.extract(gds, p.name, tmp_path, "rc")
    full = reduced.with_name(f"{p.name}_rc_full.spice")
    def resistors(path):
        return sum(1 for ln in path.read_text().splitlines() if ln.startswith("R"))

    assert resistors(reduced) < resistors(full)
    check = verify_dc(full, reduced, ["VDD", "VSS"], tmp_path / "dc", p.name, per_port=4)
    assert check.result == "pass" and len(check.details) == 8, check.details
