* okemix_bias
.subckt okemix_bias ib nb ta tb vss
* reference, one 8.5/0.5 finger at gm/ID 12 (tt, L 0.5: 5.9 uA/um)
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
* tails, 30 fingers each for 1.5 mA
XMta ta nb vss vss sky130_fd_pr__nfet_01v8 w=255 l=0.5 nf=30 ad=36.98 as=39.44 pd=263.7 ps=281.3
XMtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=255 l=0.5 nf=30 ad=36.98 as=39.44 pd=263.7 ps=281.3
* NB filter, keeps RF on one tail off the other
XRnb ib nb vss sky130_fd_pr__res_high_po w=1.41 l=20
XCnb nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends okemix_bias
