.subckt dev_nfet_56 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8
.ends
