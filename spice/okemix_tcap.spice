* okemix_tcap
.subckt okemix_tcap rfa rfm rfb vss
* CA, 4 units of 20.6 um, 3.44 pF at nominal cap
* Resonates most of the pad's inductive susceptance, so the pad reads about
* 20 ohm instead of 5 + j10 and the match is far less sensitive to the input loop.
XCA1 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA2 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA3 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA4 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* CT, two halves of 5 units of 20.6 um, 8.61 pF at nominal cap
* Every unit is 20.6 um so that the worst balun_ac case at ss_cold and at
* ff_hot, straps included, meets near 13.5 degrees on foundry values. Magic
* reads each unit about 4.8% high, and that view must not be tuned to. Each
* half is fed from the star at the coil junction.
XCT1 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT2 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT3 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT4 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT5 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT6 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT7 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT8 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT9 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCT10 rfm vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* CB, 8 units of 20.6 um, 6.89 pF at nominal cap
XCB1 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB2 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB3 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB4 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB5 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB6 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB7 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB8 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
.ends okemix_tcap
