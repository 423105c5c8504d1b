# expect: clamp_3v3.clamp_rows
[clamp_3v3]
clamp_fingers = 90
clamp_rows = 2
