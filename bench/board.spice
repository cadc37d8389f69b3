* OKEMIX board, package and test conditions
*
* Benches set .param frf, prf (available RF power in dBm), lo_amp (LO EMF
* per side, 0.2 V or 0 for no LO), mode0, mode1 and tmode (MODE level before
* and after tmode). The coils, the match and the package are the same at
* every corner. Die VDD and die VSS are nets of their own, joined to the board
* only through their bond wires.

.param fif = 374e6
.param flo = {frf - fif}

* BOND WIRES
* Every wire is 1 nH and 0.1 ohm (about 1 mm). Neighbours at 100 um pitch
* couple through M = 0.2 nH/mm * l * (ln(2l/d) - 1 + d/l), which gives 0.42 nH
* at 100 um, 0.30 nH at 200 um and 0.24 nH at 300 um. Each wire is written
* from its board end, so a positive k is current in the same direction.
* dloop moves the RF wire alone, with its mutuals held, for the loop rows.
.param lbond = 1n
.param dloop = 0
.param kbond1 = 0.42
.param kbond2 = 0.30
.param kbond3 = 0.24

* PADS
* Every signal pad is 100 fF of pad and 200 fF of ESD diodes to die VSS.
* RFA carries the source-node DC and the whole RF swing, so its ESD is the
* kit's analog ESD pad, whose capacitance follows the pad voltage.
.param cpad = 100f
.param cesd = 200f

* MATCH
* The pad reads 10 to 16 ohm with CA on the die, and the match is a high-pass
* L, tuned on the foundry-true cells for the worst S11 over the band and the
* input loop. Cser sits at the pad because RFA carries the source-node DC.
.param lmatch = 1.9n
.param cmatch = 1.55p

* RF SOURCE, 50 OHM, MATCH AND THE RF PAD GROUP
* Pads G1, RFA and G2 sit at 100 um pitch, so the RF wire returns through
* the two ground wires beside it and the input loop is about 0.8 nH.
.subckt okemix_board_rf port rfa vdd vss
Vrf emf 0 dc 0 ac 1 sin(0 {sqrt(0.4 * pwr(10, prf / 10))} {frf})
Rrf emf port 50
Lsh port lsh {lmatch}                      $ shunt arm
Rsh lsh 0 {2 * 3.14159265 * 2.6e9 * lmatch / 50} $ Q 50 at 2.6 GHz
Cser port cser {cmatch}                    $ series arm, also the DC block
Rser cser bond {1 / (2 * 3.14159265 * 2.6e9 * cmatch * 50)} $ Q 50 at 2.6 GHz
Lrf bond rf_r {lbond + dloop}
Rrf_w rf_r rfa 0.1
Cpad rfa vss {cpad}
* The kit's analog ESD pad: five 1 x 50 um stripes each way, each stripe its
* own device with the ESD model's 1.11 ohm in series. 710 fF in all at tt with
* RFA at 0.35 V (91 fF a stripe to VSS, 51 fF a stripe to VDD). Both diodes
* discharge into the rail clamp of the clamped supply pads, which conducts only
* in a discharge and is left out.
XDesd_n1 vss rfa sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=102
XDesd_n2 vss rfa sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=102
XDesd_n3 vss rfa sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=102
XDesd_n4 vss rfa sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=102
XDesd_n5 vss rfa sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=102
XDesd_p1 rfa vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
XDesd_p2 rfa vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
XDesd_p3 rfa vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
XDesd_p4 rfa vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
XDesd_p5 rfa vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=102
Lg1 0 g1_r {lbond}
Rg1_w g1_r vss 0.1
Lg2 0 g2_r {lbond}
Rg2_w g2_r vss 0.1
Krf_g1 Lrf Lg1 {kbond1 * sqrt(lbond / (lbond + dloop))}
Krf_g2 Lrf Lg2 {kbond1 * sqrt(lbond / (lbond + dloop))}
Kg1_g2 Lg1 Lg2 {kbond2}
.ends okemix_board_rf

