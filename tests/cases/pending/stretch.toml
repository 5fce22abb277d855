# A configuration with one binding and one stretch row, no bench: the stretch
# row must be on the pending list.
kind = "analog"
kit = "sky130"
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 10
stretch = true
[[fault]]
name = "cut"
patch = "tests/faults/none.patch"
fails = "drc"
