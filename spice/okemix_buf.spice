* okemix_buf
.subckt okemix_buf ifp ifn outp outn nb vdd vss
* followers, 40/0.15 lvt at gm/ID 9
XMfp vdd ifp outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
XMfn vdd ifn outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
* sinks, 18 reference fingers for 0.9 mA
XMsp outp nb vss vss sky130_fd_pr__nfet_01v8 w=153 l=0.5 nf=18 ad=22.2 as=24.7 pd=158.2 ps=175.8
XMsn outn nb vss vss sky130_fd_pr__nfet_01v8 w=153 l=0.5 nf=18 ad=22.2 as=24.7 pd=158.2 ps=175.8
.ends okemix_buf
