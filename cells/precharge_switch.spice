* precharge_switch.spice    precharge switch nfet_01v8, W/L = 0.42/1
* ==============================================================================

.subckt precharge_switch D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
