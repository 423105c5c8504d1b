"""Shared ESD stress source models as SPICE fragments (clamp benches, trim-interface cross-domain benches).

The brief: "100 ns pulses with 10 ns rise into the stated HBM and TLP source models". The level comes
from spec row `stress_level` (spec/spec.toml): HBM at its `hi` precharge voltage; TLP at the same peak
current the HBM model gives into a short (hi / 1.5 kohm), which is how that row states "TLP 1.33 A".

Source models (ideal elements only, so a bench states exactly what drives the DUT):

* HBM (ANSI/ESDA/JEDEC JS-001 network): a 100 pF storage capacitor discharged through 1.5 kohm.
  Written as an ideal voltage step (10 ns linear rise, then held) in series with an uncharged 100 pF
  and 1.5 kohm. By superposition this is exactly a 100 pF capacitor precharged to the level and
  switched onto the DUT through 1.5 kohm with a 10 ns closing edge: into a short it gives
  level/1.5 kohm peak decaying with tau = 150 ns. (A 100 ns-wide voltage pulse in series with the
  capacitor would add a spurious reverse discharge at its falling edge; the step does not.)
* MM (ND-mode machine model, spec row stress_level): 200 pF precharged, discharged through 0.75 uH
  and no resistor; written like HBM as a step (10 ns edge) into an uncharged 200 pF in series with
  0.75 uH: level / sqrt(L/C) = level / 61.2 ohm first peak into a short, ringing period 77 ns.
* TLP: a 50 ohm source of open-circuit voltage I * 50 ohm, pulse 10 ns rise, 100 ns wide
  (flat top), 10 ns fall: `level` amps into a short. A resistor, not a charged line, so the pulse
  shape into the DUT is exactly the stated one (no line reflections).

`stress_source(...)` returns the fragment; every element and internal node carries a tag so several
sources can sit in one deck (one per DUT instance).
"""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from blockade.spice import fmt

# Source-model constants (JS-001 HBM network; 50 ohm TLP). These define the models, they are not limits.
HBM_C = 100e-12
HBM_R = 1.5e3
TLP_R = 50.0
MM_C = 200e-12
MM_L = 0.75e-6
RISE = 10e-9       # brief: 10 ns rise
WIDTH = 100e-9     # brief: 100 ns pulses (TLP flat top; HBM: tau = R*C = 150 ns)

MODELS = ("hbm", "tlp", "mm")

SPEC_PATH = Path(__file__).resolve().parents[1] / "spec" / "spec.toml"


@dataclass(frozen=True)
class Stress:
    """One stress event: model ('hbm' or 'tlp'), polarity (+1 / -1) and level
    (HBM: precharge volts; TLP: amps into a short)."""

    model: str
    polarity: int
    level: float
    delay: float = 10e-9   # flat zero before the edge, so every waveform starts from the DC state

    def __post_init__(self) -> None:
        if self.model not in MODELS:
            raise ValueError(f"stress model {self.model!r}: allowed {MODELS}")
        if self.polarity not in (1, -1):
            raise ValueError(f"stress polarity {self.polarity!r}: allowed +1 or -1")
        if not (self.level > 0 and math.isfinite(self.level)):
            raise ValueError(f"stress level {self.level!r}: must be a positive number")

    @property
    def tag(self) -> str:
        return f"{self.model}{'p' if self.polarity > 0 else 'n'}"

    @property
    def label(self) -> str:
        sign = "+" if self.polarity > 0 else "-"
        if self.model == "hbm":
            return f"HBM {sign}{self.level:g} V (100 pF, 1.5 kohm, 10 ns rise)"
        if self.model == "mm":
            return f"MM {sign}{self.level:g} V (200 pF, 0.75 uH, 10 ns rise)"
        return f"TLP {sign}{self.level:g} A (50 ohm, 10 ns rise, 100 ns)"

    @property
    def short_circuit_current(self) -> float:
        """Peak current of the source into a short, A (signed)."""
        if self.model == "hbm":
            amps = self.level / HBM_R
        elif self.model == "mm":
            amps = self.level / math.sqrt(MM_L / MM_C)
        else:
            amps = self.level
        return self.polarity * amps

    @property
    def duration(self) -> float:
        """Time after the edge start at which the stress is essentially over (HBM: 5 tau)."""
        if self.model == "hbm":
            return RISE + 5 * HBM_R * HBM_C
        if self.model == "mm":
            return RISE + 5 * 2 * math.pi * math.sqrt(MM_L * MM_C)
        return RISE + WIDTH + RISE

    def spice(self, node_plus: str, node_minus: str, tag: str | None = None) -> str:
        return stress_source(self.model, self.polarity, self.level, node_plus, node_minus,
                             tag=tag or self.tag, delay=self.delay)


