* okemix_tcap, extracted by Magic
.subckt okemix_tcap rfa rfm rfb vss
X0 rfa vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 rfm vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 rfm vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 rfa rfm 1.9e-15
Cw1 rfa vss 5.16e-14
Cw2 vss rfm 8.0e-14
.ends okemix_tcap
