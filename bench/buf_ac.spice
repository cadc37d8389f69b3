OKEMIX output buffer gain into the IF load, behind the output pads
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param rside = 125

* SUPPLIES
* The buffer has its own supply so that its current, load current included, reads alone.
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vtail tail 0 {vdd / 2}

* BIAS
Xib vdd ib okemix_board_bias
Xbias ib nb tail tail 0 okemix_bias

* IF DRIVE BEHIND THE TANK IMPEDANCE
Vsp srcp 0 dc {vdd} ac 0.5
Vsn srcn 0 dc {vdd} ac 0.5 180
Rsp srcp ifp {rside}
Rsn srcn ifn {rside}

Xdut ifp ifn outp outn nb vbuf 0 okemix_buf
Xload outp outn loadp loadn 0 okemix_board_load

.save v(ifp) v(ifn) v(outp) v(outn) v(loadp) v(loadn) i(vbuf)
+ @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gds]
+ @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xdut.xmfn.msky130_fd_pr__nfet_01v8_lvt[gm]

.control
set num_threads=1

* OPERATING POINT
op
let gm_p = @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_n = @m.xdut.xmfn.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_p = @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gds]
let gmbs_p = @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let buf_gm_ms = 1e3 * min(gm_p, gm_n)
let buf_gm_gds = gm_p / gds_p
let buf_gmb_gm = gmbs_p / gm_p
let buf_side_ma = -1e3 * i(vbuf) / 2
let buf_out_v = v(outp)
let buf_vds_v = v(ifp) - v(outp)
echo "buf_gm_ms = $&buf_gm_ms"
echo "buf_gm_gds = $&buf_gm_gds"
echo "buf_gmb_gm = $&buf_gmb_gm"
echo "buf_side_ma = $&buf_side_ma"
echo "buf_out_v = $&buf_out_v"
echo "buf_vds_v = $&buf_vds_v"

* GAIN AT THE IF
ac lin 1 374e6 374e6
let gain = (v(loadp) - v(loadn)) / (v(ifp) - v(ifn))
let buf_gain_db = db(gain)
let buf_phase_deg = 180 / 3.14159265 * phase(gain)
echo "buf_gain_db = $&buf_gain_db"
echo "buf_phase_deg = $&buf_phase_deg"
.endc
.end
