# expect: clamp_1v8.clamp_finger_w
[clamp_1v8]
clamp_finger_w = 20.003
