OKEMIX LO leakage at the RF port, RF source at rest
.include spice/okemix.spice
.include bench/board.spice

* RF EMF of about 1e-13 V, so the source is at rest but keeps its 50 ohm.
.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* One window of 10 IF cycles (26.7 ns) from 20 ns.
.tran 10p 47n 0 10p
.save v(port) v(xboard.xrf.emf)
.options reltol=1e-4

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata leak.txt v(port) v(xboard.xrf.emf)
.endc
.end
