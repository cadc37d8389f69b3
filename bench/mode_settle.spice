OKEMIX IF line settling after MODE edges, linear to gain and back
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -30
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

* MODE EDGES
* The board drives MODE with a single edge, so its drive is left on a net of
* its own and the deck drives MODE through 1 kohm with 1 ns edges, as the board
* does. MODE rises at 60 ns and falls at 160 ns.
.param tgain = 60n
.param tlinear = 160n

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode_board pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix
Vmode mode_drive 0 pulse(0 {vdd} {tgain} 1n 1n {tlinear - tgain - 1n} 1)
Rmode mode_drive mode 1k

* RUN
* Each mode's settled amplitude comes from the last 10 IF cycles before the next
* edge or the end of the run. The run costs about 11 s of CPU on the schematic
* and about 29 s at ss_cold on the extracted cells, signoff's netlisting included.
.tran 10p 260n 0 10p
.save v(outp) v(outn)
.options reltol=1e-3

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mode_settle.txt v(outp) v(outn)
.endc
.end
