"""Parameters of the calibration block: the comparator (3.3 V domain, g5v0d10v5), its down-shifter
to the 1.8 V domain, and the timing of the co-simulated controller (calib_ctrl.v)."""
from __future__ import annotations

from dataclasses import dataclass

from blockade.params import ParamError, param

GRID = 0.005  # manufacturing grid, um: libs.tech/magic/sky130A.tech "gridlimit"


@dataclass(frozen=True)
class CalibrationParams:
    """Comparator: xhigh_po bias resistor into a diode PMOS (bias unit), PMOS tail (tail_m units),
    PMOS input pair (INP = VREF, INN = external reference), NMOS mirror load, NMOS common-source
    second stage with a PMOS source of src_m bias units, one 3.3 V inverter. Down-shifter: a
    thick-oxide inverter on the 1.8 V rails (its gate takes the 3.3 V swing), then a 1.8 V
    thin-oxide inverter. OUT (1.8 V) is high when INP > INN."""

    name: str = param("cal_comparator", doc="cell name of the comparator + down-shifter")
    # Bias: res_xhigh_po_0p35 segments in series from the diode PMOS gate to VSS2.
    bias_r_l: float = param(20.0, lo=2.0, hi=100.0, grid=GRID, unit="um")
    bias_r_n: int = param(4, lo=1, hi=40)
    bias_w: float = param(2.0, lo=0.42, hi=50.0, grid=GRID, unit="um", doc="bias PMOS unit width")
    bias_l: float = param(2.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    tail_m: int = param(2, lo=1, hi=16, doc="tail PMOS = tail_m bias units")
    src_m: int = param(1, lo=1, hi=16, doc="second-stage PMOS source = src_m bias units")
    # Input pair (PMOS), total width split in pair_nf fingers (the INP side in two halves, see
    # comparator.py). Sized for offset, measured by benches.run_offset (40 seeds, 3 sigma): pair
    # 240 um / load 32 um gave 1.12 mV, pair 400 um 0.94 mV, load 64 um 1.08 mV, pair 480 um + load
    # 96 um 0.80 mV, pair 560 um + load 96 um 0.77 mV. The pair dominates; L stays within the model
    # bins (L <= 20 um). With the matched second stage below: 0.80 mV at 480 um; but the same 480 um
    # pair extracted from the layout (48 one-finger devices, other random draws) gave 0.99 mV: 40
    # seeds estimate sigma to about +-11 %, so the pair is sized for 0.70 mV (720 um), not 0.8.
    pair_w: float = param(720.0, lo=0.42, hi=800.0, grid=GRID, unit="um")
    pair_l: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    pair_nf: int = param(36, lo=2, hi=40)
    # Fingers of the INP side on the held node SA (MP1A); the rest (MP1B) on INP. With a 24-finger
    # pair, 12 put the nearer-code threshold at 0.68 of the bracket (SA dragged by the step), 17 at
    # 0.44, 16 at 0.48..0.51 (benches.run_midpoint, tt/ff/ss, mean of both bracket orders); with 36
    # fingers, 24 (the same two thirds) at 0.475..0.49 (tt, ss).
    hold_fingers: int = param(24, lo=1, hi=39)
    # Track-and-hold switch (pfet_01v8, gate on HOLD): small, so its charge injection into SA is small.
    sw_w: float = param(0.42, lo=0.42, hi=5.0, grid=GRID, unit="um")
    sw_l: float = param(0.15, lo=0.15, hi=2.0, grid=GRID, unit="um")
    # NMOS mirror load.
    load_w: float = param(96.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    load_l: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    load_nf: int = param(12, lo=1, hi=20)
    # Second stage NMOS: the load's W/L (4.8) at the load's current (src_m = tail_m / 2 units), so
    # that N2 = N1 at the trip point and the comparator has no systematic offset (16/16 um gave a
    # mean offset of 0.55 mV over the 40 seeds, 19.2/4 um 0.02 mV). Short and small, because its gate
    # loads N2, the first stage's high-impedance output: 96/20 um (same mean) made a decision at 5 mV
    # overdrive take longer than the 20 us clock period after a long stay on the other side.
    cs_w: float = param(19.2, lo=0.42, hi=100.0, grid=GRID, unit="um")
    cs_l: float = param(4.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    cs_nf: int = param(2, lo=1, hi=20)
    # 3.3 V inverter (thick oxide).
    inv_wn: float = param(1.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    inv_wp: float = param(2.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    inv_l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um")
    # Down-shifter: thick-oxide inverter on VDD1/VSS1.
    ls_wn: float = param(1.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    ls_wp: float = param(3.0, lo=0.42, hi=20.0, grid=GRID, unit="um")
    ls_l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um")
    # 1.8 V output inverter (thin oxide, nfet_01v8/pfet_01v8).
    buf_wn: float = param(0.42, lo=0.42, hi=10.0, grid=GRID, unit="um")
    buf_wp: float = param(1.0, lo=0.42, hi=10.0, grid=GRID, unit="um")
    buf_l: float = param(0.15, lo=0.15, hi=2.0, grid=GRID, unit="um")
    # Controller timing and set-up (co-simulation).
    clock_period: float = param(20e-6, lo=1e-7, hi=1e-4, unit="s",
                                doc="one decision per clock: the analog settling time is one period (10 us left the bandgap tap "
                                "unsettled: start codes 0 and 31 landed one code apart)")
    start_delay_cycles: int = param(3, lo=2, hi=1000,
                                    doc="clock periods from t=0 to start (bandgap settles from its op point)")
    code_up_raises: bool = param(True, doc="pol input of calib_ctrl: a higher code raises VREF")
    mc_runs: int = param(40, lo=2, hi=200, doc="fixed seeds 1..mc_runs of the comparator offset MC")

    def check(self, path: str = "") -> None:
        where = f"{path}." if path else ""
        if not 1 <= self.hold_fingers < self.pair_nf:
            raise ParamError(f"{where}hold_fingers = {self.hold_fingers}: allowed 1 to pair_nf - 1 = {self.pair_nf - 1}")
        for f in ("pair", "load", "cs"):
            w, nf = getattr(self, f"{f}_w"), getattr(self, f"{f}_nf")
            if w / nf < 0.42 - 1e-9:
                raise ParamError(f"{where}{f}_w / {f}_nf = {w / nf:g} um: a finger must be at least 0.42 um "
                                 f"wide; lower {f}_nf or raise {f}_w")
