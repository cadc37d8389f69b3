* okemix_tank
.subckt okemix_tank ifp ifn mode vdd vss
* TANK CAPACITORS
* Sized with the IF pad, its ESD and bond wire, the quad drains, buffer gate and
* wiring on the node, and for Magic's extraction, which adds about 4% to each
* MIM. The drawn tank alone resonates near 386 MHz at tt, a little high, so the
* gain mode at cap high (368 MHz at ss_cold) keeps its step.
XCp ifp vss sky130_fd_pr__cap_mim_m3_1 w=47.6 l=47.6
XCn ifn vss sky130_fd_pr__cap_mim_m3_1 w=47.6 l=47.6

* LINEAR PAIR
* Below the 125 ohm of the plan, to buy the gain step 1 dB of margin from the
* linear gain's margin. The tank alone reads at least 100 ohm a side at ff_hot.
XRlp ifp xlp vss sky130_fd_pr__res_high_po w=5.73 l=0.95 $ 124 ohm, for about 110 ohm a side in circuit
XRln ifn xln vss sky130_fd_pr__res_high_po w=5.73 l=0.95 $ 124 ohm
XMl xlp mode xln vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 18 ohm on at tt, 38 ohm at ss_cold

* GAIN PAIR
* The switch is half the linear one, so its on resistance takes about the same share
* of the pair resistance in both modes.
XRgp ifp xgp vss sky130_fd_pr__res_high_po w=5.73 l=4.45 $ 327 ohm, for 235 ohm a side with the coil and quad across it
XRgn ifn xgn vss sky130_fd_pr__res_high_po w=5.73 l=4.45 $ 327 ohm
XMg xgp modeb xgn vdd sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2 $ 35 ohm on at tt, 76 ohm at ss_cold

* MODE INVERTER
XMip modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, drives only the gain switch gate
XMin modeb mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for a mid-rail threshold
.ends okemix_tank
