.subckt dev_mim_50p8 top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=50.8 l=50.8
.ends
