* dev_mim_30, extracted by Magic
.subckt dev_mim_30 top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 bot top 9.24e-14
Cw1 bot untied_substrate 9e-15
.ends dev_mim_30
