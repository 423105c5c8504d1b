"""Parameters of the calibration block: the auto-zeroed comparator (3.3 V domain, g5v0d10v5, MIM
capacitors, thin-oxide switches), its down-shifter to the 1.8 V domain, and the timing of the
co-simulated controller (calib_ctrl.v)."""
from __future__ import annotations

from dataclasses import dataclass

from blockade.params import ParamError, param

GRID = 0.005  # manufacturing grid, um: libs.tech/magic/sky130A.tech "gridlimit"


@dataclass(frozen=True)
class CalibrationParams:
    """Comparator (blockade.calibration.comparator): input capacitors CA (INP side) and CB (INN side)
    whose top plates the switches put on INP (VREF) or INN (the external reference), two
    resistor-loaded PMOS gain stages and a PMOS-input decision OTA, each behind coupling capacitors
    whose inner nodes the auto-zero switches tie to INN; then a 3.3 V inverter, the down-shifter (a
    thick-oxide inverter on the 1.8 V rails) and a 1.8 V inverter. OUT (1.8 V) is high when the
    compared input is above INN. Hand analysis section 4.1 derives the sizes."""

    name: str = param("cal_comparator", doc="cell name of the comparator + down-shifter")
    # Bias: a diode PMOS (bias unit) into a res_xhigh_po_0p35 string to VSS2; every tail and the
    # loads scale with it, so the stages' output level I * R tracks the bias resistor.
    bias_r_l: float = param(20.0, lo=2.0, hi=100.0, grid=GRID, unit="um")
    bias_r_n: int = param(4, lo=1, hi=40)
    bias_w: float = param(2.0, lo=0.42, hi=50.0, grid=GRID, unit="um", doc="bias PMOS unit width")
    bias_l: float = param(2.0, lo=0.5, hi=20.0, grid=GRID, unit="um")
    # Each gain stage's tail and loads: 2 bias units (2.9 uA each at tt) into 28 um of xhigh_po per
    # side (230 kOhm, I R = 0.67 V): the stages' outputs settle in R x C = 230 kOhm x (35 fF wiring +
    # the 128 fF coupling capacitor), under 40 ns, against 10 us phases.
    # Raising the current k-fold with R / k (4 units into 14 um, 8 into 7 um) did not move the
    # extracted offset at ss -40 C (-0.86, -1.05 mV): that was an oscillation, not slow settling
    # (see rst_w). Comparator current (AZ high): 29 uA at tt, 23 uA at ss -40 C, 36 uA at ff 125 C.
    tail_m: int = param(2, lo=1, hi=8, doc="tail of each gain stage = tail_m bias units")
    ota_m: int = param(2, lo=2, hi=16, doc="tail of the OTA = ota_m bias units (even: the second stage's source "
                       "is half of it)")
    # MIM capacitors, one unit each, w along x: they lie over the devices of a column (layout.plan),
    # as wide as its devices. Input capacitors: kT/C and the switches' charge set their area (hand
    # analysis 4.2; 40 seeds: 484 um2 with 144 um2 coupling capacitors gave 0.18 mV 3 sigma, 256 um2
    # with 64 um2 0.32-0.34 mV).
    cin_w: float = param(14.2, lo=2.0, hi=30.0, grid=GRID, unit="um")
    cin_l: float = param(18.0, lo=2.0, hi=30.0, grid=GRID, unit="um")
    # Coupling capacitors between the stages.
    cc_w: float = param(6.8, lo=2.0, hi=30.0, grid=GRID, unit="um")
    cc_l: float = param(9.4, lo=2.0, hi=30.0, grid=GRID, unit="um")
    # Gain stages (three alike but for the last pair's size; 4 fingers: 5.5 um tall instead of 8 with 2,
    # the mismatch 3 sigma 0.54 mV instead of 0.46, 40 seeds): PMOS pair, xhigh_po loads (pre_r_n segments of pre_r_l um) to VSS2.
    pre_w: float = param(10.0, lo=0.42, hi=50.0, grid=GRID, unit="um")
    pre_l: float = param(0.5, lo=0.5, hi=10.0, grid=GRID, unit="um")
    pre_nf: int = param(4, lo=1, hi=16)
    pre_r_l: float = param(28.0, lo=2.0, hi=100.0, grid=GRID, unit="um")
    pre_r_n: int = param(1, lo=1, hi=20)
    # The third stage's pair: its offset is not stored (it feeds the OTA directly), only divided by
    # the first two stages' gain (40 seeds: 40/2 um and 10/1 um pairs, with pre 20 and 10 um, gave
    # the same 3 sigma within the seeds' spread, 0.34 and 0.32 mV).
    last_w: float = param(10.0, lo=0.42, hi=100.0, grid=GRID, unit="um")
    last_l: float = param(1.0, lo=0.5, hi=10.0, grid=GRID, unit="um")
    last_nf: int = param(4, lo=1, hi=16)
    # Decision OTA: PMOS pair, NMOS mirror; then an NMOS common source of the mirror's W/L at half the
    # OTA's tail current (PMOS source of ota_m / 2 units): it trips where the OTA is balanced.
    ota_w: float = param(4.0, lo=0.42, hi=50.0, grid=GRID, unit="um")
    ota_l: float = param(1.0, lo=0.5, hi=10.0, grid=GRID, unit="um")
    load_w: float = param(2.0, lo=0.42, hi=50.0, grid=GRID, unit="um")
    load_l: float = param(2.0, lo=0.5, hi=10.0, grid=GRID, unit="um")
    # OTA reset (thick NMOS, gate on SAN): holds the OTA's output low unless the comparator compares.
    # Left free while the chain's input is zero, a balanced OTA and common source sit at full gain:
    # 1 fF from their output to a stage output closed a loop that oscillated through the auto-zero
    # switches (extracted view, ss -40 C: +-30 mV on the third stage's outputs, a 1 mV offset left at
    # the end of the phase); gated by AZ alone, the loop through the shared bias PB (2.7 fF from O1)
    # still oscillated at 11 MHz in HOLD's second half (extracted closed loop, tt).
    rst_w: float = param(1.0, lo=0.42, hi=10.0, grid=GRID, unit="um")
    rst_l: float = param(0.5, lo=0.5, hi=4.0, grid=GRID, unit="um")
    # Switches (pfet_01v8, body VDD1): they pass 1.1-1.3 V with the gate at VSS1.
    sw_w: float = param(0.42, lo=0.42, hi=5.0, grid=GRID, unit="um")
    sw_l: float = param(0.15, lo=0.15, hi=2.0, grid=GRID, unit="um")
    # Phase logic (1.8 V inverters and NAND gates).
    logic_wn: float = param(0.42, lo=0.42, hi=5.0, grid=GRID, unit="um")
    logic_wp: float = param(0.84, lo=0.42, hi=5.0, grid=GRID, unit="um")
    logic_l: float = param(0.15, lo=0.15, hi=2.0, grid=GRID, unit="um")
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
                                doc="one decision per clock: the code settles for a period, the comparison takes its second half")
    start_delay_cycles: int = param(3, lo=2, hi=1000,
                                    doc="clock periods from t=0 to start (bandgap settles from its op point)")
    code_up_raises: bool = param(True, doc="pol input of calib_ctrl: a higher code raises VREF")
    mc_runs: int = param(40, lo=2, hi=200, doc="fixed seeds 1..mc_runs of the comparator offset MC")

    def check(self, path: str = "") -> None:
        where = f"{path}." if path else ""
        if self.pre_w / self.pre_nf < 0.42 - 1e-9:
            raise ParamError(f"{where}pre_w / pre_nf = {self.pre_w / self.pre_nf:g} um: a finger must be at least "
                             f"0.42 um wide; lower pre_nf or raise pre_w")
        if self.last_w / self.last_nf < 0.42 - 1e-9:
            raise ParamError(f"{where}last_w / last_nf = {self.last_w / self.last_nf:g} um: a finger must be at "
                             "least 0.42 um wide; lower last_nf or raise last_w")
        if self.cc_w * self.cc_l > self.cin_w * self.cin_l:
            raise ParamError(f"{where}cc_w x cc_l = {self.cc_w * self.cc_l:g} um2: at most cin_w x cin_l = "
                             f"{self.cin_w * self.cin_l:g} um2 (the coupling "
                             "capacitors must not outweigh the input ones)")
