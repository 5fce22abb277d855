# A stretch area row of a cell whose layout file does not exist: the row must be pending.
kind = "analog"
kit = "sky130"
[[cell]]
name = "blk"
layout = "tests/cases/pending/no_such.mag"
[[spec]]
name = "area"
figure = "blk.area_um2"
max = 100
stretch = true
