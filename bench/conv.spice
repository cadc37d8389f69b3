OKEMIX conversion, linear then gain mode
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -30
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 1
.param tmode = 57n
.param lt_scale = 1

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix lt_scale={lt_scale}

* Windows of 10 IF cycles (26.7 ns): linear 30 to 56.7 ns, gain 77 to 103.7 ns.
* The bias settles with about 30 ns (the tails' gates behind the NB filter), so
* the linear window starts 30 ns in; the gain mode dips for 15 to 20 ns after the
* MODE edge at ss_cold, so its window starts 20 ns after it.
.tran 10p 104n 0 10p
.save v(port) v(xboard.xrf.emf) v(rfa) v(xdut.rfb) v(vss_die) v(outp) v(outn) v(vdd) i(vdd)
* RF bond wire current for the pad impedance, named as ngspice flattens it
.save i(l.xboard.xrf.lrf)
* Kept at 1e-3 for CI time, about 25% less CPU than 1e-4. Against 1e-4 over the
* band it moves the gains by at most 0.003, 0.014 and 0.002 dB at tt, ss_cold and
* ff_hot, S11 by 0.06, 0.03 and 0.02 dB and the balun phase by 0.08, 0.06 and 0.05
* degree (Design failures, Silicon values and the RF pad ESD).
.options reltol=1e-3

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata conv.txt v(port) v(xboard.xrf.emf) v(rfa) v(xdut.rfb) v(vss_die) v(outp) v(outn) v(vdd) i(vdd) i(l.xboard.xrf.lrf)
.endc
.end
