# Balun, T-network capacitors and input match

## Design

The RF pad (RFA) drives the source node of quad pair A directly. The T-network `okemix_tnet` (in spice/okemix.spice) drives the source node of pair B (RFB) in antiphase. It holds two on-die coils LT from RFA to RFM and from RFM to RFB, the shunt capacitor CT at RFM and the output capacitor CB at RFB, both in `okemix_tcap`. RFM and RFB are internal nets of `okemix`. The coils are lumped, with a series resistance that gives Q 10 at 2.6 GHz, because the kit has no inductor device and Magic extracts none.

| Part | Value | Made of |
|:--|:--|:--|
| LT (two coils) | 0.543 nH, 0.887 ohm, 82 fF to the substrate at each end | lumped spirals, Q 10 at 2.6 GHz (section Coils at their tolerance) |
| CT | 10.83 pF at nominal cap, two halves of 6 units | 12 units of cap_mim_m3_1, 21.1 x 21.1 um |
| CB | 6.03 pF at nominal cap | 7 units of cap_mim_m3_1, 20.6 x 20.6 um |
| CA | 3.44 pF at nominal cap | 4 units of cap_mim_m3_1, 20.6 x 20.6 um |
| Junction to CT strap | 50 pH, 0.1 ohm | held estimate (doc/layout.md) |
| RFB to CB strap | 20 pH, 0.05 ohm | held estimate |
| RFA, RFM, RFB wire | 60 fF, 30 fF, 60 fF | estimate |

These are the values after the work on the coils' window below. The sections that follow keep the earlier steps and their figures, each with the run that made it.

A 20 um unit reads 0.812 pF at nominal cap, 0.914 pF at cap high and 0.716 pF at cap low (+12.6% and -11.8%), measured by a hand AC run of a single unit in ngspice at each cap corner. All units are equal and 20 um.

CT is only about 7 ohm at 2.6 GHz, so inductance in series with it detunes the T. With 0.3 nH between the coil junction and CT instead of 50 pH, balun_ac at tt reads 5.4 dB and 88 degrees of error (one run with the wire estimate edited by hand). The wire from the junction to the CT array must therefore be drawn short and wide.

### Source-node load

Each source node is loaded by its quad pair and its tail sink. We measured that load in a copy of the conv deck (hand-run in build/, not part of the project), with a zero-volt source in series between each node and its pair plus tail. The admittance is the RF tone of that current over the RF tone of the node voltage, taken over the linear-mode window with the LO running.

| Corner | G at RFA | G at RFB | C at RFA | C at RFB |
|:--|:--|:--|:--|:--|
| tt | 15.4 to 15.5 mS | 15.4 mS | 0.24 to 0.25 pF | 0.25 pF |
| ss_cold | 15.8 to 15.9 mS | 15.6 mS | 0.30 pF | 0.29 to 0.30 pF |
| ff_hot | 14.9 to 15.0 mS | 14.9 to 15.0 mS | 0.20 to 0.21 pF | 0.22 pF |

The conductance was near 15.4 mS, not the 20 mS first assumed. The quad's larger tails later raised it, and a copy of the quad_tail run of the joined mixer at -30 dBm reads 21.1 and 20.9 mS with 0.35 pF at tt. The balun_ac bench loads RFA and RFB each with 21 mS (swept at 0.85, 1.0 and 1.15) and 0.35 pF.

### Choice of LT, CT and CB

We fitted a linear model of the network, the node loads and the board match in numpy (build/diag, not landed). It reproduces the first-cut conv results within 0.1 dB of balun amplitude, 0.5 degree of phase and 0.3 dB of S11 at all three corners. We then searched LT from 0.4 to 1.2 nH, CT from 5 to 23 units and CB from 1 to 13 units, at cap low, nominal and cap high, node conductance at 0.85 to 1.15 of typical, and 2.5, 2.6 and 2.69 GHz, with the match fitted for each candidate. The pick is the one with the largest worst-case margin to 2 dB, 15 degrees and -8 dB together.

