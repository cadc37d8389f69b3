OKEMIX switch channel noise as seeded random currents, linear mode, RF at rest
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 0
.param tmode = 1

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* UNIT WHITE NOISE
* trrandom holds each Gaussian draw for ts, so its one-sided density is
* 2 sigma^2 ts = 1 V^2/Hz well below 1/ts. noise_on = 0 zeroes the draws but
* keeps their breakpoints, so the floor runs on nearly the same time steps.
.param ts = 10p
.param noise_on = 1
.param sigma = {noise_on * sqrt(1 / (2 * ts))}
Vunit_noise_1 unit_noise_1 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
Vunit_noise_2 unit_noise_2 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
Vunit_noise_3 unit_noise_3 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
Vunit_noise_4 unit_noise_4 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)

* CHANNEL NOISE OF EACH SWITCH, DRAIN TO SOURCE
* switch_density.spice defines channel_density(vgs) in A/sqrt(Hz) for one
* switch; okemix.switch_noise writes it into the run folder from the switch
* deck's noise run before this deck runs.
.include switch_density.spice
Bnoise_m1 ifp rfa I = v(unit_noise_1) * channel_density(v(xdut.xquad.gp) - v(rfa))
Bnoise_m2 ifn rfa I = v(unit_noise_2) * channel_density(v(xdut.xquad.gn) - v(rfa))
Bnoise_m3 ifn xdut.rfb I = v(unit_noise_3) * channel_density(v(xdut.xquad.gp) - v(xdut.rfb))
Bnoise_m4 ifp xdut.rfb I = v(unit_noise_4) * channel_density(v(xdut.xquad.gn) - v(xdut.rfb))

* 30 ns to settle, then the record. The draws change every ts, so the steps
* are cut after each of those breakpoints and the run is slower than conv's.
.param tstop = 1030n
.tran 10p {tstop} 0 10p
.save v(outp) v(outn) v(rfa) v(xdut.rfb) v(vss_die)
* as the conv bench (doc/failures.md)
.options reltol=1e-3

.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata switch_noise.txt v(outp) v(outn) v(rfa) v(xdut.rfb) v(vss_die)
.endc
.end
