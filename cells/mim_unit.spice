* mim_unit.spice    unit cap_mim_m3_1, 10 x 10 um
* ==============================================================================

.subckt mim_unit TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
