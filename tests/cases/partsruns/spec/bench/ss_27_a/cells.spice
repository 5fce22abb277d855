* made-up cells: the schematic of ldo_half halves its input
.subckt ldo_half A Y
+ G
R1 A Y 1k
R2 Y G 1k
.ends
.subckt other P Q
R1 P Q 1k
.ends
