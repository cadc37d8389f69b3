OKEMIX injection: a small current at tail A's drain or at the RF port, linear then gain mode
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0.2
.param mode0 = 0
.param mode1 = 1
.param tmode = 57n

* INJECTION
* iinj into the drain of tail A (xdut.sa_t, 0.2 ohm from RFA) at finj: fRF or
* the image, LO less IF. 100 uA moves RFA by about 1.5 mV, far under the
* -30 dBm signal's swing, so the mixer stays linear. The RF source is at rest.
.param finj = 2.6e9
.param iinj = 100u
Iinj vss_die xdut.sa_t dc 0 sin(0 {iinj} {finj})
* isrc into the RF port at finj. Beside the source's 50 ohm it is an EMF of
* 50 isrc (5 mV, -42 dBm available, for 100 uA), so it stands for the source
* at fRF or at the image with the LO where it is.
.param isrc = 0
Isrc 0 port dc 0 sin(0 {isrc} {finj})

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix

* Windows of 10 IF cycles (26.7 ns), as the conv bench: linear 30 to 56.7 ns,
* gain 77 to 103.7 ns.
.tran 10p 104n 0 10p
.save v(outp) v(outn)
* as the conv bench (doc/failures.md)
.options reltol=1e-3

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noise_inj.txt v(outp) v(outn)
.endc
.end