def stress_source(model: str, polarity: int, level: float, node_plus: str, node_minus: str,
                  tag: str = "s", delay: float = 10e-9) -> str:
    """SPICE lines of a stress source driving node_plus against node_minus.

    model 'hbm' or 'mm': level = precharge voltage (V). model 'tlp': level = current into a short (A).
    polarity +1 drives node_plus positive. Elements are named VSTR_<tag>, CSTR_<tag>, RSTR_<tag>;
    the current delivered into node_plus is -i(VSTR_<tag>) (ngspice: i(V) flows + to - inside V).
    """
    Stress(model, polarity, level)  # validates
    s = float(polarity)
    src, mid = f"str_{tag}_src", f"str_{tag}_mid"
    if model == "hbm":
        v = s * level
        return "\n".join([
            f"* HBM {'+' if s > 0 else '-'}{level:g} V: step with {RISE * 1e9:g} ns rise into 100 pF + 1.5 kohm"
            " (= precharged 100 pF switched in)",
            f"VSTR_{tag} {src} {node_minus} PWL(0 0 {fmt(delay)} 0 {fmt(delay + RISE)} {fmt(v)})",
            f"CSTR_{tag} {src} {mid} {fmt(HBM_C)}",
            f"RSTR_{tag} {mid} {node_plus} {fmt(HBM_R)}",
            ""])
    if model == "mm":
        v = s * level
        return "\n".join([
            f"* MM {'+' if s > 0 else '-'}{level:g} V: step with {RISE * 1e9:g} ns rise into 200 pF + 0.75 uH"
            " (= precharged 200 pF switched in)",
            f"VSTR_{tag} {src} {node_minus} PWL(0 0 {fmt(delay)} 0 {fmt(delay + RISE)} {fmt(v)})",
            f"CSTR_{tag} {src} {mid} {fmt(MM_C)}",
            f"LSTR_{tag} {mid} {node_plus} {fmt(MM_L)}",
            ""])
    v = s * level * TLP_R
    return "\n".join([
        f"* TLP {'+' if s > 0 else '-'}{level:g} A into a short: {TLP_R:g} ohm source, open-circuit {v:g} V,"
        f" {RISE * 1e9:g} ns rise, {WIDTH * 1e9:g} ns wide",
        f"VSTR_{tag} {src} {node_minus} PULSE(0 {fmt(v)} {fmt(delay)} {fmt(RISE)} {fmt(RISE)} {fmt(WIDTH)} 1)",
        f"RSTR_{tag} {src} {node_plus} {fmt(TLP_R)}",
        ""])


def _spec_row(row_id: str, spec_path: Path | None = None) -> dict:
    with Path(spec_path or SPEC_PATH).open("rb") as fh:
        rows = tomllib.load(fh)["row"]
    for row in rows:
        if row["id"] == row_id:
            return row
    raise KeyError(f"spec row {row_id!r} not in {spec_path or SPEC_PATH}")


def stress_temperature(spec_path: Path | None = None) -> float:
    """The temperature the stress_level row names ('... 27 C ...')."""
    cond = _spec_row("stress_level", spec_path)["conditions"]
    m = re.search(r"(-?\d+(?:\.\d+)?)\s*C\b", cond)
    if not m:
        raise ValueError(f"spec row stress_level names no temperature: {cond!r}")
    return float(m.group(1))


def mm_level(spec_path: Path | None = None) -> float:
    """The ND-mode MM precharge voltage the stress_level row names ('MM 100 V')."""
    cond = _spec_row("stress_level", spec_path)["conditions"]
    m = re.search(r"MM\s+(\d+(?:\.\d+)?)\s*V", cond)
    if not m:
        raise ValueError(f"spec row stress_level names no MM level: {cond!r}")
    return float(m.group(1))


def spec_stresses(spec_path: Path | None = None) -> list[Stress]:
    """The four stress events at the spec's stress level: HBM and TLP, + and - polarity."""
    hbm_v = float(_spec_row("stress_level", spec_path)["hi"])
    tlp_a = hbm_v / HBM_R  # the row: "TLP 1.33 A" = the HBM peak into a short
    return [Stress("hbm", +1, hbm_v), Stress("hbm", -1, hbm_v),
            Stress("tlp", +1, tlp_a), Stress("tlp", -1, tlp_a)]
