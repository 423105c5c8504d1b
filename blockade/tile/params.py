"""Parameters of the whole tile: one table per block instance, and the tile's own power rails."""
from __future__ import annotations

from dataclasses import dataclass, field

from blockade.bandgap.params import CODES, BandgapParams
from blockade.calibration.params import CalibrationParams
from blockade.clamp.params import ClampParams, default_1v8
from blockade.params import ParamError, param
from blockade.trim_if.params import TrimIfParams

TRIM_BITS = CODES.bit_length() - 1   # the bandgap's ladder has 2**bits taps


@dataclass(frozen=True)
class TileParams:
    name: str = param("blockade_tile", doc="top cell name")
    clamp_3v3: ClampParams = field(default_factory=ClampParams)
    clamp_1v8: ClampParams = field(default_factory=default_1v8)
    trim_if: TrimIfParams = field(default_factory=TrimIfParams)
    bandgap: BandgapParams = field(default_factory=BandgapParams)
    calibration: CalibrationParams = field(default_factory=CalibrationParams)
    # Widths of the met5 supply rails beyond the clamps (over the clamps they are met4+met5 sized for the
    # full stress current). 0 sizes each rail for its stress current (blockade.tile.power); a width
    # below that is rejected, not drawn.
    ground_rail_w: float = param(0.0, lo=0.0, hi=60.0, grid=0.01, unit="um",
                                 doc="VSSA/VSSD rails: they carry the full stress current to the ground diodes")
    supply_rail_w: float = param(0.0, lo=0.0, hi=60.0, grid=0.01, unit="um", doc="VDDA/VDDD rails")

    def check(self, path: str = "") -> None:
        from blockade.tile import power

        owners: dict[str, str] = {}
        for fld in ("name", "clamp_3v3", "clamp_1v8", "trim_if", "bandgap", "calibration"):
            where = fld if fld == "name" else f"{fld}.name"
            cell = self.name if fld == "name" else getattr(self, fld).name
            if cell in owners:
                raise ParamError(f"{where} = {cell!r}: already the name of {owners[cell]}; every block "
                                 "instance and the tile need a cell name of their own")
            owners[cell] = where
        if self.clamp_1v8.vdd_max > 2.2:
            raise ParamError(f"clamp_1v8.vdd_max = {self.clamp_1v8.vdd_max}: the 1.8 V domain's clamp must be "
                             "sized for the 1.8 V range; allowed: 1.6 to 2.2 V")
        if self.clamp_3v3.vdd_max < 3.0:
            raise ParamError(f"clamp_3v3.vdd_max = {self.clamp_3v3.vdd_max}: allowed: 3.0 to 3.6 V")
        if self.trim_if.channels != TRIM_BITS:
            raise ParamError(f"trim_if.channels = {self.trim_if.channels}: the bandgap's trim ladder takes "
                             f"{TRIM_BITS} bits; allowed: {TRIM_BITS}")
        for fld, kind in (("ground_rail_w", "ground"), ("supply_rail_w", "supply")):
            w, need = getattr(self, fld), power.rail_width_needed(kind)
            if w and w < need:
                raise ParamError(f"{fld} = {w} um: too narrow for the {kind} rail's stress current "
                                 f"({power.RAIL_CURRENT[kind]:.2f} A); allowed: 0 (sized automatically) or "
                                 f"{need:.3f} to 60 um")
