* okemix_tcap
.subckt okemix_tcap rfm rfb vss
* CT, 11 units of 20 um, 8.9 pF at nominal cap
* CT and CB set for the least balun error and S11 from cap low to cap high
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

* CB, 8 units of 20 um, 6.5 pF at nominal cap
XCB1 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB2 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB3 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB4 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB5 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB6 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB7 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB8 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends okemix_tcap