The phase error cannot go much below 9 degrees over the cap spread. Phase is what limits the network, and S11 is what limits the match. The first-cut values (LT 0.7 nH, CT 13 units, CB 6 units) gave 18 degrees at ss_cold and 2.69 GHz.

### Board match

The pad looks like 5.5 + j9 to 7.8 + j10 ohm at tt across the band (from the saved nodes of the first-cut conv run at tt, schematic), and the 1 nH bond wire adds about j16. The match is a low-pass L. Cser (9 pF) at the pad trims the series reactance and blocks the source-node DC, and Csh (2.9 pF) at the port completes the transformation. Both have Q 50 at 2.6 GHz. The bond wire (1 nH, 0.1 ohm) and pad (100 fF) estimates are kept.

The match depends on the bond wire. In the numpy model of the network (a hand run, not in the project) the worst S11 is -11.8 dB at 1 nH, -10.1 dB at 0.9 nH and -9.8 dB at 1.1 nH, so the bond wire must be known within about 0.1 nH.

Vrf now carries `ac 1` for the AC bench. The transient is unchanged by it.

## Returns, CA and the drawn tcap

Once die VSS sat on its bond wires, the input loop became the RF wire less its mutual with the two ground wires beside it, about 0.8 nH by hand, and the low-pass match above lost -8 dB within 0.2 nH of it. The pad of about 5 + j10 ohm was too low a resistance for any match to hold over the loop. Four MIM units (CA, 3.2 pF) now sit from RFA to VSS in okemix_tcap. They resonate most of the pad's inductive susceptance, so the pad reads about 20 ohm, and the match is a high-pass L: Cser at the pad (also the DC block) and Lsh at the port. The ideal T gives V(RFB) = -V(RFA) whatever loads node A, so CA costs the balun little.

| Part | Value | Made of |
|:--|:--|:--|
| CA | 3.25 pF at nominal cap | 4 units of cap_mim_m3_1, 20 x 20 um |
| CT | 8.12 pF at nominal cap, two halves of 5 units | 10 units of cap_mim_m3_1, 20 x 20 um |
| CB | 6.50 pF at nominal cap | 8 units of cap_mim_m3_1, 20 x 20 um |
| Cser | 1.7 pF, Q 50 | board, at the pad |
| Lsh | 2.2 nH, Q 50 | board, at the port |
| Junction to CT | 50 pH held (8.5 pH estimated from the drawn star) | okemix_tnet |
| RFB to CB | 20 pH held (12 pH estimated) | okemix_tnet |
| Coil coupling | 0 held, rows at -0.05 and +0.05 | okemix_tnet |

We chose CA, Cser and Lsh from AC sweeps of the network with the board (build/explore, hand runs, not landed) over the three corners, the node conductance at 0.85 to 1.15 of typical and the loop estimate plus and minus 0.2 nH, then retuned Cser from 1.5 to 1.7 pF with conv on the extracted cells, where the worst S11 over the band edges and the loop read -11.4 dB at ss_cold, -11.6 dB at ff_hot and -16.3 dB at tt (signoff sim runs of conv, extracted, at 2.5 and 2.69 GHz). CT went from eleven units to ten for the star, because ten units hold the balun with more inductance to CT and Magic's extraction adds about 4.8% to every unit (doc/layout.md).

## Centring on foundry values and the RF pad ESD

Magic counts the met4 over met3 overlap under every MIM as wiring, so the drawn tcap extracted about 4.8% high, and CT (ten units) had been chosen against that count. On the foundry-true view (doc/layout.md, Extraction) the old tcap read 14.08 degrees at ff_hot and 4.94 at ss_cold in balun_ac with the held straps, and 15.53 degrees at ff_hot with 17 pH to CT, so the strap row missed. Silicon has the foundry value, so the network is now centred on that view.

