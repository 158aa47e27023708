include = "limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "margin"
figure = "op.sat_margin_min_code4"
stretch = true
unit = "V"
about = "least saturation margin, code 4"
