magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -2000 -2000 4000 4000
use unit  xm9a_1
timestamp 0
transform 1 0 1000 0 1 2000
box -100 -150 100 250
use unit  xm9b_1
timestamp 0
transform 1 0 1400 0 1 2010
box -100 -150 100 250
use unit  xm9b_2
timestamp 0
transform 1 0 1800 0 1 2010
box -100 -150 100 250
use unit  xm9a_2
timestamp 0
transform 1 0 2200 0 1 2000
box -100 -150 100 250
<< end >>
