magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
use unit  xm9a_1
timestamp 0
transform -1 0 3000 0 1 2000
box 0 -150 200 250
use unit  xm9b_1
timestamp 0
transform 1 0 3000 0 -1 2000
box 0 -150 200 250
<< end >>
