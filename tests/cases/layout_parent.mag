magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal2 >>
rect -200 0 -100 60
use layout_child  xa
timestamp 1700000000
transform 1 0 1000 0 -1 2000
box 0 0 100 50
<< labels >>
rlabel metal2 -200 0 -100 60 0 in
port 1 nsew
<< end >>
