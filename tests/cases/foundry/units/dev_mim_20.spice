* dev_mim_20, extracted by Magic
.subckt dev_mim_20 top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 bot top 4.16e-14
Cw1 bot untied_substrate 9e-15
.ends dev_mim_20
