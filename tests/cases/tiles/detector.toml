# Another detector: the resistor in the 0.69 um wide xhigh_po (twice as wide, twice as long: 8 x 90 um,
# the same number of squares as 8 x 45 um at 0.35 um) on both clamps, the capacitor unchanged.
# (Half the resistor with twice the capacitor, the same RC, failed EFT recovery at ss/-40C in the
# extracted view: 29.9 us; docs/paramsets.md.)
name = "tile_detector"

[clamp_3v3]
name = "clamp_3v3_det"
r_width = 0.69
r_segment_length = 90.0

[clamp_1v8]
name = "clamp_1v8_det"
r_width = 0.69
r_segment_length = 90.0
