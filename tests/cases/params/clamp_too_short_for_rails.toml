# expect: clamp_3v3.clamp_finger_w = 19.0: the clamp's VDD plate
[clamp_3v3]
clamp_finger_w = 19.0
