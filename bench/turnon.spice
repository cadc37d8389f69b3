OKEMIX turn-on of the IF line from power-down, one mode
.include spice/okemix.spice
.include bench/board.spice

* MODE stays at mode0 for the whole run.
.param frf = 2.6e9
.param prf = -30
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

* PD falls at 20 ns, from the power-down operating point.
.param tpd = 20n

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
+ pd0=1 pd1=0 tpd={tpd}
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* RUN
* 1.2 us after the edge. The settled amplitude comes from the last 240 ns, which
* must be flat. The run costs about 100 s of CPU a mode on the extracted cells.
.tran 10p 1.22u 0 10p
.save v(outp) v(outn)
.options reltol=1e-3

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata turnon.txt v(outp) v(outn)
.endc
.end
