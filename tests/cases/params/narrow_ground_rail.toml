# expect: ground_rail_w = 10.0 um: too narrow
ground_rail_w = 10.0
