.subckt dev_nfet_split da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
XB db gb s b sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
.ends
