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
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp outn port loadp loadn okemix_board

* MIXER FROM THE LEAF CELLS
* This is the okemix netlist opened up, so that 0 V ammeters can sit between
* each quad source pin and its source node and at each tail drain. It must be
* kept in step with spice/okemix.spice when the top level changes.
Xtnet rfa rfb vss_die okemix_tnet
Xbias ib nb tail_a tail_b pd pdb vdd_die vss_die okemix_bias
Xquad lop_w lon_w quad_a quad_b ifp ifn pdb vdd_die vss_die okemix_quad
Xtank ifp ifn mode vdd_die vss_die okemix_tank
Xbuf ifp ifn outp outn nb pd vdd_die vss_die okemix_buf

Vpair_a quad_a rfa 0
Vpair_b quad_b rfb 0
Vtail_a sa_t tail_a 0
Vtail_b sb_t tail_b 0

Rw_ta sa_t rfa 0.2
Rw_tb sb_t rfb 0.2
Rw_lop lop lop_w 1
Rw_lon lon lon_w 1
Cw_lop lop_w vss_die 20f
Cw_lon lon_w vss_die 20f
Cw_ifp ifp vss_die 40f
Cw_ifn ifn vss_die 40f
Cw_outp outp vss_die 30f
Cw_outn outn vss_die 30f
Cw_nb nb vss_die 20f
Cw_pdb pdb vss_die 10f

* KNEE OF THE TAIL SINKS
* A second okemix_bias, fed like the first, with both tail drains on one swept
* source. Its knee stands in for the sinks' saturation voltage, so the headroom
* needs no device names and works on the extracted cell too.
Xib_knee vdd ib_knee okemix_board_bias
Xbias_knee ib_knee nb_knee knee_a knee_b pd pdb_knee vdd_die vss_die okemix_bias
Cw_nb_knee nb_knee vss_die 20f
Vknee knee vss_die dc 0.5
Vknee_a knee knee_a 0
Vknee_b knee knee_b 0

* RUN
* Only 40 to 67 ns is kept, 10 IF cycles (about 60 LO cycles). The bias settles
* with about 30 ns (the tails' gates behind the NB filter); against 60 to 120 ns
* the headroom moves by 0.4 mV at most and the pair minimum by 1.7% (doc/failures.md).
.tran 10p 67n 40n 10p
.save i(vpair_a) i(vpair_b) i(vtail_a) i(vtail_b) v(tail_a) v(tail_b) v(vss_die)
+ v(knee) i(vknee_a) i(vknee_b)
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
let drain_a = v(tail_a) - v(vss_die)
let drain_b = v(tail_b) - v(vss_die)
let drain_a_min_v = vecmin(drain_a)
let drain_b_min_v = vecmin(drain_b)
print pair_a_min_ma pair_b_min_ma pair_min_ma tail_a_ma tail_b_ma
print source_a_v source_b_v drain_a_min_v drain_b_min_v
set drain_a_min = "$&drain_a_min_v"
set drain_b_min = "$&drain_b_min_v"

* KNEE
* The saturation line is fitted from 0.4 to 0.6 V, so channel-length modulation
* is not counted as loss. The knee is where the sink falls 8% below that line,
* which sits 9 to 19 mV above the model's vdsat at the three corners.
* reset first: from the transient's last state the sweep settled on a false
* point with die VDD at 0.12 V once the power-down devices were in
reset
dc vknee 0 0.8 2m
let drain = v(knee)
let sink_a = i(vknee_a)
let sink_b = i(vknee_b)
let slope_a = (sink_a[300] - sink_a[200]) / (drain[300] - drain[200])
let slope_b = (sink_b[300] - sink_b[200]) / (drain[300] - drain[200])
let short_a = sink_a / (sink_a[300] + slope_a * (drain - drain[300]))
let short_b = sink_b / (sink_b[300] + slope_b * (drain - drain[300]))
meas dc knee_a_v when short_a=0.92 rise=1
meas dc knee_b_v when short_b=0.92 rise=1
let sink_headroom_a_v = $drain_a_min - knee_a_v
let sink_headroom_b_v = $drain_b_min - knee_b_v
print sink_headroom_a_v sink_headroom_b_v
.endc
.end