The T-network moves one way with the cap corner and the other way with the strap. More capacitance (ss_cold) and more strap inductance raise the error at ss_cold, and less of both raise it at ff_hot. Centred on the held straps alone, the error at ss_cold and ff_hot meets near 11 degrees, but the 67 pH case then reads 15.3 degrees at ss_cold. We therefore centre on the worst case of balun_ac at each corner (held straps, both CT strap cases, the CB strap and both coil couplings), which are exactly the rows that must hold.

We swept CT, CB and LT on the foundry-true view (`signoff sim` of balun_ac with scaled MIM units in a netlist copy under build/, hand runs at commit d893320). CA does not enter the ratio from A to B. A longer LT with less capacitance (1.2 and 1.4 times) made ff_hot worse, and a shorter one (0.85 times) made ss_cold worse. CB above CT raised the amplitude error to 2.0 dB. The best centre keeps LT at 0.65 nH and scales CT, CB and CA together by 6%, which is every tcap unit at 20.6 um instead of 20 um.

| Part | Value at nominal cap | Made of |
|:--|:--|:--|
| CA | 3.44 pF | 4 units of cap_mim_m3_1, 20.6 x 20.6 um |
| CT | 8.61 pF, two halves of 5 units | 10 units, 20.6 x 20.6 um |
| CB | 6.89 pF | 8 units, 20.6 x 20.6 um |

The MIM-scale sweep below scales every MIM of the foundry-true netlists by plus and minus 2.4% around the drawn size (`make mim-sweep` on commit d2a1c78, with the RF pad ESD and the recentred tank, strap rows at 17.4 and 67.4 pH). The worst case of balun_ac reads 13.79 degrees at ss_cold and 13.36 degrees at ff_hot at the drawn size, 0.4 degree apart. At +2.4% ss_cold reaches 16.86 degrees. Magic's raw count is not at +2.4%: on Magic's raw view balun_ac read 13.88 degrees at ss_cold with the held straps, which this sweep reaches only near +4.5% (design review R29). The last column is the gain-mode resonance of tank_ac, 377.6 MHz at tt against the 375 MHz middle of tank_tuning (doc/tank.md).

| MIM scale | Corner | Phase error, worst case (deg) | Phase error, held straps (deg) | Gain-mode tank resonance (MHz) |
|--:|:--|--:|--:|--:|
| 0.976 | ss_cold | 11.04 | 7.52 | 363.0 |
| 0.976 | tt | 9.63 | 7.66 | 381.7 |
| 0.976 | ff_hot | 14.24 | 12.72 | 401.8 |
| 0.988 | ss_cold | 12.38 | 8.56 | 361.1 |
| 0.988 | tt | 9.17 | 7.14 | 379.6 |
| 0.988 | ff_hot | 13.80 | 12.25 | 399.7 |
| 1.0 | ss_cold | 13.79 | 9.69 | 359.2 |
| 1.0 | tt | 8.71 | 6.62 | 377.6 |
| 1.0 | ff_hot | 13.36 | 11.78 | 397.6 |
| 1.012 | ss_cold | 15.28 | 10.88 | 357.3 |
| 1.012 | tt | 8.26 | 6.10 | 375.7 |
| 1.012 | ff_hot | 12.93 | 11.31 | 395.6 |
| 1.024 | ss_cold | 16.86 | 12.14 | 355.4 |
| 1.024 | tt | 7.80 | 5.57 | 373.7 |
| 1.024 | ff_hot | 12.50 | 10.84 | 393.5 |

The RF pad then had the kit's generic ESD diodes in the board (bench/board.spice), since replaced by the kit's analog ESD pad (section Match with the ESD pad): sky130_fd_pr__diode_pw2nd_05v5 of 2 x 50 um from VSS to RFA and sky130_fd_pr__diode_pd2nw_05v5 of 2 x 70 um from RFA to VDD, 207 fF in all at tt with RFA at about 0.35 V. balun_ac holds RFA and RFB at VDD less 0.85 V through the node loads, so the diodes sit at their working bias there too. They leave the ratio from A to B unchanged and moved the worst S11 of balun_ac by about 1 dB. No match change was needed: conv at tt reads S11 of -21.4 dB across the band and -15.4 dB worst with the input loop 0.2 nH off (`signoff sim signoff/okemix.toml conv --corner tt`, commit 5b7cafb).

