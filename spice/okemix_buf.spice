* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
* FOLLOWERS
* L 0.25 rather than 0.15 because at L 0.15 gm/gds falls to 8.5 at ff_hot (VDS 0.6).
XMfp vdd ifp outp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34
XMfn vdd ifn outn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34

* SINKS
* The lvt device on NB sits at gm/ID 6.6, in strong inversion, so its channel
* noise is about half that of a standard sink at gm/ID 12 for the same current.
* Its current follows the standard reference within 6% over the three corners.
XMsp outp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm/ID 6.6 at VGS 0.76, tt, L 1: 10.7 uA/um
XMsn outn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ gm/ID 6.6 at VGS 0.76, tt, L 1: 10.7 uA/um
.ends okemix_buf
