.subckt dev_res_1p2 a b vss
XR1 a b vss sky130_fd_pr__res_high_po w=5.73 l=1.2
.ends