## Coils at their tolerance

The two coils were ideal 0.65 nH inductors, and the network held only on exact coils: the worst balun_ac case failed from about +1.2% of coil inductance at ss_cold and from about -5% at ff_hot (design review R26). An on-die spiral is not known to better than a few percent, so each coil is now a spiral of stated geometry with its capacitance to the substrate, both coils are held at plus and minus 3% by own rows, and the network is centred on the widest window that the strap and coil cases allow together.

### Spiral model

Each coil is a square spiral of 2 turns, 20 um wide on met5 strapped to met4, 3 um apart and 143.5 um outside, beside the core. The inductance comes from the modified Wheeler formula for a square spiral (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999, section II),

L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho), with d_avg = (d_out + d_in) / 2 and rho = (d_out - d_in) / (d_out + d_in),

which gives 0.543 nH for d_out = 143.5 um and d_in = 57.5 um. The track is about 4 n d_avg = 804 um long. With met4 (47 mohm/sq) and met5 (29 mohm/sq) in parallel the DC resistance is 0.72 ohm, a Q of 12.4 at 2.6 GHz, and the model keeps Q 10 (0.887 ohm) for the skin effect, current crowding and substrate loss that the DC figure leaves out.

The capacitance to the substrate is the track area times Magic's met4 to substrate coefficient of the kit (8.42 aF/um2) plus the outer and inner edges of the spiral times its fringe coefficient (36.68 aF/um). The edges that face the neighbouring turn 3 um away are left out of the fringe. That is 16080 um2 and 804 um of edge, 135 fF and 30 fF, 165 fF in all. As in the usual pi model of a spiral, half of it sits at each end, here in series with the 21.6 ohm substrate resistance of the kit's spiral model, because no substrate extraction exists. The capacitance across each coil (turn to turn and the underpass) is left out: 10 fF across 0.543 nH moves the coil's effective inductance by 0.3% at 2.6 GHz, well inside the rows' 3%.

The kit's nearest spiral, sky130_fd_pr__ind_03_90, puts 54 fF through 21.6 ohm to the substrate at each outer end for two halves of 0.76 nH, and 8.3 fF across. Our coil puts 82 fF at each end for 0.543 nH, about 1.5 times the kit's figure on less inductance, because the strapped track is wide for Q and met4 lies nearer the substrate than met5. So the estimate errs on the side of more capacitance. RFM carries two coil ends, 164 fF against CT's 10.83 pF.

okemix_tnet takes lt_scale, the inductance of both coils as a fraction of the estimate, with the loss held at the drawn coil's. balun_ac and conv pass it on. The rows are:

| Row | Bench and figure | Cases | Limit |
|:--|:--|:--|:--|
| tnet_amp_coil | balun_ac.tnet_amp_err_db | lt_scale 0.97 and 1.03, held straps | at most 2 dB |
| tnet_phase_coil | balun_ac.tnet_phase_err_deg | lt_scale 0.97 and 1.03, held straps | at most 15 deg |
| balun_phase_coil | conv.balun_phase_err_deg | lt_scale 0.97 and 1.03, 2.5, 2.6 and 2.69 GHz | at most 15 deg |

### Centring for the window

With the coil capacitance and the kit's ESD pad at RFA in place, the old network (0.65 nH, CT 8.61 pF, CB 6.89 pF) read 15.32 degrees at ss_cold with 67.4 pH to CT, so tnet_phase_ct_strap missed before any coil tolerance (`signoff sim signoff/okemix.toml balun_ac --corner ss_cold,ff_hot`, uncommitted tree on ea419a5). We searched the network in two steps, both hand runs outside the tree: a numpy model of the lumped T for the direction, and then `signoff sim` of balun_ac on scratch tcap netlists (the foundry-true wiring of the drawn tcap with CT, CB and CA units of any count and size) for the figures. The objective was the worst phase error over the strap rows at the nominal coils and over the held straps with both coils at plus and minus 5%, at ss_cold, tt and ff_hot, with the amplitude error under 2 dB.

