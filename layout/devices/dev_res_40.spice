.subckt dev_res_40 a b vss
XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=40
.ends
