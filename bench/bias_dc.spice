OKEMIX bias cell tail currents at a fixed drain voltage
.include bench/board.spice

* board.spice derives the LO frequency from frf, so it must be set even here.
.param frf = 2.6e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vhold hold 0 0.3

* BIAS
Xib vdd ib okemix_board_bias
Xdut ib nb ta tb 0 pdb vdd 0 okemix_bias

* TAIL AMMETERS
Vta hold ta 0
Vtb hold tb 0

.control
set num_threads=1
op
let tail_a_ma = 1e3 * i(vta)
let tail_b_ma = 1e3 * i(vtb)
let tail_mismatch_pct = 100 * abs(tail_a_ma - tail_b_ma) / ((tail_a_ma + tail_b_ma) / 2)
echo "tail_a_ma = $&tail_a_ma"
echo "tail_b_ma = $&tail_b_ma"
echo "tail_mismatch_pct = $&tail_mismatch_pct"
.endc
.end
