# A stretch area row of a cell whose layout file exists: nothing is missing.
kind = "analog"
kit = "sky130"
[[cell]]
name = "blk"
layout = "tests/cases/pending/area_built.toml"
[[spec]]
name = "area"
figure = "blk.area_um2"
max = 100
stretch = true
