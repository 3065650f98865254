magic
tech sky130A
timestamp 0
<< psubdiff >>
rect -117 -167 -69 -150
rect 485 -167 533 -150
rect -117 250 -69 267
rect 485 250 533 267
rect -117 -150 -100 -119
rect -117 219 -100 250
rect 516 -150 533 250
<< psubdiffcont >>
rect -69 -167 485 -150
rect -69 250 485 267
rect -117 -119 -100 219
use nfet_unit nfet_unit_0
timestamp 0
transform 1 0 0 0 1 0
box -65 -114 481 214
<< end >>
