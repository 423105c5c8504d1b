"""Trim and calibration controller: calib_ctrl.v (Verilog, 1.8 V domain), the transistor-level
comparator with its down-shifter (comparator.py), the d_cosim co-simulation (cosim.py) and the
benches of rows comparator_offset and cal_lands (benches.py)."""
