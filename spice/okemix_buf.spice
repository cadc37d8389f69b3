* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
* FOLLOWERS
* L 0.25 rather than 0.15 because at L 0.15 gm/gds falls to 8.5 at ff_hot (VDS 0.6).
XMfp vdd ifp outp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34
XMfn vdd ifn outn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34

* SINKS
* 26 reference fingers sink about 1.24 mA at tt, and the load takes 0.4 mA more.
* 22 fingers left the follower at 13.0 mS and -2.52 dB at ss, 1.08 V and 70 C.
XMsp outp nb vss vss sky130_fd_pr__nfet_01v8 w=221 l=0.5 nf=26 ad=32.05 as=34.51 pd=228.5 ps=246.1 $ gm/ID 12, tt, L 0.5: 5.9 uA/um
XMsn outn nb vss vss sky130_fd_pr__nfet_01v8 w=221 l=0.5 nf=26 ad=32.05 as=34.51 pd=228.5 ps=246.1 $ gm/ID 12, tt, L 0.5: 5.9 uA/um
.ends okemix_buf
