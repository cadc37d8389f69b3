* okemix_tcap
.subckt okemix_tcap rfa rfm rfb vss
* CA, 4 units of 20 um, 3.2 pF at nominal cap
* Resonates most of the pad's inductive susceptance, so the pad reads about
* 20 ohm instead of 5 + j10 and the match is far less sensitive to the input loop.
XCA1 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA2 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA3 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCA4 rfa vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6

* CT, two halves of 5 units of 20 um, 8.1 pF at nominal cap
* One unit under the schematic's least-error value, because the extraction adds
* about 4.8% to every unit and the strap to CT adds more. The extracted network
* holds 15 degrees from 17 to about 65 pH of strap. Each half is fed from the
* star at the coil junction.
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

* CB, 8 units of 20 um, 6.5 pF at nominal cap
XCB1 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB2 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB3 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB4 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB5 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB6 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB7 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
XCB8 rfb vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
.ends okemix_tcap
