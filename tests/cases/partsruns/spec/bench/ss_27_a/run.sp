* made-up bench of tools/parts_runs.py: a divider of one part, its output printed
.include cells.spice
Xdut IN OUT 0 ldo_half
VIN IN 0 4
.control
op
let vo = v(OUT)
print vo
.endc
.end
