.subckt dev_pfet_200 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20
.ends
