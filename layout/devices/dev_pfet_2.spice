.subckt dev_pfet_2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
