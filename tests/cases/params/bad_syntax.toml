# expect: not valid TOML
[clamp_3v3
r_segments = 3
