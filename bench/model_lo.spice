OKEMIX model, LO only, the quad in circuit
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0.2
* MODE is held from the start: okemix/model.py runs the deck once a mode.
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* REPLICA QUADS
* Three copies of the quad run on buffered copies of the quad's node voltages,
* so they load nothing. The second adds a 1 mV RF tone at its source A, the
* third at its source B. Against the first they give each pair's RF input
* admittance and IF current while it switches.
.param rf_probe = 1m
Ecopy_lop copy_lop vss_die lop vss_die 1
Ecopy_lon copy_lon vss_die lon vss_die 1
Ecopy_vdd copy_vdd vss_die vdd_die vss_die 1
Ecopy_a copy_a vss_die rfa vss_die 1
Ecopy_b copy_b vss_die xdut.rfb vss_die 1
Ecopy_p copy_p vss_die ifp vss_die 1
Ecopy_n copy_n vss_die ifn vss_die 1
Xrest copy_lop copy_lon copy_a copy_b rest_p rest_n copy_vdd copy_vdd vss_die okemix_quad
Vrest_p copy_p rest_p 0
Vrest_n copy_n rest_n 0
Vtone_a copy_a tone_a dc 0 sin(0 {-rf_probe} {frf})
Xtone_a copy_lop copy_lon tone_a copy_b tone_a_p tone_a_n copy_vdd copy_vdd vss_die okemix_quad
Vtone_a_p copy_p tone_a_p 0
Vtone_a_n copy_n tone_a_n 0
Vtone_b copy_b tone_b dc 0 sin(0 {-rf_probe} {frf})
Xtone_b copy_lop copy_lon copy_a tone_b tone_b_p tone_b_n copy_vdd copy_vdd vss_die okemix_quad
Vtone_b_p copy_p tone_b_p 0
Vtone_b_n copy_n tone_b_n 0

* IF CURRENT INTO THE SWITCHING QUAD
* 20 uA a side from 30 ns, well under the IF swing of a -30 dBm tone, for the
* IF node as the switching quad loads it.
.param iif = 20u
Iif ifn ifp dc 0 sin(0 {iif} {fif} 30n)

* The source nodes settle in a few ns and the gates stay at VDD on average,
* so the LO cycle is read from the 10 cycles before 30 ns, the replicas over
* 10 IF cycles from 30 ns, and the IF node over 10 IF cycles from 33 ns, once
* the IF current has rung in.
.tran 10p 60n 0 10p
.save v(xdut.xquad.gp) v(xdut.xquad.gn) v(rfa) v(xdut.rfb) v(ifp) v(ifn) v(vss_die) v(vdd_die)
+ v(outp) v(outn) i(vrest_p) i(vrest_n) i(vtone_a) i(vtone_a_p) i(vtone_a_n) i(vtone_b)
+ i(vtone_b_p) i(vtone_b_n)
.options reltol=1e-4

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata model_lo.txt v(xdut.xquad.gp) v(xdut.xquad.gn) v(rfa) v(xdut.rfb) v(ifp) v(ifn) v(vss_die)
+ v(vdd_die) v(outp) v(outn) i(vrest_p) i(vrest_n) i(vtone_a) i(vtone_a_p) i(vtone_a_n)
+ i(vtone_b) i(vtone_b_p) i(vtone_b_n)
.endc
.end
