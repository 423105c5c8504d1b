# expect: clamp_1v8.vdd_max
[clamp_1v8]
vdd_max = 3.6
