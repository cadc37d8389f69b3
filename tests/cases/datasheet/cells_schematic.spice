* The cells of bench conv
* okemix_tcap
.subckt okemix_tcap rfa rfm rfb vss
.ends
* okemix_bias
.subckt okemix_bias ib nb ta tb vss
.ends
* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
.ends
