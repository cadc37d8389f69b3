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
Xbias ib nb tail tail 0 pdb vdd 0 okemix_bias

* IF DRIVE BEHIND THE TANK IMPEDANCE
Vsp srcp 0 dc {vdd} ac 0.5
Vsn srcn 0 dc {vdd} ac 0.5 180
Rsp srcp ifp {rside}
Rsn srcn ifn {rside}

* PD low. It follows the buffer supply in the drain drive below, so that
* the power-down header keeps its gate-source voltage and stays a resistor.
Vpd pdin 0 dc 0 ac 0
Xdut ifp ifn outp outn nb pdin vbuf 0 okemix_buf
Xload outp outn loadp loadn 0 okemix_board_load

* TEST CURRENTS AT THE OUTPUTS
Itp 0 outp dc 0 ac 0
Itn 0 outn dc 0 ac 0

.save v(ifp) v(ifn) v(outp) v(outn) v(loadp) v(loadn) i(vbuf)
+ v(xdut.sourcep) v(xdut.sourcen)

.control
set num_threads=1

* OPERATING POINT
op
let buf_side_ma = -1e3 * i(vbuf) / 2
let buf_out_v = v(outp)
let buf_vds_v = v(ifp) - v(outp)
echo "buf_side_ma = $&buf_side_ma"
echo "buf_out_v = $&buf_out_v"
echo "buf_vds_v = $&buf_vds_v"

* FOLLOWER SMALL-SIGNAL TERMS FROM ITS TERMINALS
* Extraction renumbers the devices, so gm and gds come from drives at 1 kHz,
* where no capacitance counts. The drain current id = gm vg + gds vd - G vs,
* with G = gm + gmbs + gds: a current into one output gives G, then that side's
* gate gives gm, and both drains together give gds. i(vbuf) carries only the
* followers' drain currents.
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

alter @itp[acmag] = 1e-3
ac lin 1 1e3 1e3
let total = real(i(vbuf)) / real(v(xdut.sourcep))
set total_p = "$&total"
alter @itp[acmag] = 0
alter @vsp[acmag] = 1
ac lin 1 1e3 1e3
let gm = (-real(i(vbuf)) + $total_p * real(v(xdut.sourcep))) / real(v(ifp))
set gm_p = "$&gm"
alter @vsp[acmag] = 0

alter @itn[acmag] = 1e-3
ac lin 1 1e3 1e3
let total = real(i(vbuf)) / real(v(xdut.sourcen))
set total_n = "$&total"
alter @itn[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 1e3 1e3
let gm = (-real(i(vbuf)) + $total_n * real(v(xdut.sourcen))) / real(v(ifn))
set gm_n = "$&gm"
alter @vsn[acmag] = 0

alter @vbuf[acmag] = 1
alter @vpd[acmag] = 1
ac lin 1 1e3 1e3
let gds = -real(i(vbuf)) / 2 + $total_p * real(v(xdut.sourcep))
set gds_p = "$&gds"
alter @vbuf[acmag] = 0
alter @vpd[acmag] = 0

let buf_gm_ms = 1e3 * $gm_p
if $gm_n < $gm_p
  let buf_gm_ms = 1e3 * $gm_n
end
let buf_gm_gds = $gm_p / $gds_p
let buf_gmb_gm = ($total_p - $gm_p - $gds_p) / $gm_p
echo "buf_gm_ms = $&buf_gm_ms"
echo "buf_gm_gds = $&buf_gm_gds"
echo "buf_gmb_gm = $&buf_gmb_gm"

* GAIN AT THE IF
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac lin 1 374e6 374e6
let gain = (v(loadp) - v(loadn)) / (v(ifp) - v(ifn))
let buf_gain_db = db(gain)
let buf_phase_deg = 180 / 3.14159265 * phase(gain)
echo "buf_gain_db = $&buf_gain_db"
echo "buf_phase_deg = $&buf_phase_deg"
.endc
.end
