* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.98 pd=7.28 as=2.03 ps=14.58 w=7 l=0.15
X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.15
X2 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.15
X4 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.15
X5 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X6 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X7 a b vss sky130_fd_pr__res_high_po_5p73 l=0.79
X8 a b vss sky130_fd_pr__res_high_po_5p73 l=0.79
X9 a vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 a b 1.2e-15
Cw1 g vss 3.4e-16
.ends