For each LT, CT and CB trade along a narrow valley, in which more CT needs less CB. The best points on it read as follows (objective in degrees, amplitude error in dB, worst over the three corners).

| LT (nH) | CT (pF) | CB (pF) | Worst phase error | Amplitude error |
|--:|--:|--:|--:|--:|
| 0.65 | 8.5 | 6.59 | 13.62 | 1.49 |
| 0.65 | 9.0 | 5.61 | 13.92 | 0.92 |
| 0.65 | 10.0 | 4.24 | 13.64 | 1.58 |
| 0.55 | 10.3 | 6.79 | 13.27 | 0.96 |
| 0.55 | 10.8 | 6.05 | 13.36 | 0.79 |
| 0.50 | 11.0 | 7.67 | 12.94 | 1.07 |
| 0.50 | 12.0 | 6.30 | 13.07 | 0.90 |

The phase slope of each L-C stage near its resonance grows with that stage's Q. Node B, whose susceptance is set by CB and whose conductance is pair B's, is the steep stage: its Q (susceptance over conductance at 2.6 GHz, tt, 21 mS) goes from 5.68 in the old network to 5.07 in the new one. Node M, where CT faces the conductance that the output stage presents (0.20 S before, 0.37 S now), has a Q of 0.70 before and 0.47 now. Both figures are from the numpy model of the lumped network at nominal values. We tried three ways to widen the window:

- **Impedance level.** Halving LT and doubling CT keeps the shunt resonance and lowers both stages' Q. From 0.65 to 0.55 nH the worst case fell by 0.3 to 0.6 degree, and from 0.55 to 0.50 nH by about 0.3 degree more, for 1.2 pF more CT. We took 0.55 nH, where CT still fits the tcap's grid of 24 slots with CB and CA.
- **Split of the 180 degrees.** Unequal coils in the numpy model (LT2 of 0.85, 1.2 and 1.4 times LT1, CT and CB searched for each) were all worse than equal coils: 22.7, 15.0 and 15.6 degrees against 13.5.
- **Conductance at node B.** With pair B's conductance 20% lower the worst case falls by about 1 degree, and 20% higher it rises by about 2 degrees (scratch copy of balun_ac with RFB's load scaled alone, LT 0.65 nH). The conductance is set by pair B's switches and tail, which also set the conversion gain and the balance of the two pairs, so it was left as it is.

The drawn network is CT of 12 units of 21.1 um (two halves of 6), CB of 7 units of 20.6 um and CA of 4 units of 20.6 um. With 0.55 nH coils its worst cases at ss_cold and ff_hot met at 13.26 and 13.35 degrees, but the phase rises about 0.9 degree for each percent of coil inductance at ss_cold and only about 0.37 degree at ff_hot, so with the straps and the coil tolerance together the window was -4.5% to +1.9%. The coils were then set 1.3% lower, to 0.543 nH, which centres that window. Note that the worst cases at ss_cold and ff_hot then differ by 1.6 degrees (12.13 and 13.73) by intent, because a balanced figure at the nominal coil is not a balanced window.

### Coil sweep

`make coil-sweep` on commit 7d55da5 runs balun_ac at ss_cold and ff_hot with both coils from -6% to +6%. The worst case takes every strap and coupling row at that coil scale.

