# expect: clamp_3v3: must be a table
clamp_3v3 = 3
