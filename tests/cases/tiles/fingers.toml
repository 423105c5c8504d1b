# Other finger counts: a 1.8 V clamp of 110 shorter fingers (40 um: the same 4400 um of width as
# 88 x 50 um) and a detector capacitor of 2 longer fingers (the same gate area as 4 x 10 um: 2 x 20 um).
# (64 fingers of 40 um, 2560 um, failed the HBM stress row: 5.5 to 5.7 V on VDD; docs/paramsets.md.)
name = "tile_fingers"

[clamp_1v8]
name = "clamp_1v8_fingers"
clamp_fingers = 110
clamp_finger_w = 40.0
c_fingers = 2
c_w = 20.0
