* okemix_quad
.subckt okemix_quad lop lon sa sb ifp ifn pdb vdd vss
* LO coupling
* 1.9 pF against about 0.11 pF of gate and wire load keeps 94% of the LO at the gates
XCp lop gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCn lon gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias to VDD
* About 9.5 kohm, over ten times the gate reactance at the LO, and 18 ns with the coupling cap
XRp gp vdd vss sky130_fd_pr__res_high_po w=1.41 l=40
XRn gn vdd vss sky130_fd_pr__res_high_po w=1.41 l=40
* In power-down the gates are shorted to VDD as well, because the source nodes'
* rise to VDD kicks them through the switches' Cgs. Behind XRp and the coupling
* cap alone the kick decays with about 22 ns and still left 1.1 nA at 0.2 us.
XMhp gp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.5 kohm at ss_cold, 6 fF on each gate
XMhn gn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMhp

* SWITCHES
* Pair A on the RF pad, pair B on the T-network output. 1.1 mA per switch at balance.
* The width is kept near the low end because 2fLO ripple and LO feedthrough at the
* IF output grow with it, and the sink headroom at ss_cold sets the floor.
XM1 ifp gp sa vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9    $ gm/ID 10.7, tt, L 0.15: 20.0 uA/um
XM2 ifn gn sa vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9    $ gm/ID 10.7, tt, L 0.15: 20.0 uA/um
XM3 ifn gp sb vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9    $ gm/ID 10.7, tt, L 0.15: 20.0 uA/um
XM4 ifp gn sb vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9    $ gm/ID 10.7, tt, L 0.15: 20.0 uA/um
.ends okemix_quad
