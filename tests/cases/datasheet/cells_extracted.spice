* The cells of bench conv
.include "/project/build/foundry/okemix_tcap.spice"
.include "/project/build/foundry/okemix_quad.spice"
.include "/project/build/foundry/okemix_tank.spice"
* okemix_bias, extracted by the project
* okemix_bias
.subckt okemix_bias ib nb ta tb vss
.ends
* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
.ends