* SUPPLY PAD GROUP
* G3, VDD, VDD and G4 at 100 um pitch, away from the RF group.
.subckt okemix_board_supply vdd vdd_die vss
Lg3 0 g3_r {lbond}
Rg3_w g3_r vss 0.1
Lv1 vdd v1_r {lbond}
Rv1_w v1_r vdd_die 0.1
Lv2 vdd v2_r {lbond}
Rv2_w v2_r vdd_die 0.1
Lg4 0 g4_r {lbond}
Rg4_w g4_r vss 0.1
Kg3_v1 Lg3 Lv1 {kbond1}
Kv1_v2 Lv1 Lv2 {kbond1}
Kv2_g4 Lv2 Lg4 {kbond1}
Kg3_v2 Lg3 Lv2 {kbond2}
Kv1_g4 Lv1 Lg4 {kbond2}
Kg3_g4 Lg3 Lg4 {kbond3}
.ends okemix_board_supply

* SIGNAL PAD AND ITS WIRE
.subckt okemix_board_pad die board vss
Cpad die vss {cpad + cesd}
Lw board wire {lbond}
Rw wire die 0.1
.ends okemix_board_pad

* LO, ANTIPHASE SINE BEHIND 50 OHM A SIDE
.subckt okemix_board_lo lop lon vss
Vlop ep 0 dc 0 sin(0 {lo_amp} {flo})
Vlon en 0 dc 0 sin(0 {-lo_amp} {flo})
Rlop ep lop_b 50
Rlon en lon_b 50
Xpadp lop lop_b vss okemix_board_pad
Xpadn lon lon_b vss okemix_board_pad
.ends okemix_board_lo

* BIAS CURRENT FROM VDD
* ib_on 0 turns the source off, for the power-down rows (design review R22).
.subckt okemix_board_bias vdd ib ib_on=1
Ib vdd ib dc {50u * ib_on}
Rib vdd ib 1meg
.ends okemix_board_bias

* MODE THROUGH 1 KOHM, 1 NS EDGES
.subckt okemix_board_mode mode
Vmode drive 0 pulse({mode0 * vdd} {mode1 * vdd} {tmode} 1n 1n 1 2)
Rmode drive mode 1k
.ends okemix_board_mode

* PD THROUGH 1 KOHM, 1 NS EDGES
* Low (running) unless a bench passes pd0, pd1 and tpd to the board.
.subckt okemix_board_pd pd pd0=0 pd1=0 tpd=1
Vpd drive 0 pulse({pd0 * vdd} {pd1 * vdd} {tpd} 1n 1n 1 2)
Rpd drive pd 1k
.ends okemix_board_pd

* IF COILS, Q 20 AT 374 MHZ, BEHIND THE IF PADS
.subckt okemix_board_ifcoils ifp ifn vdd vss
Lifp vdd ifp_r 33n
Rifp ifp_r ifp_b 3.877                 $ Q 20 at 374 MHz
Lifn vdd ifn_r 33n
Rifn ifn_r ifn_b 3.877                 $ Q 20 at 374 MHz
Xpadp ifp ifp_b vss okemix_board_pad
Xpadn ifn ifn_b vss okemix_board_pad
.ends okemix_board_ifcoils

* NEXT STAGE, 1 KOHM AND 2 PF A SIDE, DC-COUPLED BEHIND THE OUTPUT PADS
.subckt okemix_board_load outp outn loadp loadn vss
Xpadp outp loadp vss okemix_board_pad
Xpadn outn loadn vss okemix_board_pad
Rlp loadp 0 1k
Clp loadp 0 2p
Rln loadn 0 1k
Cln loadn 0 2p
.ends okemix_board_load

* WHOLE BOARD AROUND ONE OKEMIX
* Die pins on the left of the RF port, board nets on its right.
.subckt okemix_board vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp outn port loadp loadn
+ ib_on=1 pd0=0 pd1=0 tpd=1
Xrf port rfa vdd_die vss_die okemix_board_rf
Xsupply vdd vdd_die vss_die okemix_board_supply
Xlo lop lon vss_die okemix_board_lo
Xbias vdd ib okemix_board_bias ib_on={ib_on}
Xmode mode okemix_board_mode
Xpd pd okemix_board_pd pd0={pd0} pd1={pd1} tpd={tpd}
Xif ifp ifn vdd vss_die okemix_board_ifcoils
Xload outp outn loadp loadn vss_die okemix_board_load
.ends okemix_board
