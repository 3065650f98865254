* mirror_unit.spice    mirror unit pfet_01v8_lvt, W/L = 1/8
* ==============================================================================
* The dummy fingers are shorted (gate, source and drain on one net), so they
* are left out here.

.subckt mirror_unit D G S W
XM0 D G S W sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends
