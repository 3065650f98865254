magic
tech sky130A
timestamp 0
use nfet_unit nfet_unit_0
timestamp 0
transform 1 0 0 0 1 0
box -47 -96 463 196
use no_ring no_ring_0
timestamp 0
transform 1 0 700 0 1 0
box -65 -114 481 214
<< end >>
