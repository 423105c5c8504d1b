"""Small helpers to write SPICE subcircuits the same way in every block."""
from __future__ import annotations

from dataclasses import dataclass, field


def fmt(x: float) -> str:
    """A number as SPICE wants it, without float noise (um values under the lib's scale=1e-6)."""
    return f"{x:.6g}"


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    comment: str = ""

    def mos(self, inst: str, d: str, g: str, s: str, b: str, model: str, w: float, l: float, nf: int = 1) -> None:
        """A MOSFET of total width w split in nf fingers (w per finger = w/nf)."""
        self.lines.append(f"X{inst} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} nf={nf} m=1")

    def res(self, inst: str, a: str, b: str, body: str, model: str, l: float) -> None:
        self.lines.append(f"X{inst} {a} {b} {body} {model} l={fmt(l)} mult=1")

    def raw(self, line: str) -> None:
        self.lines.append(line)

    def text(self) -> str:
        head = [f"* {c}" for c in self.comment.splitlines()] if self.comment else []
        return "\n".join(head + [f".subckt {self.name} {' '.join(self.ports)}", *self.lines,
                                 f".ends {self.name}", ""])
