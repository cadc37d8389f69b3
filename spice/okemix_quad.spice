* okemix_quad
.subckt okemix_quad lop lon sa sb ifp ifn vdd vss
* LO coupling, 2 pF a side
XCp lop gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCn lon gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gate bias to VDD
XRp gp vdd vss sky130_fd_pr__res_high_po w=1.41 l=40
XRn gn vdd vss sky130_fd_pr__res_high_po w=1.41 l=40
* pair A on the RF pad, pair B on the T-network output, 52/0.15 at gm/ID 12
XM1 ifp gp sa vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=9.43 pd=54.3 ps=67.9
XM2 ifn gn sa vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=9.43 pd=54.3 ps=67.9
XM3 ifn gp sb vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=9.43 pd=54.3 ps=67.9
XM4 ifp gn sb vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=9.43 pd=54.3 ps=67.9
.ends okemix_quad
