OKEMIX power-down current at the board supply, LO and RF at rest
.include spice/okemix.spice
.include bench/board.spice

* The LO and RF sources at rest (prf -240 dBm gives about 1e-13 V), so the
* transient is the bias path and the held nodes alone. ib_on 1 or 0 runs the
* board's IB source on or off (design review R22).
.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0
.param mode0 = 0
.param mode1 = 0
.param tmode = 1
.param ib_on = 1

* PD rises at 100 ns, after the mixer has run from its operating point.
.param tpd = 100n

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
+ ib_on={ib_on} pd0=0 pd1=1 tpd={tpd}
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* The board supply feeds the die, the IB source and, through the die, the loads.
* The die pin current is the sum of the two VDD bond wires.
.tran 1n 2.2u 0 2n
.save i(vdd) i(l.xboard.xsupply.lv1) i(l.xboard.xsupply.lv2) v(ib) v(rfa) v(xdut.nb)
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
run
let i_board = -i(vdd)
let i_pin = i(l.xboard.xsupply.lv1) + i(l.xboard.xsupply.lv2)
meas tran i_run_ma find i_board at=90n
meas tran i_pd_0u2 find i_board at=300n
meas tran i_pd_0u5 find i_board at=600n
meas tran i_pd_1u find i_board at=1.1u
meas tran i_pd_2u find i_board at=2.1u
meas tran i_pin_2u find i_pin at=2.1u
meas tran v_ib_2u find v(ib) at=2.1u
meas tran v_rfa_2u find v(rfa) at=2.1u
meas tran v_nb_2u find v(xdut.nb) at=2.1u
meas tran i_max avg i_board from=300n to=2.1u
let pd_ua = 1e6 * max(abs(i_pd_0u2), max(abs(i_pd_0u5), max(abs(i_pd_1u), abs(i_pd_2u))))
let pd_lo = 1e6 * min(abs(i_pd_0u2), min(abs(i_pd_0u5), min(abs(i_pd_1u), abs(i_pd_2u))))
let pd_spread_pct = 100 * (pd_ua - pd_lo) / abs(1e6 * i_pd_2u)
let run_ma = 1e3 * i_run_ma
echo "run_ma = $&run_ma"
echo "pd_0u2_ua = $&i_pd_0u2"
echo "pd_0u5_ua = $&i_pd_0u5"
echo "pd_1u_ua = $&i_pd_1u"
echo "pd_2u_ua = $&i_pd_2u"
echo "pd_pin_2u = $&i_pin_2u"
echo "v_ib = $&v_ib_2u"
echo "v_rfa = $&v_rfa_2u"
echo "v_nb = $&v_nb_2u"
echo "pd_ua = $&pd_ua"
echo "pd_spread_pct = $&pd_spread_pct"
.endc
.end
