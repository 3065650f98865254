* nfet_unit.spice    unit nfet_01v8, W/L = 1/1
* ==============================================================================

.subckt nfet_unit D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
