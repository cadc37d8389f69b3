.subckt dev_mim_30 top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
