# expect: clamp_3v3.clamp_fingers
[clamp_3v3]
clamp_fingers = "forty"
