.subckt dev_nfet_8p5 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=1
.ends
