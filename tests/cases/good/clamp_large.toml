# A larger 3.3 V clamp: 120 fingers x 50 um (6000 um, +36 % current capability against the default
# 88), the detector and chain unchanged. Expected: rail lower under stress, leakage about 120/88 of the
# default's (hand analysis 2.4: 57 nA x 1.36 = 78 nA at the fast-NMOS corner, 85 C, under 100 nA).
name = "case_clamp_large"

[clamp_3v3]
name = "clamp_3v3"
clamp_fingers = 120
