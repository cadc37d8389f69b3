.subckt dev_res_4p48 a b vss
XR1 a b vss sky130_fd_pr__res_high_po w=5.73 l=4.48
.ends
