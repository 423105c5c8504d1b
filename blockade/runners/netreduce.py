"""Reduction of an extracted R+C netlist to a size the benches can simulate.

Magic's full resistance extraction (`extresist all`) of a clamp gives about 120,000 resistors (every
via and metal square of the ESD stripes). Most of their nodes are interior points of the metal
network. This module removes interior nodes one at a time by star-mesh elimination, which is exact
for DC: a removed node with neighbours a, b, ... of conductances g_a, g_b, ... (sum S) is replaced by
a resistor of conductance g_a*g_b/S between every pair of its neighbours. The resistance between any
two kept nodes (device terminals, subcircuit ports) is unchanged. A removed node's capacitances move
to its neighbours in proportion to g_a/S (the share of the node's potential each neighbour sets; first
order in the RC time constant, as in TICER-style reduction).

Nodes are removed lowest degree first and only while their degree is at most `max_degree`: a node of
degree d adds up to d(d-1)/2 resistors, so a cap keeps the result sparse.
"""
from __future__ import annotations

import heapq
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from blockade.report import Check
from blockade.spice import fmt

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
CAP_FLOOR = 1e-19          # F: capacitances below this after merging are dropped (0.1 aF)


def spice_number(text: str) -> float:
    m = _NUM.match(text)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Reduction:
    resistors_before: int
    resistors_after: int
    nodes_before: int
    nodes_after: int
    capacitors_before: int
    capacitors_after: int

    def summary(self) -> str:
        return (f"resistors {self.resistors_before} -> {self.resistors_after}, resistor-network nodes "
                f"{self.nodes_before} -> {self.nodes_after}, capacitors {self.capacitors_before} -> "
                f"{self.capacitors_after}")


def device_nodes(line: str) -> list[str]:
    """Node names of a device or subcircuit-call line (X...): the tokens before the model name."""
    toks = line.split()[1:]
    names = []
    for t in toks:
        if "=" in t:
            break
        names.append(t)
    return names[:-1]  # the last one before the parameters is the model / subcircuit name


def reduce_text(text: str, max_degree: int = 16) -> tuple[str, Reduction]:
    """Reduce every resistor network of the (single, flat) subcircuit in `text`."""
    head, body, tail = [], [], []
    where = head
    for line in text.splitlines():
        low = line.lstrip().lower()
        if low.startswith(".subckt"):
            head.append(line)
            where = body
            continue
        if low.startswith(".ends"):
            where = tail
        where.append(line)
    if not body and not any(h.lower().startswith(".subckt") for h in head):
        raise ValueError("no .subckt in the netlist")
    ports = head[-1].split()[2:]
    keep = set(ports)
    res, caps, others = [], [], []
    for line in body:
        toks = line.split()
        if not toks or toks[0].startswith("*"):
            continue
        kind = toks[0][0].upper()
        if kind in "RC" and len(toks) >= 4:
            (res if kind == "R" else caps).append((toks[1], toks[2], spice_number(toks[3])))
            continue
        if kind == "X":
            keep.update(device_nodes(line))
        others.append(line)
    g: dict[str, dict[str, float]] = defaultdict(dict)
    c: dict[str, dict[str, float]] = defaultdict(dict)
    for a, b, r in res:
        if a != b:
            if r <= 0:
                raise ValueError(f"resistor of {r} ohm between {a} and {b}")
            g[a][b] = g[a].get(b, 0.0) + 1.0 / r
            g[b][a] = g[b].get(a, 0.0) + 1.0 / r
    for a, b, v in caps:
        if a != b:
            c[a][b] = c[a].get(b, 0.0) + v
            c[b][a] = c[b].get(a, 0.0) + v
    n_r, n_c = len(res), len(caps)
    nodes_before = len({n for a, b, _ in res for n in (a, b)})

    heap = [(len(nb), n) for n, nb in g.items() if n not in keep]
    heapq.heapify(heap)
    while heap:
        d, n = heapq.heappop(heap)
        if n not in g or len(g[n]) != d:
            continue          # stale entry: the node is gone or its degree changed (a fresh one is queued)
        if d > max_degree:
            break
        nb = g.pop(n)
        total = sum(nb.values())
        items = list(nb.items())
        for a, _ in items:
            del g[a][n]
        for i, (a, ga) in enumerate(items):
            for b, gb in items[i + 1:]:
                add = ga * gb / total
                g[a][b] = g[a].get(b, 0.0) + add
                g[b][a] = g[b].get(a, 0.0) + add
        for m, cap in c.pop(n, {}).items():
            del c[m][n]
            for a, ga in items:
                if a != m:
                    share = cap * ga / total
                    c[a][m] = c[a].get(m, 0.0) + share
                    c[m][a] = c[m].get(a, 0.0) + share
        for a, _ in items:
            if a not in keep:
                heapq.heappush(heap, (len(g[a]), a))

    out = list(head) + others
    k = 0
    for a in sorted(g):
        for b, gab in g[a].items():
            if a < b:
                out.append(f"R{k} {a} {b} {fmt(1.0 / gab)}")
                k += 1
    kc = 0
    for a in sorted(c):
        for b, cab in c[a].items():
            if a < b and cab >= CAP_FLOOR:
                out.append(f"C{kc} {a} {b} {fmt(cab)}")
                kc += 1
    out += tail
    return "\n".join(out) + "\n", Reduction(n_r, k, nodes_before, len(g), n_c, kc)


