
# CACE Summary for ldo

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Dropout              | ngspice              | dropout              |               ​ |          ​ |            ​ |          ​ |       300 mV | 180.635 mV |   Fail ❌    |
| Line regulation      | ngspice              | line_reg             |               ​ |          ​ |            ​ |          ​ |      10 mV/V | 0.115 mV/V |   Pass ✅    |
