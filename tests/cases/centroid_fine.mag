magic
tech ihp-sg13g2
magscale 1 20
timestamp 1700000000
<< checkpaint >>
rect -2000 -2000 4000 4000
use unit  xm9a_1
timestamp 0
transform 1 0 10000 0 1 20000
box -100 -150 100 250
use unit  xm9b_1
timestamp 0
transform 1 0 14000 0 1 20000
box -100 -150 100 250
use unit  xm9b_2
timestamp 0
transform 1 0 18001 0 1 20000
box -100 -150 100 250
use unit  xm9a_2
timestamp 0
transform 1 0 22000 0 1 20000
box -100 -150 100 250
<< end >>
