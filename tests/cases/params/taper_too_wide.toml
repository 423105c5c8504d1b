# expect: inv_taper
[clamp_3v3]
inv_wp = 50.0
inv_taper = 8
inv_stages = 5
