* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb pd vdd vss
* FOLLOWERS
* L 0.25 rather than 0.15 because at L 0.15 gm/gds falls to 8.5 at ff_hot (VDS 0.6).
* The width is one and a half times the first cut's. The extra gm makes up for
* the lvt sinks' low current at the ss_hot crossing. Width must not grow much
* further, because each 40 um adds about 26 fF to the IF node and about 0.013 to
* the loaded gain-mode Q at ss_cold, which has an aim of 3.
XMfp vdf ifp sourcep vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm/ID 12, tt, L 0.25: 12.9 uA/um, gm/gds 45
XMfn vdf ifn sourcen vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm/ID 12, tt, L 0.25: 12.9 uA/um, gm/gds 45

* POWER-DOWN HEADER
* The followers' gates are the IF nodes, which the off-chip coils hold at VDD, and
* their outputs drive the 1 kohm loads, so the drain path is cut in power-down
* (design review R21). One header for both followers on the cell's axis: the
* differential signal currents cancel in it.
XMh vdf pd vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.18 nf=120 ad=174 as=175.45 pd=1234.8 ps=1247.3 $ 69 mV at 3.1 mA at ss_cold, extracted; L 0.18 leaks a thousandth of L 0.15 at ff_hot

* SINKS
* The lvt device on NB sits at gm/ID 6.6, in strong inversion, so its channel
* noise is about half that of a standard sink at gm/ID 12 for the same current.
* Its current is within 5% of the standard sinks' at the three corners, and 12%
* low at the ss_hot crossing.
XMsp sourcep nb vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm/ID 6.6 at VGS 0.76, tt, L 1: 10.7 uA/um
XMsn sourcen nb vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm/ID 6.6 at VGS 0.76, tt, L 1: 10.7 uA/um

* OUTPUT RESISTORS
* At the LO the board load behind its bond wire is about 20 ohm and capacitive,
* so the follower's output resistance sets how much of the LO on the IF nodes
* reaches the load. These resistors put it back near the first cut's. Their own
* noise grows with the value, so a larger one buys LO rejection with noise figure.
* Twelve strips of the widest kit width at 0.79 um give 9.79 ohm a side at tt,
* as the former single body of 60 by 0.5 um did (9.79 ohm). Magic's DRC needs a
* body of 0.51 um at least, where ten strips would give 10.16 ohm.
XRop1 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79 $ 117.5 ohm a strip, 12 in parallel
XRop2 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop3 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop4 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop5 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop6 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop7 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop8 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop9 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop10 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop11 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRop12 sourcep outp vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon1 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79 $ 117.5 ohm a strip, 12 in parallel
XRon2 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon3 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon4 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon5 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon6 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon7 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon8 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon9 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon10 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon11 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRon12 sourcen outn vss sky130_fd_pr__res_high_po w=5.73 l=0.79
.ends okemix_buf
