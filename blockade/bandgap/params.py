"""Parameters of the trimmable bandgap (current-mode, Banba-type core with a 5-bit resistor-tap trim).

Every size of the block is a field here; defaults come from the hand analysis of the block
(docs/hand-analysis.md section 4) checked by simulation. Resistors are res_xhigh_po unit segments of
one width; MOS devices are thick-oxide g5v0d10v5 drawn as fingers of one unit each.
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade.params import ParamError, param

GRID = 0.005  # manufacturing grid, um: libs.tech/magic/sky130A.tech "gridlimit"
CODES = 32    # 5-bit trim
HEAD_CLEAR = 2.7  # um: two resistor heads (2.16 um) plus a met1 link column apart, see check()


@dataclass(frozen=True)
class BandgapParams:
    """Core: Q1 (1 PNP) and Q2 (pnp_n PNPs) each fed by a PMOS mirror branch; R1 (PTAT) in series with
    Q2; R3 from each PNP node to VSS (CTAT current). An amplifier (PMOS pair, NMOS mirror load) drives
    an NMOS (MX) that sinks the current of a diode-connected PMOS (MD); the core PMOS mirror MD, so the
    mirror gate is referred to VDD. The output PMOS (MO) drives the trim ladder to VSS; VREF is the
    ladder tap selected by a 5-bit NMOS switch tree. Start-up: a weak PMOS pulls a sense node ST high; ST
    turns on an NMOS source follower that charges the amplifier output NG (so MX and the mirrors turn on). An NMOS with its gate on the ladder top (about 1.3 V
    when the core runs, at most about 1.05 Vbe in the state where the PNPs carry no current) releases it.
    """

    name: str = param("bandgap", doc="cell name")
    # PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40): Q1 is one device, Q2 is pnp_n devices in parallel.
    pnp_n: int = param(24, choices=(8, 24), doc="emitter-area ratio N (common-centroid 3x3 or 5x5 array)")
    # Resistors: res_xhigh_po of width r_w, as series unit segments.
    r_w: float = param(1.41, choices=(0.35, 0.69, 1.41), unit="um")
    r1_l: float = param(28.4, lo=1.0, hi=100.0, grid=GRID, unit="um", doc="R1 (PTAT) segment length")
    r1_n: int = param(4, lo=1, hi=40, doc="R1 (PTAT) segments in series, per string")
    r1_par: int = param(2, lo=1, hi=4, doc="R1 strings in parallel")
    r3_l: float = param(38.0, lo=1.0, hi=100.0, grid=GRID, unit="um", doc="R3 (CTAT) segment length")
    r3_n: int = param(10, lo=1, hi=80, doc="R3 (CTAT) segments in series, each of the two")
    rout_l: float = param(38.0, lo=1.0, hi=100.0, grid=GRID, unit="um", doc="output resistor segment below tap 0")
    rout_n: int = param(9, lo=1, hi=120, doc="output resistor segments below tap 0")
    rout_extra_l: float = param(2.4, lo=0.0, hi=100.0, grid=GRID, unit="um",
                                doc="one more segment below tap 0 to set VREF at the mid code (0 = none)")
    # Trim ladder: 31 steps between the 32 taps, each trim_coarse_l long (0.420 % of 1.2 V in the
    # schematic, 0.437 % in the R+C extracted view, under the 0.44 % trim_step limit; 31 steps span 13 %). Optionally steps trim_fine_first .. +trim_fine_n-1 are
    # trim_fine_l long (finer steps where the untrimmed parts land); none by default.
    trim_fine_l: float = param(1.1, lo=0.5, hi=20.0, grid=GRID, unit="um")
    trim_coarse_l: float = param(1.53, lo=0.5, hi=20.0, grid=GRID, unit="um")
    trim_fine_first: int = param(10, lo=0, hi=30)
    trim_fine_n: int = param(0, lo=0, hi=31)
    # Thick-oxide PMOS unit of the mirrors (MD, M1, M2, MO, amplifier tail): p_series devices of p_w/p_l
    # in series. Default 1.5/20 + 1.5/20 (1.5/40): strong inversion (gm/Id about 2.4 /V against 4.6 of a
    # 4/20 unit), so a threshold mismatch makes about half the current error; the mirror's errors tilt
    # VREF(T) (docs/hand-analysis.md section 4, TC over the Monte Carlo runs).
    p_w: float = param(1.5, lo=0.42, hi=50.0, grid=GRID, unit="um")
    p_l: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    p_series: int = param(2, lo=1, hi=4, doc="units in series in each mirror device (longer effective L)")
    m_core: int = param(4, lo=1, hi=32, doc="parallel units in MD, M1 and M2 each")
    m_out: int = param(4, lo=1, hi=32, doc="units in the output PMOS MO")
    m_tail: int = param(2, lo=1, hi=32, doc="units in the amplifier tail PMOS")
    # Amplifier: PMOS input pair and NMOS mirror load.
    amp_in_w: float = param(40.0, lo=0.42, hi=400.0, grid=GRID, unit="um")
    amp_in_l: float = param(10.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    amp_in_nf: int = param(2, lo=1, hi=20)
    amp_load_w: float = param(4.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    amp_load_l: float = param(10.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    amp_load_nf: int = param(1, lo=1, hi=20)
    # Second stage NMOS MX (sinks MD's current).
    mx_w: float = param(6.4, lo=0.42, hi=50.0, grid=GRID, unit="um")
    mx_l: float = param(4.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    # Compensation: MIM capacitors (cap_mim_m3_1, over the devices in layout) from NG to VSS; NG is the
    # dominant pole (docs/hand-analysis.md section 4: loop gain, unity-gain frequency and phase margin).
    cc_w: float = param(30.0, lo=2.0, hi=30.0, grid=GRID, unit="um")
    cc_l: float = param(30.0, lo=2.0, hi=30.0, grid=GRID, unit="um")
    cc_n: int = param(6, lo=1, hi=64, doc="MIM units in parallel")
    # Start-up: weak PMOS pull-up MSW (gate VSS), sense NMOS MSS (gate VTOP), kick NMOS MSK (ST -> NG).
    su_pull_w: float = param(0.42, lo=0.42, hi=10.0, grid=GRID, unit="um")
    su_pull_l: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    su_pull_n: int = param(4, lo=1, hi=8, doc="MSW devices in series (gates on VSS)")
    su_sense_w: float = param(4.0, lo=0.42, hi=10.0, grid=GRID, unit="um")
    su_sense_l: float = param(1.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    su_kick_w: float = param(0.42, lo=0.42, hi=20.0, grid=GRID, unit="um")
    su_kick_l: float = param(20.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    # Trim switch tree and input inverters.
    sw_w: float = param(1.0, lo=0.42, hi=10.0, grid=GRID, unit="um")
    sw_l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um")
    inv_wn: float = param(1.0, lo=0.42, hi=10.0, grid=GRID, unit="um")
    inv_wp: float = param(2.0, lo=0.42, hi=10.0, grid=GRID, unit="um")
    inv_l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um")
    # Nominal code: the code that gives 1.200 V on the typical part (what the design aims at).
    mid_code: int = param(16, lo=0, hi=31)

    def check(self, path: str = "") -> None:
        where = f"{path}." if path else ""
        if self.trim_fine_first + self.trim_fine_n > CODES - 1:
            raise ParamError(f"{where}trim_fine_first + trim_fine_n = {self.trim_fine_first + self.trim_fine_n}: "
                             f"the fine steps must lie within the {CODES - 1} ladder steps; allowed: at most {CODES - 1}")
        for name, w, n in (("amp_in_w / amp_in_nf", self.amp_in_w, self.amp_in_nf),
                           ("amp_load_w / amp_load_nf", self.amp_load_w, self.amp_load_nf),
                           ("inv_wn / 2", self.inv_wn, 2), ("inv_wp / 2", self.inv_wp, 2)):
            if w / n < 0.42:
                raise ParamError(f"{where}{name} = {w / n:g} um: a finger (an island of the layout) must be at "
                                 "least 0.42 um wide")
        # The core resistor array shares head columns between strings of one length; strings of other
        # lengths need their heads clear of those columns (layout.resistor.unit_array).
        lengths = {"r1_l": self.r1_l, "r3_l": self.r3_l, "rout_l": self.rout_l}
        for a, la in lengths.items():
            for b, lb in lengths.items():
                if a < b and 0 < abs(la - lb) < HEAD_CLEAR:
                    raise ParamError(f"{where}{a} = {la:g} um, {b} = {lb:g} um: equal, or at least {HEAD_CLEAR} um "
                                     "apart (the array's head columns would overlap)")

    def step_lengths(self) -> list[float]:
        """Length of each of the 31 ladder steps (between tap k and tap k+1), um."""
        lo, hi = self.trim_fine_first, self.trim_fine_first + self.trim_fine_n
        return [self.trim_fine_l if lo <= k < hi else self.trim_coarse_l for k in range(CODES - 1)]

    def with_(self, **kw) -> "BandgapParams":
        import dataclasses
        obj = dataclasses.replace(self, **kw)
        obj.check()
        return obj
