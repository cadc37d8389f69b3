* dev_mim_50p8, extracted by Magic
.subckt dev_mim_50p8 top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=50.8 w=50.8
Cw0 bot top 2.62128e-13
Cw1 bot untied_substrate 9e-15
.ends dev_mim_50p8
