* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
* FOLLOWERS
* L 0.25 rather than 0.15 because at L 0.15 gm/gds falls to 8.5 at ff_hot (VDS 0.6).
* The width is three times the first cut's to lower the noise. It adds about
* 100 fF to each IF node and lifts the sources by 70 mV, which the sinks need at ss_cold.
XMfp vdd ifp sourcep vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ gm/ID 15, tt, L 0.25: 7.1 uA/um, gm/gds 49
XMfn vdd ifn sourcen vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ gm/ID 15, tt, L 0.25: 7.1 uA/um, gm/gds 49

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
* reaches the load. The wide follower alone let about 2.5 dB more through against
* the IF, and these resistors put its output resistance back near the first cut's.
* Their own noise is about a sixth of the IF side at tt, so a larger value buys
* LO rejection with noise figure.
XRop sourcep outp vss sky130_fd_pr__res_high_po w=23 l=0.5 $ about 25 ohm, 12 mV at the load current at tt
XRon sourcen outn vss sky130_fd_pr__res_high_po w=23 l=0.5 $ about 25 ohm, 12 mV at the load current at tt
.ends okemix_buf
