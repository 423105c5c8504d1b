"""Parameters of the whole tile: one table per block instance."""
from __future__ import annotations

from dataclasses import dataclass, field

from blockade.clamp.params import ClampParams, default_1v8
from blockade.params import ParamError, param


@dataclass(frozen=True)
class TileParams:
    name: str = param("blockade_tile", doc="top cell name")
    clamp_3v3: ClampParams = field(default_factory=ClampParams)
    clamp_1v8: ClampParams = field(default_factory=default_1v8)

    def check(self, path: str = "") -> None:
        if self.clamp_3v3.name == self.clamp_1v8.name:
            raise ParamError(f"clamp_1v8.name = {self.clamp_1v8.name!r}: must differ from clamp_3v3.name")
        if self.clamp_1v8.vdd_max > 2.2:
            raise ParamError(f"clamp_1v8.vdd_max = {self.clamp_1v8.vdd_max}: the 1.8 V domain's clamp must be "
                             "sized for the 1.8 V range; allowed: 1.6 to 2.2 V")
        if self.clamp_3v3.vdd_max < 3.0:
            raise ParamError(f"clamp_3v3.vdd_max = {self.clamp_3v3.vdd_max}: allowed: 3.0 to 3.6 V")
