* okemix_tcap
.subckt okemix_tcap rfm rfb vss
* CT, 13 units of 20 um, 10.6 pF
XCT1 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT2 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT3 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT4 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT5 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT6 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT7 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT8 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT9 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT10 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT11 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT12 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCT13 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* CB, 6 units, 4.9 pF
XCB1 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB2 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB3 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB4 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB5 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB6 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends okemix_tcap
