.subckt dev_mim_20 top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
