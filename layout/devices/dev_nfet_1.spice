.subckt dev_nfet_1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
