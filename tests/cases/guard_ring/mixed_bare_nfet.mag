magic
tech sky130A
timestamp 0
use pfet_unit pfet_unit_0
timestamp 0
transform 1 0 0 0 1 0
box -65 -114 481 214
use nfet_no_ring nfet_no_ring_0
timestamp 0
transform 1 0 700 0 1 0
box -47 -96 463 196
<< end >>
