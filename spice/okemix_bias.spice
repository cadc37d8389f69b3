* okemix_bias
.subckt okemix_bias ib nb ta tb pd pdb vdd vss
* reference
* Its source sits on the power-down switch XMsr, whose drop raises the tails by
* about its drop times gm/ID.
XMref ib ib sref vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 nf=1 ad=2.47 as=2.47 pd=17.6 ps=17.6    $ gm/ID 12, tt, L 0.5: 5.9 uA/um

* TAILS
* 46 reference fingers each, 2.2 mA at tt. The tail has to carry the RF current and
* the 2fLO current of its pair, which is about half the tail, and still leave the
* pair conducting at every LO crossing.
XMta ta nb vss vss sky130_fd_pr__nfet_01v8 w=391 l=0.5 nf=46 ad=56.69 as=59.16 pd=404.3 ps=421.9    $ gm/ID 12, tt, L 0.5: 5.9 uA/um
XMtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=391 l=0.5 nf=46 ad=56.69 as=59.16 pd=404.3 ps=421.9    $ gm/ID 12, tt, L 0.5: 5.9 uA/um

* NB filter
* Keeps RF on one tail drain off the other tail through the shared gate
XRnb nbi nb vss sky130_fd_pr__res_high_po w=1.41 l=20 $ about 4.7 kohm, carries no DC
XCnb nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, about 40 MHz corner with XRnb, far below the RF

* POWER-DOWN
* PD high cuts every current path and holds every node (design review R22, R25).
* The inverter is the MODE inverter's size: PD is static.
XMpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static
XMni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for a mid-rail threshold
* IB to VDD, so the board's IB source sees no voltage and the 1 Mohm across it no current
XMcl ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ IB 17 mV above VDD at tt while it sinks the IB source's 50 uA
* The reference opened at its source, where the switch has the whole VDD on its
* gate. At its drain the switch's gate would stand only about 0.4 V above its
* source at ss_cold, and its drop would raise the tails by 6%.
XMsr sref pdb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=102.9 ps=113.19 $ about 0.4 mV at 50 uA; the tails read 0.8 to 1.4% higher than before it (bias_dc)
* The reference's source to VDD. Left open, it creeps up through the reference in
* subthreshold for microseconds, and the supply current with it.
XMur sref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds only the switch's leakage
* The NB filter opened, a transmission gate at the filter's input. It carries no
* DC, and its on resistance adds to XRnb's 4.7 kohm.
XMsn ib pdb nbi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off near 0.75 V with its body effect, the pfet carries it there
XMsp ib pd nbi vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt: near 0.79 V at ss_cold a standard 10/0.18 pfet reads 69 kohm even with its body on its source, this one 6 kohm; L 0.5 keeps its leakage in power-down near 60 nA at ff_hot
* NB to VSS: the tails and the buffer sinks off
XMnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges about 6 pF in a few ns
* The source nodes to VDD, so that no switch sees VGS or VDS (R25)
XMua ta pdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6 $ with XMub charges the 20 pF of the source nodes within 0.2 us; 4 um left 54 uA flowing then at ss_cold
XMub tb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.6 $ equal to XMua, for the balun
.ends okemix_bias
