magic
tech ihp-sg13g2
magscale 1 2
use unit  xm9a_1
timestamp 0
