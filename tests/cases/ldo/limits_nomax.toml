# the vout row without its upper limit
[[spec]]
name = "vout"
figure = "vout.vout_v"
min = 1.746
