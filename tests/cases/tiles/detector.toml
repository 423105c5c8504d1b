# Another detector at the same RC: half the resistor (4 segments) and twice the MOS capacitor
# (8 fingers), on both clamps.
name = "tile_detector"

[clamp_3v3]
name = "clamp_3v3_det"
r_segments = 4
c_fingers = 8

[clamp_1v8]
name = "clamp_1v8_det"
vdd_max = 1.98
r_segments = 4
c_fingers = 8
