OKEMIX two-tone intermodulation, linear mode
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240
.param ptone = -20                         $ available power per tone, dBm
.param fspace = 20e6
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* TWO TONES
* The board's own RF source is off (prf) and the tones are driven as a
* Norton current into its port, so the board needs no copy. Its 50 ohm
* resistor returns to the idle source, which makes each tone an EMF of
* 50 ohm * I behind the same 50 ohm.
Itone1 0 port dc 0 sin(0 {sqrt(0.4 * pwr(10, ptone / 10)) / 50} {frf - fspace / 2})
Itone2 0 port dc 0 sin(0 {sqrt(0.4 * pwr(10, ptone / 10)) / 50} {frf + fspace / 2})

* One window of 500 ns from 40 ns. Its bins are 2 MHz, so every tone and
* every third-order product falls on a bin.
.tran 10p 540n 0 10p
.save v(outp) v(outn)
.options reltol=1e-4

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata two_tone.txt v(outp) v(outn)
.endc
.end