| Coil scale | Corner | Phase error, held straps (deg) | Phase error, worst case (deg) | Amplitude error, worst case (dB) | Every balun row holds |
|--:|:--|--:|--:|--:|:--|
| 0.94 | ss_cold | 4.45 | 7.57 | 0.82 | yes |
| 0.94 | ff_hot | 13.80 | 15.99 | 1.17 | no |
| 0.95 | ss_cold | 5.08 | 8.28 | 0.82 | yes |
| 0.95 | ff_hot | 13.40 | 15.60 | 1.08 | no |
| 0.96 | ss_cold | 5.71 | 9.01 | 0.81 | yes |
| 0.96 | ff_hot | 13.01 | 15.21 | 1.00 | no |
| 0.97 | ss_cold | 6.36 | 9.76 | 0.81 | yes |
| 0.97 | ff_hot | 12.63 | 14.83 | 0.92 | yes |
| 0.98 | ss_cold | 7.02 | 10.53 | 0.80 | yes |
| 0.98 | ff_hot | 12.25 | 14.46 | 0.85 | yes |
| 0.99 | ss_cold | 7.70 | 11.32 | 0.80 | yes |
| 0.99 | ff_hot | 11.88 | 14.09 | 0.77 | yes |
| 1.0 | ss_cold | 8.40 | 12.13 | 0.79 | yes |
| 1.0 | ff_hot | 11.51 | 13.73 | 0.70 | yes |
| 1.01 | ss_cold | 9.11 | 12.97 | 0.79 | yes |
| 1.01 | ff_hot | 11.15 | 13.38 | 0.63 | yes |
| 1.02 | ss_cold | 9.84 | 13.82 | 0.78 | yes |
| 1.02 | ff_hot | 10.79 | 13.02 | 0.57 | yes |
| 1.03 | ss_cold | 10.59 | 14.71 | 0.78 | yes |
| 1.03 | ff_hot | 10.43 | 12.68 | 0.55 | yes |
| 1.04 | ss_cold | 11.35 | 15.62 | 0.77 | no |
| 1.04 | ff_hot | 10.07 | 12.34 | 0.57 | yes |
| 1.05 | ss_cold | 12.14 | 16.56 | 0.77 | no |
| 1.05 | ff_hot | 9.72 | 12.00 | 0.58 | yes |
| 1.06 | ss_cold | 12.96 | 17.53 | 0.77 | no |
| 1.06 | ff_hot | 9.37 | 11.66 | 0.60 | yes |

Every balun row holds, straps and coupling included, from -3% to +3% of coil inductance, and with the held straps the phase error stays within 13.8 degrees from -6% to +6%. The specification's balun rows on conv hold with both coils at plus and minus 5% at every corner: 12.17 degrees worst (ss_cold, 2.69 GHz, +5%) and 0.77 dB (ff_hot, 2.5 GHz, -5%), from `signoff sim` of conv at 2.5, 2.6 and 2.69 GHz and lt_scale 0.95 and 1.05 at tt, ss_cold and ff_hot on commit 7d55da5, through a scratch configuration that held those two rows alone.

### MIM-scale sweep on the new centre

`make mim-sweep` on commit 7d55da5, now from -2.4% to +4.8%, the last point being the 4.8% that Magic's raw count adds to each MIM.

| MIM scale | Corner | Phase error, worst case (deg) | Phase error, held straps (deg) | Gain-mode tank resonance (MHz) |
|--:|:--|--:|--:|--:|
| 0.976 | ss_cold | 9.97 | 6.60 | 363.0 |
| 0.976 | tt | 9.90 | 7.37 | 381.7 |
| 0.976 | ff_hot | 14.66 | 12.49 | 401.8 |
| 0.988 | ss_cold | 11.03 | 7.48 | 361.1 |
| 0.988 | tt | 9.45 | 6.86 | 379.6 |
| 0.988 | ff_hot | 14.19 | 12.00 | 399.7 |
| 1.0 | ss_cold | 12.13 | 8.40 | 359.2 |
| 1.0 | tt | 8.99 | 6.36 | 377.6 |
| 1.0 | ff_hot | 13.73 | 11.51 | 397.6 |
| 1.012 | ss_cold | 13.28 | 9.34 | 357.3 |
| 1.012 | tt | 8.54 | 5.85 | 375.7 |
| 1.012 | ff_hot | 13.28 | 11.03 | 395.6 |
| 1.024 | ss_cold | 14.47 | 10.32 | 355.4 |
| 1.024 | tt | 8.10 | 5.35 | 373.7 |
| 1.024 | ff_hot | 12.83 | 10.55 | 393.5 |
| 1.036 | ss_cold | 15.72 | 11.33 | 353.6 |
| 1.036 | tt | 7.65 | 4.84 | 371.8 |
| 1.036 | ff_hot | 12.39 | 10.08 | 391.6 |
| 1.048 | ss_cold | 17.02 | 12.39 | 351.8 |
| 1.048 | tt | 7.21 | 4.33 | 369.9 |
| 1.048 | ff_hot | 11.96 | 9.62 | 389.6 |

