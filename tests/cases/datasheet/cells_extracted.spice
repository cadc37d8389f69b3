* The cells of bench conv
.include "/project/build/foundry/okemix_tcap.spice"
* okemix_bias, extracted by the project
* okemix_bias
.subckt okemix_bias ib nb ta tb vss
.ends okemix_bias

* okemix_quad, extracted by Magic
.subckt okemix_quad lop lon sa sb ifp ifn vdd vss
X0 gp lop sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 ifp gp sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 gp lop 7.9e-14
.ends okemix_quad

* okemix_tank, extracted by the project
* okemix_tank
.subckt okemix_tank ifp ifn mode vdd vss
.ends okemix_tank

* okemix_buf, extracted by Magic
.subckt okemix_buf ifp ifn outp outn nb vdd vss
X0 vdd ifp sourcep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25
Cw0 sourcep vss 2.1e-14
.ends okemix_buf
