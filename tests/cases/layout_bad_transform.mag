magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal2 >>
rect 0 0 100 60
use layout_child  xa
timestamp 1700000000
transform 1 0 ten 0 1 0
box 0 0 100 50
<< end >>