Magic's raw view itself reads 11.66 degrees at ss_cold with the held straps and 16.12 degrees with 67.4 pH to CT (`signoff sim signoff/okemix.toml balun_ac -D foundry=build/extracted`, commit 7d55da5), which the sweep reaches near +4%. Every MIM is sized on the foundry value, so this is the view of the tool's count and not of silicon.

### Match with the ESD pad

The kit's analog ESD pad reads 710 fF at RFA at tt, 503 fF more than the two small diodes before it, and the new network presents a lower impedance at RFA. Taking the pad's added capacitance out of CA (4 units of 18.7 um, 2.82 pF) did not bring the pad back to about 20 ohm: conv read 14.6 ohm at ss_cold and 9.3 ohm at ff_hot at 2.6 GHz with it, against 15.5 and 10.7 ohm with CA as drawn, because the pad now sits below the parallel resonance that CA would move it towards. S11 and the loop rows were as good either way, so CA stays at 4 units of 20.6 um, and the board match was retuned from 1.7 pF and 2.2 nH to 1.55 pF and 1.9 nH (`signoff sim signoff/okemix.toml conv --samples 0` at ss_cold and ff_hot with CA at 18.7, 20.6 and 22 um and three match settings, hand runs on a scratch netlist copy).

| CA unit (um) | Cser (pF) | Lsh (nH) | S11 worst over the band (dB) | S11 with the loop 0.2 nH off (dB) |
|--:|--:|--:|--:|--:|
| 20.6 | 1.5 | 1.8 | -13.73 | -10.62 |
| 18.7 | 1.5 | 1.8 | -15.43 | -10.87 |
| 18.7 | 1.65 | 2.0 | -9.87 | -7.68 |
| 22.0 | 1.55 | 1.9 | -14.60 | -11.00 |
| 20.6 | 1.55 | 1.9 | -14.67 | -10.73 |

The first row includes tt; the others ran at ss_cold and ff_hot, where S11 is worst. These runs used the 0.55 nH coils, before the 1.3% step to 0.543 nH.

## Results

These runs were made on the block's first cut before the balun, quad and tank work was joined, with the other blocks as they stood then. The joined mixer's figures are in the README. Every figure below is from the schematic (no layout exists yet).

### conv

Run with `signoff sim signoff/okemix.toml conv --corner CORNER`.

| Corner | frf (GHz) | cg_lin (dB) | cg_gain (dB) | cg_step (dB) | S11 lin (dB) | S11 gain (dB) | balun amp (dB) | balun phase (deg) | if_dominance (dB) | p_lin (mW) |
|:--|:--|:--|:--|:--|:--|:--|:--|:--|:--|:--|
| tt | 2.5 | 6.42 | 10.61 | 4.19 | -16.78 | -16.49 | 0.72 | 4.62 | 24.63 | 6.56 |
| tt | 2.6 | 6.36 | 10.57 | 4.20 | -20.56 | -19.74 | 0.81 | 1.58 | 25.44 | 6.56 |
| tt | 2.69 | 6.39 | 10.60 | 4.21 | -13.84 | -13.54 | 0.72 | 1.60 | 25.83 | 6.56 |
| ss_cold | 2.5 | 8.59 | 12.15 | 3.57 | -27.80 | -28.48 | 0.81 | 0.35 | 28.40 | 5.42 |
| ss_cold | 2.6 | 8.67 | 12.25 | 3.58 | -18.40 | -17.96 | 0.57 | 4.54 | 28.86 | 5.42 |
| ss_cold | 2.69 | 8.84 | 12.43 | 3.59 | -12.82 | -12.59 | 0.12 | 9.35 | 28.97 | 5.42 |
| ff_hot | 2.5 | 4.28 | 8.25 | 3.97 | -12.58 | -12.29 | 0.20 | 8.80 | 21.29 | 7.80 |
| ff_hot | 2.6 | 4.11 | 8.10 | 3.99 | -17.54 | -16.89 | 0.56 | 6.28 | 22.46 | 7.80 |
| ff_hot | 2.69 | 4.02 | 8.01 | 3.99 | -14.31 | -13.98 | 0.73 | 3.92 | 23.09 | 7.80 |

