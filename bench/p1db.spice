OKEMIX input compression, linear mode, one RF level
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -30
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* One window of 10 IF cycles (26.7 ns) from 30 ns, as in conv.
.tran 10p 57n 0 10p
.save v(xboard.xrf.emf) v(outp) v(outn)
.options reltol=1e-4

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata p1db.txt v(xboard.xrf.emf) v(outp) v(outn)
.endc
.end
