# expect: clamp_3v3: unknown key(s) finger
[clamp_3v3]
finger = 3
