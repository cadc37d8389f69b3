* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
* FOLLOWERS
* L 0.25 rather than 0.15 because at L 0.15 gm/gds falls to 8.5 at ff_hot (VDS 0.6).
XMfp vdd ifp outp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34
XMfn vdd ifn outn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34

* SINKS
* 22 reference fingers sink about 1.05 mA at tt, and the load takes 0.4 mA more.
XMsp outp nb vss vss sky130_fd_pr__nfet_01v8 w=187 l=0.5 nf=22 ad=27.12 as=29.58 pd=193.4 ps=211 $ gm/ID 12, tt, L 0.5: 5.9 uA/um
XMsn outn nb vss vss sky130_fd_pr__nfet_01v8 w=187 l=0.5 nf=22 ad=27.12 as=29.58 pd=193.4 ps=211 $ gm/ID 12, tt, L 0.5: 5.9 uA/um
.ends okemix_buf
