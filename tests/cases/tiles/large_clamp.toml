# A larger 1.8 V clamp: 120 fingers of 42.5 um instead of 104 (more margin on the stress rows, more area;
# the longer strip still lies across the trim interface and the bandgap).
# (A 3.3 V clamp of 120 fingers, folded, is 108.6 um wide: a 0.0634 mm2 tile, over the area row.)
name = "tile_large_clamp"

[clamp_1v8]
name = "clamp_1v8_large"
clamp_fingers = 120
