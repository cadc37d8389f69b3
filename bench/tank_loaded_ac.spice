OKEMIX IF node impedance in circuit, LO at rest, linear then gain mode
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

* The whole mixer on its board with the LO and RF at rest, so the quad sits at
* its DC operating point. That is not the switching quad, so the figures are
* the loaded node with the quad at rest.
Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix
Idrv ifn ifp dc 0 ac 1

.ac lin 501 200e6 700e6
.save v(ifp) v(ifn)

.control
set num_threads=1

* LINEAR MODE
run
let zside = (v(ifp) - v(ifn)) / 2
let zmag = mag(zside)
let zphase = phase(zside)
meas ac loaded_lin_side_ohm find zmag at=374e6
meas ac loaded_lin_f0_hz when zphase=0
set lin_side = $&loaded_lin_side_ohm

* GAIN MODE
alterparam mode0 = 1
alterparam mode1 = 1
reset
run
let zside = (v(ifp) - v(ifn)) / 2
let zmag = mag(zside)
let zphase = phase(zside)
meas ac loaded_gain_side_ohm find zmag at=374e6
meas ac loaded_gain_f0_hz when zphase=0
meas ac gain_peak_ohm max zmag
let gain_edge = gain_peak_ohm / sqrt(2)
meas ac gain_low_hz when zmag=gain_edge rise=1
meas ac gain_high_hz when zmag=gain_edge fall=1
let loaded_gain_q = loaded_gain_f0_hz / (gain_high_hz - gain_low_hz)
let loaded_step_db = 20 * log10(loaded_gain_side_ohm / $lin_side)
echo "loaded_gain_q = $&loaded_gain_q"
echo "loaded_step_db = $&loaded_step_db"
.endc
.end
