magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 2100 1100
<< metal1 >>
rect 0 0 2000 60
rect 0 900 2000 1000
<< labels >>
port 1 nsew
rlabel metal1 1940 900 2000 1000 0 B
port 2 nsew
rlabel metal1 1000 0 1060 60 0 inner
<< end >>
