"""Small helpers to write SPICE subcircuits the same way in every block."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

# Widest single MOS instance ngspice simulates: the bins of nfet_g5v0d10v5 end at wmax = 1.01e-3 m
# (libs.tech/combined/continuous/models_fet.spice, nhv_model.*); a wider instance, whatever its nf,
# stalls the transient (docs/hand-analysis.md, simulator finding). Wider devices are written as
# parallel instances; netgen merges parallel devices, so LVS still compares the total width.
MAX_INSTANCE_W = 1000.0


def fmt(x: float) -> str:
    """A number as SPICE wants it, without float noise. Ten significant digits: a 5 ns edge placed at
    1.05 ms needs eight, and six once collapsed the EFT pulse's edges into steps ngspice cannot solve."""
    return f"{x:.10g}"


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    comment: str = ""

    def mos(self, inst: str, d: str, g: str, s: str, b: str, model: str, w: float, l: float, nf: int = 1) -> None:
        """A MOSFET of total width w split in nf fingers (w per finger = w/nf), with its drain and source
        junctions: without ad/as the model has no junction diode and reverse stress current finds no path.
        Junction areas follow the kit symbol's defaults (libs.tech/xschem/sky130_fd_pr/nfet_g5v0d10v5.sym:
        ad = int((nf+1)/2) * W/nf * 0.29, as = int((nf+2)/2) * W/nf * 0.29, pd/ps = 2 * count * (W/nf + 0.29));
        netgen's setup deletes ad/as/pd/ps before comparing, so LVS is unaffected."""
        parts = math.ceil(w / MAX_INSTANCE_W - 1e-9)
        if parts > 1:
            if nf < parts:
                raise ValueError(f"{inst}: w = {w} um in {nf} fingers exceeds {MAX_INSTANCE_W} um per instance")
            for k in range(parts):
                nfk = nf // parts + (1 if k < nf % parts else 0)
                self.mos(f"{inst}_{k}", d, g, s, b, model, w / nf * nfk, l, nfk)
            return
        wf = w / nf
        nd, ns = (nf + 1) // 2, (nf + 2) // 2
        junctions = (f"ad={fmt(nd * wf * 0.29)} as={fmt(ns * wf * 0.29)} "
                     f"pd={fmt(2 * nd * (wf + 0.29))} ps={fmt(2 * ns * (wf + 0.29))}")
        self.lines.append(f"X{inst} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} nf={nf} {junctions} m=1")

    def res(self, inst: str, a: str, b: str, body: str, model: str, l: float) -> None:
        self.lines.append(f"X{inst} {a} {b} {body} {model} l={fmt(l)} mult=1")

    def raw(self, line: str) -> None:
        self.lines.append(line)

    def text(self) -> str:
        head = [f"* {c}" for c in self.comment.splitlines()] if self.comment else []
        return "\n".join(head + [f".subckt {self.name} {' '.join(self.ports)}", *self.lines,
                                 f".ends {self.name}", ""])
