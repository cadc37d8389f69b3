* okemix_bias
.subckt okemix_bias ib nb ta tb vss
* reference
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=1 ad=2.47 as=2.47 pd=17.6 ps=17.6    $ gm/ID 12, tt, L 0.5: 5.9 uA/um

* TAILS
* 46 reference fingers each, 2.2 mA at tt. The tail has to carry the RF current and
* the 2fLO current of its pair, which is about half the tail, and still leave the
* pair conducting at every LO crossing.
XMta ta nb vss vss sky130_fd_pr__nfet_01v8 w=391 l=0.5 nf=46 ad=56.69 as=59.16 pd=404.3 ps=421.9    $ gm/ID 12, tt, L 0.5: 5.9 uA/um
XMtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=391 l=0.5 nf=46 ad=56.69 as=59.16 pd=404.3 ps=421.9    $ gm/ID 12, tt, L 0.5: 5.9 uA/um

* NB filter
* Keeps RF on one tail drain off the other tail through the shared gate
XRnb ib nb vss sky130_fd_pr__res_high_po w=1.41 l=20 $ about 4.7 kohm, carries no DC
XCnb nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, about 40 MHz corner with XRnb, far below the RF
.ends okemix_bias
