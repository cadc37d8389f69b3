OKEMIX bias turn-on from power-down, tail and buffer currents, LO and RF at rest
.include spice/okemix.spice
.include bench/board.spice

* LO and RF at rest as in bench/leak.spice, so every current is DC once settled.
.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

* PD falls at 50 ns, from the power-down operating point.
.param tpd = 50n

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp outn port loadp loadn okemix_board
+ pd0=1 pd1=0 tpd={tpd}

* MIXER FROM THE LEAF CELLS
* The okemix netlist opened up as in bench/quad_tail.spice, with 0 V ammeters at
* each tail drain and in the buffer's supply. It must be kept in step with
* spice/okemix.spice when the top level changes.
Xtnet rfa rfb vss_die okemix_tnet
Xbias ib nb tail_a tail_b pd pdb vdd_die vss_die okemix_bias
Xquad lop_w lon_w rfa rfb ifp ifn pdb vdd_die vss_die okemix_quad
Xtank ifp ifn mode vdd_die vss_die okemix_tank
Xbuf ifp ifn outp outn nb pd vdd_buf vss_die okemix_buf

Vtail_a sa_t tail_a 0
Vtail_b sb_t tail_b 0
Vbuf vdd_die vdd_buf 0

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

* RUN
* The settled values are read over the last fifth of the run, which must be
* flat. The run goes on for 40 us after the edge so that a slow turn-on still
* gives a figure. With the LO at rest it costs about 3 s of ngspice CPU on the
* schematic and 17 s at ss_cold on the extracted cells, signoff's netlisting included.
.tran 0.1n 40.05u 0 5n
.save i(vtail_a) i(vtail_b) i(vbuf)
.options reltol=1e-4

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata turnon_bias.txt i(vtail_a) i(vtail_b) i(vbuf)
.endc
.end
