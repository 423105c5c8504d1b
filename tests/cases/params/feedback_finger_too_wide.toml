# expect: clamp_3v3.fault_fb_wn, fault_fb_wp = 0.42, 400 um
[clamp_3v3]
fault_feedback = true
fault_fb_wn = 0.42
fault_fb_wp = 400.0