def reduce_file(src: Path, dst: Path, max_degree: int = 16) -> Reduction:
    text, red = reduce_text(Path(src).read_text(), max_degree)
    Path(dst).write_text(text)
    return red


def _component(g: dict[str, dict[str, float]], start: str) -> set[str]:
    seen, todo = {start}, [start]
    while todo:
        n = todo.pop()
        for m in g.get(n, ()):
            if m not in seen:
                seen.add(m)
                todo.append(m)
    return seen


def dc_resistance_deck(text: str, port: str, terminals: list[str] | None = None) -> tuple[str, list[str]]:
    """An ngspice deck of the resistors of `port`'s net alone (port grounded) that prints, for every
    device terminal on that net (or the given ones), the DC resistance to the port: 1 A into the
    terminal, one operating point each. Returns (deck, terminals in print order: rdc_0, rdc_1, ...)."""
    g: dict[str, dict[str, float]] = defaultdict(dict)
    lines, dev = [], set()
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0].upper() == "R" and len(toks) >= 4 and toks[1] != toks[2]:
            g[toks[1]][toks[2]] = 1.0
            g[toks[2]][toks[1]] = 1.0
            lines.append(toks[:4])
        elif toks and toks[0][0].upper() == "X":
            dev.update(device_nodes(line))
    net = _component(g, port)
    terms = sorted((set(terminals) if terminals is not None else dev) & net - {port})
    deck = [f"* DC resistance of net {port}: each device terminal to the port",
            *(f"R{k} {a} {b} {v}" for k, (_, a, b, v) in enumerate(t for t in lines if t[1] in net)),
            f"VPORT {port} 0 0",
            *(f"I{k} 0 {t} DC 0" for k, t in enumerate(terms)),
            ".control"]
    for k, t in enumerate(terms):
        deck += [f"alter I{k} dc=1", "op", f"let rdc_{k} = v({t})", f"print rdc_{k}", f"alter I{k} dc=0", "destroy all"]
    deck += ["let rdc_done = 1", "print rdc_done", ".endc", ".end"]
    return "\n".join(deck) + "\n", terms


def _sample(items: list[str], most: int) -> list[str]:
    """At most `most` items spread evenly over the sorted list (deterministic)."""
    items = sorted(items)
    if len(items) <= most:
        return items
    step = (len(items) - 1) / (most - 1)
    return [items[round(k * step)] for k in range(most)]


def verify_dc(full: Path, reduced: Path, ports: list[str], run_dir: Path, cell: str,
              per_port: int = 12, rel_tol: float = 1e-6) -> Check:
    """Proof that the reduction kept the DC resistance from device terminals to the ports: the same
    ngspice deck (dc_resistance_deck) on the unreduced and the reduced network, for up to `per_port`
    device terminals of each port's net (spread over them), compared terminal by terminal."""
    from blockade.runners.ngspice import run_deck

    details, errors = [], 0
    full_text, red_text = Path(full).read_text(), Path(reduced).read_text()
    for port in ports:
        _, terms = dc_resistance_deck(full_text, port)
        terms = _sample(terms, per_port)
        got = {}
        for tag, text in (("full", full_text), ("reduced", red_text)):
            deck, order = dc_resistance_deck(text, port, terms)
            res = run_deck(deck, Path(run_dir) / f"dc_{port}_{tag}", "dc", cell, ["rdc_done"], timeout=1800)
            got[tag] = {t: res.measurements[f"rdc_{k}"] for k, t in enumerate(order)}
        for t in terms:
            a, b = got["full"].get(t), got["reduced"].get(t)
            ok = a is not None and b is not None and abs(a - b) <= rel_tol * abs(a) + 1e-9
            errors += not ok
            details.append(f"{port} <- {t}: {a:.6g} ohm unreduced, {b:.6g} ohm reduced" if a is not None and b is not None
                           else f"{port} <- {t}: missing ({a}, {b})")
    return Check(cell, "netreduce", "extract", errors, "pass" if errors == 0 else "fail", str(run_dir), details)
