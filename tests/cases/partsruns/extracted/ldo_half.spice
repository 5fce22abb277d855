* made-up extraction of ldo_half: 1 kohm of wiring added in its upper arm
.subckt ldo_half A Y G
R1 A n1 1k
Rw n1 Y 1k
R2 Y G 1k
.ends
