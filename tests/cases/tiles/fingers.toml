# Other finger counts: a 1.8 V clamp of 100 fingers of 44 um (the same 4400 um of width as 88 x 50 um) and
# a detector capacitor of 8 shorter fingers (the same gate area as 4 x 10 um: 8 x 5 um).
# (110 fingers of 40 um take the clamp's side-by-side floorplan, 252.8 um long: a 0.0631 mm2 tile, over the
# area row; 64 fingers of 40 um, 2560 um, failed the HBM stress row: 5.5 to 5.7 V on VDD.)
name = "tile_fingers"

[clamp_1v8]
name = "clamp_1v8_fingers"
clamp_fingers = 100
clamp_finger_w = 44.0
c_fingers = 8
c_w = 5.0
