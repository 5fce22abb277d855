# cace datasheet of ldo on the schematic

| Dropout | ngspice | dropout | x | x | x | x | 300 mV | 145 mV | Pass |
