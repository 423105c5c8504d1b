# More detector segments: the 1.8 V clamp's resistor as 12 x 30 um (the same 360 um, so the same
# R and tau, hand analysis 2.1), and a 3.3 V clamp with a longer resistor, 10 x 45 um (R x 1.25), and
# 6 capacitor fingers of 10 x 6.5 um (390 um2 against 340: C x 1.15): tau about 2.7 x 1.43 = 3.9 us,
# inside the 1.5-5 us window of 2.1.
name = "case_clamp_segmented"

[clamp_3v3]
name = "clamp_3v3"
r_segments = 10
c_fingers = 6
c_l = 6.5

[clamp_1v8]
name = "clamp_1v8"
vdd_max = 1.98
r_segments = 12
r_segment_length = 30.0
