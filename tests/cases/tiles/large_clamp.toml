# A larger 3.3 V clamp: 120 fingers of 50 um instead of 88 (more margin on the stress rows, more area).
name = "tile_large_clamp"

[clamp_3v3]
name = "clamp_3v3_large"
clamp_fingers = 120
