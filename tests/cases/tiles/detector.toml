# Another detector: the same 0.35 um xhigh_po resistor of 360 um (the same squares) drawn as 12 segments of
# 30 um instead of 8 of 45 um, on both clamps: a lower serpentine, wider detectors.
# (The 0.69 um resistor at twice the length, 8 x 90 um, made the folded 3.3 V clamp 144.7 um tall: a
# 0.0857 mm2 tile, over the area row; half the resistor with twice the capacitor, the same RC, failed EFT
# recovery at ss/-40C in the extracted view: 29.9 us.)
name = "tile_detector"

[clamp_3v3]
name = "clamp_3v3_det"
r_segments = 12
r_segment_length = 30.0

[clamp_1v8]
name = "clamp_1v8_det"
r_segments = 12
r_segment_length = 30.0
