# The same stretch row with its bench declared: nothing is missing.
kind = "analog"
kit = "sky130"
[[bench]]
name = "noise"
deck = "benches/noise.sp"
[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 10
stretch = true
