* OKEMIX board and test conditions
*
* Benches set .param frf, prf (available RF power in dBm), lo_amp (LO EMF
* per side, 0.2 V or 0 for no LO), mode0, mode1 and tmode (MODE level before
* and after tmode). The coils and the match are the same at every corner.

.param fif = 374e6
.param flo = {frf - fif}

* RF SOURCE, 50 OHM, AND THE FIXED MATCH
* The pad looks like about 6 + j10 ohm and the bond wire adds j16. Cser trims
* that series reactance and Csh at the port completes the low-pass L match.
* Cser sits at the pad because RFA carries the source-node DC. The match is
* tuned to the 1 nH bond wire estimate and keeps -8 dB only within about
* 0.1 nH of it.
.subckt okemix_board_rf port rfa
Vrf emf 0 dc 0 ac 1 sin(0 {sqrt(0.4 * pwr(10, prf / 10))} {frf})
Rrf emf port 50
Csh port csh 2.9p                          $ shunt arm
Rsh csh 0 0.422                            $ Q 50 at 2.6 GHz
Cser port cser 9p                          $ series arm
Rser cser bond 0.136                       $ Q 50 at 2.6 GHz
Lbond bond bondr 1n                        $ bond wire estimate
Rbond bondr rfa 0.1
Cpad rfa 0 100f                            $ pad estimate
.ends okemix_board_rf

* LO, ANTIPHASE SINE BEHIND 50 OHM A SIDE
.subckt okemix_board_lo lop lon
Vlop ep 0 dc 0 sin(0 {lo_amp} {flo})
Vlon en 0 dc 0 sin(0 {-lo_amp} {flo})
Rlop ep lop 50
Rlon en lon 50
.ends okemix_board_lo

* BIAS CURRENT FROM VDD
.subckt okemix_board_bias vdd ib
Ib vdd ib dc 50u
Rib vdd ib 1meg
.ends okemix_board_bias

* MODE THROUGH 1 KOHM, 1 NS EDGES
.subckt okemix_board_mode mode
Vmode drive 0 pulse({mode0 * vdd} {mode1 * vdd} {tmode} 1n 1n 1 2)
Rmode drive mode 1k
.ends okemix_board_mode

* IF COILS, Q 20 AT 374 MHZ
.subckt okemix_board_ifcoils ifp ifn vdd
Lifp vdd ifp_r 33n
Rifp ifp_r ifp 3.877                 $ Q 20 at 374 MHz
Lifn vdd ifn_r 33n
Rifn ifn_r ifn 3.877                 $ Q 20 at 374 MHz
.ends okemix_board_ifcoils

* NEXT STAGE, 1 KOHM AND 2 PF A SIDE, DC-COUPLED
.subckt okemix_board_load outp outn
Rlp outp 0 1k
Clp outp 0 2p
Rln outn 0 1k
Cln outn 0 2p
.ends okemix_board_load

* WHOLE BOARD AROUND ONE OKEMIX
.subckt okemix_board vdd port rfa lop lon ib mode ifp ifn outp outn
Xrf port rfa okemix_board_rf
Xlo lop lon okemix_board_lo
Xbias vdd ib okemix_board_bias
Xmode mode okemix_board_mode
Xif ifp ifn vdd okemix_board_ifcoils
Xload outp outn okemix_board_load
.ends okemix_board
