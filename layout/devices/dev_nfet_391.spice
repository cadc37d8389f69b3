.subckt dev_nfet_391 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=391 l=0.5 nf=46
.ends
