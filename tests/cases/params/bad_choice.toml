# expect: clamp_3v3.r_width
[clamp_3v3]
r_width = 0.5
