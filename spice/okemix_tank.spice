* okemix_tank
.subckt okemix_tank ifp ifn mode vdd vss
* TANK CAPACITORS
* Sized on the foundry-true extraction (Magic less its met4 over met3 term under
* the MIM) with the IF pad, its ESD and bond wire on the node. The tank alone
* puts the gain mode at 377.6 MHz at tt, which is the quad-loaded node at 371 MHz.
XCp ifp vss sky130_fd_pr__cap_mim_m3_1 w=47.6 l=47.6
XCn ifn vss sky130_fd_pr__cap_mim_m3_1 w=47.6 l=47.6

* LINEAR PAIR
* The off gain switch loads this mode through the gain resistors, so the pair is
* set by the tank alone at ff_hot (at least 100 ohm a side, 101.6 read).
XRlp ifp xlp vss sky130_fd_pr__res_high_po w=5.73 l=0.95 $ about 127 ohm
XRln ifn xln vss sky130_fd_pr__res_high_po w=5.73 l=0.95 $ about 127 ohm
XMl xlp mode xln vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 18 ohm on at tt, 38 ohm at ss_cold

* GAIN PAIR
* The switch is wide so that little of the pair is on resistance, which doubles
* at ss_cold. That keeps the loaded Q at ss_cold within 3 and the step at the
* fast, cold, high-passive crossing.
XRgp ifp xgp vss sky130_fd_pr__res_high_po w=5.73 l=4.45 $ about 325 ohm
XRgn ifn xgn vss sky130_fd_pr__res_high_po w=5.73 l=4.45 $ about 325 ohm
XMg xgp modeb xgn vdd sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2 $ about 9 ohm on at tt, 19 ohm at ss_cold

* MODE INVERTER
XMip modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives only the gain switch gate
XMin modeb mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for a mid-rail threshold
.ends okemix_tank
