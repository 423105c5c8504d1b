# expect: clamp_3v3.r_segments
[clamp_3v3]
r_segments = true
