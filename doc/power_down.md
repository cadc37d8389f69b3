# Power-down

PD is a static CMOS input, high for power-down. While PD is low the mixer runs as before and MODE selects the linear or the gain mode. A TDD receiver holds PD high between its slots, so in power-down every current path is cut and every node is held at a rail, and the mixer must be back within a microsecond of the PD falling edge.

## Circuit

One inverter in okemix_bias makes PDB from PD. The devices sit in the cells whose nodes they hold:

| Device | Cell | Size (W/L um) | In power-down | Reason |
|:--|:--|:--|:--|:--|
| XMcl | bias | pfet 20/0.15 | IB to VDD | The board's IB source then sees no voltage and the 1 Mohm across it no current. Parked anywhere below VDD, IB would draw the source's 50 uA from the supply (design review R22). |
| XMsr | bias | nfet 100/0.15 | opens the reference at its source | At the source its gate has the whole VDD. At the drain it would stand about 0.4 V above its source at ss_cold, and its drop would raise the tails by 6%. At the source they rise by 0.8 to 1.4% (bias_dc on the schematic). |
| XMur | bias | pfet 1/0.15 | reference source to VDD | Left open, the source rose through the reference in subthreshold for microseconds, about 2 nA by its rise of 20 mV a microsecond on some 100 fF (a probe run of the pd bench on the schematic). |
| XMsp, XMsn | bias | lvt pfet 10/0.5, lvt nfet 2/0.15 | open the NB filter at IB | The filter carries no DC, so the gate's resistance only adds to the 4.7 kohm. |
| XMnb | bias | nfet 1/0.15 | NB to VSS | The tails and the buffer sinks off. |
| XMua, XMub | bias | pfet 40/0.15 each | source nodes to VDD | No switch sees VGS or VDS, so the current does not creep down as the switches charge the source nodes (R25). They are mirror images about the tails' axis. |
| XMhp, XMhn | quad | pfet 4/0.15 each | quad gates to VDD | The source nodes' rise kicks the gates through Cgs. Behind the 9.5 kohm gate resistors alone the kick decays with about 22 ns, and the supply current 0.2 us after the edge read 1.1 nA at ss_cold against 0.03 nA settled (pd bench on the schematic). |
| XMh | buffer | pfet 1200/0.18 | opens the followers' drains | Their gates sit at VDD through the IF coils and their outputs drive 1 kohm, so about 1 mA would flow with only the sinks off (R21). |

The header carries the buffer's 3.1 mA in normal operation, with 69 mV across it at ss_cold and 31 mV at tt (an operating point of the extracted buffer alone, NB at 0.79 V). Half its width at L 0.15 leaked 0.33 uA at ff_hot alone, and at L 0.18 a thousandth of that, so the header is drawn at 0.18. The NB filter gate sits near 0.75 V. The first cut's standard pfet (6/0.18 um, body at VDD) and lvt nfet read about 300 kohm together at tt, and held the bias path off for 5.6 us at tt and 21.6 us at ss_cold (turnon_bias on the schematic). An lvt pfet of 10/0.5 um reads about 6 kohm at ss_cold, and its length keeps its leakage in power-down near 60 nA at ff_hot (the device alone at its operating points).

In power-down the pins stand as follows:

| Pin | State |
|:--|:--|
| PD | high |
| IB | at VDD, clamped by XMcl; the board's IB source may stay on |
| MODE | either level, static |
| LOP, LON | AC-coupled, the quad gates held at VDD |
| RFA | at VDD, behind the board's series capacitor |
| IFP, IFN | at VDD through the IF coils |
| OUTP, OUTN | undriven, pulled to VSS by the load |

## Benches and rows

| Bench | Run | Row |
|:--|:--|:--|
| pd | LO and RF at rest, PD rising at 100 ns, 2.2 us, IB source on and off, every corner | pd_current_tt (at most 1 uA at tt), pd_current (at most 5 uA), pd_flat (at most 10%) |
| turnon_bias | LO and RF at rest, start in power-down, PD falling, every corner | turnon_bias: both tails and the buffer supply within 1% by 1000 ns |
| turnon | LO and RF running, start in power-down, PD falling, 1.22 us, once a mode at tt | turnon: the IF line within 0.5 dB by 1000 ns |
| mode_settle | LO and RF running, MODE up and down in one run, every corner | mode_settle: the IF line within 0.5 dB of its new value by 50 ns |

The power-down current is read at the board supply, which feeds the die, the IB source and the loads, as p_lin_mw is. The bench also prints the die VDD pin current, which reads -50 uA with the IB source on because the source's current returns through the clamp into the die. The readings are taken at 0.2, 0.5, 1 and 2 us after the edge from a transient with Gear integration: the trapezoidal rule rang at tens of pA in the held nodes, a tenth of the current at tt. The IF line in turnon and mode_settle is the 374 MHz tone at the load in flat-top windows of 4 IF cycles stepped by one cycle (okemix/settle.py). A settling time is the end of the last window outside the band, from the edge, and the settled value is the last fifth of the run, which must itself be flat.

The planted fault buf_header_bypassed runs the vdf plate of okemix_buf into the VDD strap in the layout and the schematic, so that the followers' drains sit on VDD past the header. pd_current_tt catches it.

## Figures

From `signoff run signoff/okemix.toml -j 8` on 01fa128, all five cells extracted:

| Figure | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| Power-down current, IB source on (nA) | 1.20 | 0.34 | 116 |
| Power-down current, IB source off (nA) | 0.92 | 0.33 | 96 |
| Spread of the four readings, worse case (%) | 0.004 | 0.03 | 0.00001 |
| Bias path within 1% after PD falls (ns) | 377 | 531 | 282 |
| IF line within 0.5 dB after PD falls, linear and gain mode (ns) | 179 and 166 | | |
| IF line within 0.5 dB after a MODE edge, worse edge (ns) | 13.4 | 18.7 | 13.4 |

The MODE settling times are in steps of one IF cycle (2.67 ns). The header costs the buffer 0.004 to 0.014 dB of gain (buffer_gain_drawn), and with the drawn buffer and its header buffer_gain_crossing reads -2.478 dB at ss_hot against its -2.5 dB in the clean-clone CI of 5e7a7e4 (signoff/okemix_crossings.toml), the thinnest margin of this work.
