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
* The die pin current is the sum of the two VDD bond wires. Gear integration,
* because the trapezoidal rule rings at tens of pA in the held nodes, a large
* part of the nanoampere left at tt.
.tran 1n 2.2u 0 2n
.save i(vdd) i(l.xboard.xsupply.lv1) i(l.xboard.xsupply.lv2) v(ib) v(rfa) v(xdut.nb)
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
run

* READINGS
* On the 1 ns grid of linearize, index k is k ns. meas is not used, because
* its lines are not name = value lines.
linearize i(vdd) i(l.xboard.xsupply.lv1) i(l.xboard.xsupply.lv2) v(ib) v(rfa) v(xdut.nb)
let i_board = -i(vdd)
let i_pin = i(l.xboard.xsupply.lv1) + i(l.xboard.xsupply.lv2)
let board_run_a = i_board[90]
let board_0u2_a = i_board[300]
let board_0u5_a = i_board[600]
let board_1u_a = i_board[1100]
let board_2u_a = i_board[2100]
let pin_2u_a = i_pin[2100]
let ib_2u_v = v(ib)[2100]
let rfa_2u_v = v(rfa)[2100]
let nb_2u_v = v(xdut.nb)[2100]

* FIGURES
* The largest of the four readings, and their spread against the last
let readings = vector(4)
let readings[0] = board_0u2_a
let readings[1] = board_0u5_a
let readings[2] = board_1u_a
let readings[3] = board_2u_a
let pd_ua = 1e6 * vecmax(abs(readings))
let pd_flat_pct = 100 * (vecmax(readings) - vecmin(readings)) / abs(board_2u_a)
let run_ma = 1e3 * board_run_a
let pd_0u2_ua = 1e6 * board_0u2_a
let pd_0u5_ua = 1e6 * board_0u5_a
let pd_1u_ua = 1e6 * board_1u_a
let pd_2u_ua = 1e6 * board_2u_a
let pd_pin_ua = 1e6 * pin_2u_a
echo "run_ma = $&run_ma"
echo "pd_0u2_ua = $&pd_0u2_ua"
echo "pd_0u5_ua = $&pd_0u5_ua"
echo "pd_1u_ua = $&pd_1u_ua"
echo "pd_2u_ua = $&pd_2u_ua"
echo "pd_pin_ua = $&pd_pin_ua"
echo "pd_ib_v = $&ib_2u_v"
echo "pd_rfa_v = $&rfa_2u_v"
echo "pd_nb_v = $&nb_2u_v"
echo "pd_ua = $&pd_ua"
echo "pd_flat_pct = $&pd_flat_pct"
.endc
.end
