OKEMIX IF tank per-side impedance, linear then gain mode
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

Vdd vdd 0 {vdd}
Xif ifp ifn vdd 0 okemix_board_ifcoils
Xmode mode okemix_board_mode
Xdut ifp ifn mode vdd 0 okemix_tank

* The differential current splits into one IF node and back out of the other, so
* half the differential voltage over the drive is the impedance to the virtual ground.
Idrv ifn ifp dc 0 ac 1

.ac lin 501 200e6 700e6
.save v(ifp) v(ifn)

.control
set num_threads=1

* LINEAR MODE
run
let zside = (v(ifp) - v(ifn)) / 2
let zmag = mag(zside)
let zreal = real(zside)
let zphase = phase(zside)
meas ac tank_lin_side_ohm find zmag at=374e6
meas ac tank_lin_side_real_ohm find zreal at=374e6
meas ac tank_lin_f0_hz when zphase=0
meas ac lin_peak_ohm max zmag
let lin_edge = lin_peak_ohm / sqrt(2)
meas ac lin_low_hz when zmag=lin_edge rise=1
meas ac lin_high_hz when zmag=lin_edge fall=1
let tank_lin_q = tank_lin_f0_hz / (lin_high_hz - lin_low_hz)
echo "tank_lin_q = $&tank_lin_q"
set lin_side = $&tank_lin_side_ohm

* GAIN MODE
alterparam mode0 = 1
alterparam mode1 = 1
reset
run
let zside = (v(ifp) - v(ifn)) / 2
let zmag = mag(zside)
let zreal = real(zside)
let zphase = phase(zside)
meas ac tank_gain_side_ohm find zmag at=374e6
meas ac tank_gain_side_real_ohm find zreal at=374e6
meas ac tank_gain_f0_hz when zphase=0
meas ac gain_peak_ohm max zmag
let gain_edge = gain_peak_ohm / sqrt(2)
meas ac gain_low_hz when zmag=gain_edge rise=1
meas ac gain_high_hz when zmag=gain_edge fall=1
let tank_gain_q = tank_gain_f0_hz / (gain_high_hz - gain_low_hz)
let tank_step_db = 20 * log10(tank_gain_side_ohm / $lin_side)

echo "tank_gain_q = $&tank_gain_q"
echo "tank_step_db = $&tank_step_db"
.endc
.end
