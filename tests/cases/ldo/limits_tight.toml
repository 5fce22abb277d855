# the vout row with its lower limit just above the schematic's VOUT (1.7997 to 1.8001 V)
[[spec]]
name = "vout"
figure = "vout.vout_v"
min = 1.8002
max = 1.854
