# expect: clamp_1v8.name
[clamp_1v8]
name = "clamp_3v3"
