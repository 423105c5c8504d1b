# Other finger counts: a 1.8 V clamp of 64 shorter fingers (40 um) and a detector capacitor of 2 longer
# fingers (same gate area as 4 x 10 um: 2 x 20 um).
name = "tile_fingers"

[clamp_1v8]
name = "clamp_1v8_fingers"
vdd_max = 1.98
clamp_fingers = 64
clamp_finger_w = 40.0
c_fingers = 2
c_w = 20.0