The rows balun_amp, balun_phase and s11 are met at all three corners. The gain_step row still fails at ss_cold and ff_hot, as it did before this work, and belongs to the tank.

### balun_ac

Run with `signoff sim signoff/okemix.toml balun_ac --corner CORNER`. Each figure is the worst over 20 points from 2.5 to 2.69 GHz and the three node conductances.

| Corner | tnet_amp_err_db | tnet_phase_err_deg | tnet_s11_db |
|:--|:--|:--|:--|
| tt | 0.85 | 5.28 | -12.61 |
| ss_cold | 0.84 | 9.01 | -12.11 |
| ff_hot | 0.79 | 9.87 | -12.23 |

Three own rows hold this bench at every corner, with no `at` parameters, because the bench sweeps frequency itself.

| Row | Figure | Limit |
|:--|:--|:--|
| tnet_amp | balun_ac.tnet_amp_err_db | max 2 dB |
| tnet_phase | balun_ac.tnet_phase_err_deg | max 15 deg |
| tnet_s11 | balun_ac.tnet_s11_db | max -8 dB |

## Failures and attempts

- **S11 near -2 dB in the first cut.** The match was sized for a pad of about 7 ohm with little inductance. The pad is in fact 5 + j9 ohm, and the bond wire adds j16. The 2.3 pF series capacitor (-j27) therefore nearly cancelled the whole series arm, leaving about 6 ohm at the shunt coil, which an L match of that value cannot raise to 50 ohm. The match was redesigned around the measured pad impedance.
- **Balun phase of 17.9 degrees at ss_cold and 2.69 GHz in the first cut.** The network had not been chosen over the cap spread. LT 0.65 nH, CT 11 units and CB 8 units bring the worst conv phase to 9.4 degrees.
- **S11, attempt 1.** A high-pass L match (Cser 1.4 pF at the pad, Lsh 1.35 nH at the port) with the new network gave a worst conv S11 of -12.35 dB at tt, -13.47 dB at ss_cold and -11.72 dB at ff_hot, and -11.29 dB worst in balun_ac (ff_hot).
- **S11, attempt 2 (kept).** The low-pass L match above gave -13.54, -12.59 and -12.29 dB in conv and -12.11 dB worst in balun_ac (ss_cold), with less sensitivity to the bond wire.
- **Gain step and cg_lin move slightly with the match.** Against the first cut, cg_step falls by up to 0.025 dB (tt 4.21 to 4.22 dB became 4.19 to 4.21 dB, ff_hot 3.99 to 4.00 dB became 3.97 to 3.99 dB). cg_lin falls by about 0.01 dB at ff_hot at 2.5 and 2.6 GHz and rises at every other point. if_dominance rises by 5 to 8 dB. With the old match and the new network, tt gave a step of 4.21 to 4.22 dB again, so the change comes from the matched source impedance at RFA and not from the balun. Both matches tried show it.

## Not run and open

- With the port matched, RFA carries about 6.1 mV at -30 dBm instead of 3.8 mV, so the input 1 dB point in available power fell by about 4 dB (p1db at tt read -0.8 dBm before the match and -4.6 dBm after it, with the first-cut quad).
- The numpy search and the node-load measurement were hand runs in build/ and are not part of the project.
- No layout exists, so every figure is from the schematic with estimated wire loads.
