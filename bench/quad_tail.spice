OKEMIX quad pair and tail currents at -15 dBm, linear mode
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -15
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1u

Vdd vdd 0 {vdd}
Xboard vdd port rfa lop lon ib mode ifp ifn outp outn okemix_board

* MIXER FROM THE LEAF CELLS
* This is the okemix netlist opened up, so that 0 V ammeters can sit between
* each quad source pin and its source node and at each tail drain. It must be
* kept in step with spice/okemix.spice when the top level changes.
Xtnet rfa rfb 0 okemix_tnet
Xbias ib nb tail_a tail_b 0 okemix_bias
Xquad lop_w lon_w quad_a quad_b ifp ifn vdd 0 okemix_quad
Xtank ifp ifn mode vdd 0 okemix_tank
Xbuf ifp ifn outp outn nb vdd 0 okemix_buf

Vpair_a quad_a rfa 0
Vpair_b quad_b rfb 0
Vtail_a sa_t tail_a 0
Vtail_b sb_t tail_b 0

Rw_ta sa_t rfa 0.2
Rw_tb sb_t rfb 0.2
Rw_lop lop lop_w 1
Rw_lon lon lon_w 1
Cw_lop lop_w 0 20f
Cw_lon lon_w 0 20f
Cw_ifp ifp 0 40f
Cw_ifn ifn 0 40f
Cw_outp outp 0 30f
Cw_outn outn 0 30f
Cw_nb nb 0 20f

* RUN
* Only 60 to 120 ns is kept (about 130 LO cycles). The pair minimum is steady
* to within 2% from 20 ns on.
.tran 10p 120n 60n 10p
.save i(vpair_a) i(vpair_b) i(vtail_a) i(vtail_b) v(tail_a) v(tail_b)
+ @m.xbias.xmta.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
.options reltol=1e-4

.control
set num_threads=1
run

* FIGURES
* Vector functions on a uniform grid are used instead of meas, because a
* failed meas keeps a stale value and these fail loudly instead.
linearize
let pair_a_min_ma = 1e3 * vecmin(i(vpair_a))
let pair_b_min_ma = 1e3 * vecmin(i(vpair_b))
let pair_min_ma = pair_a_min_ma
if pair_b_min_ma < pair_a_min_ma
  let pair_min_ma = pair_b_min_ma
end
let tail_a_ma = 1e3 * mean(i(vtail_a))
let tail_b_ma = 1e3 * mean(i(vtail_b))
let source_a_v = mean(v(tail_a))
let source_b_v = mean(v(tail_b))
let headroom_a = v(tail_a) - @m.xbias.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_b = v(tail_b) - @m.xbias.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
let sink_headroom_a_v = vecmin(headroom_a)
let sink_headroom_b_v = vecmin(headroom_b)
print pair_a_min_ma pair_b_min_ma pair_min_ma tail_a_ma tail_b_ma
print source_a_v source_b_v sink_headroom_a_v sink_headroom_b_v
.endc
.end
