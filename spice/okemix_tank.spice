* okemix_tank
.subckt okemix_tank ifp ifn mode vdd vss
* tank capacitors
XCp ifp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCn ifn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* linear pair
XRlp ifp xlp vss sky130_fd_pr__res_high_po w=5.73 l=1.27
XRln ifn xln vss sky130_fd_pr__res_high_po w=5.73 l=1.27
XMl xlp mode xln vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.4
* gain pair
XRgp ifp xgp vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XRgn ifn xgn vss sky130_fd_pr__res_high_po w=5.73 l=4.35
XMg xgp modeb xgn vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.4
* MODE inverter
XMip modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin modeb mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends okemix_tank
