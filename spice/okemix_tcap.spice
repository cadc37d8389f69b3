* okemix_tcap
.subckt okemix_tcap rfa rfm rfb vss
* CA, 4 units of 20.6 um, 3.44 pF at nominal cap
* Resonates most of the pad's inductive susceptance, so the pad reads 10 to 16
* ohm instead of 5 + j10 and the match is far less sensitive to the input loop.
XCA1 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA2 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA3 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA4 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* CT, two halves of 6 units of 21.1 um, 10.83 pF at nominal cap
* With CB and the coils, centred on the foundry-true view for the widest window
* with the straps and the coil tolerance together, -3% to +3% of coil
* inductance (doc/balun.md). Magic reads each unit about 4.8% high, and that
* view must not be tuned to. Each half is fed from the star at the coil junction.
XCT1 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT2 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT3 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT4 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT5 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT6 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT7 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT8 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT9 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT10 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT11 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1
XCT12 rfm vss sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1

* CB, 7 units of 20.6 um, 6.03 pF at nominal cap
XCB1 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB2 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB3 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB4 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB5 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB6 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB7 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
.ends okemix_tcap
