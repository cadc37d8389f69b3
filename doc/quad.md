# Switching quad and bias cell

## Design

The quad is four nfet_01v8 switches of 56/0.15 um (8 fingers of 7 um). Pair A (XM1, XM2) has its sources on the RF pad node RFA, and pair B (XM3, XM4) on the T-network output RFB. Each gate sits at VDD through a res_high_po resistor of about 9.5 kohm (1.41/40 um) and takes the LO through a 30 x 30 um MIM capacitor of about 1.9 pF. The gate node load is about 0.11 pF (two switches at 0.76 fF/um from the gm/ID table, plus wiring), so the coupling keeps about 94% of the LO at the gates. The bias resistor is more than ten times the gate reactance at the LO, and its time constant with the coupling capacitor is about 18 ns.

At balance each switch carries 1.1 mA, which is gm/ID 10.7 at tt and L 0.15 (20.0 uA/um). We kept the width near the low end of what the source-node headroom allows, because the 2fLO ripple of the pair current and the LO feedthrough at the IF output both grow with it. The narrower switches also raise the lowest pair current at a given tail.

The bias cell is unchanged apart from the tails. The reference XMref stays at 8.5/0.5 um at 50 uA (gm/ID 12, tt, L 0.5: 5.9 uA/um), so the buffer sinks mirrored from NB are not affected. Each tail is 46 reference fingers (391/0.5 um), which gives 2.2 mA at tt against 1.44 mA before. The tails run below the nominal ratio of 2.3 mA because their VDS (0.25 to 0.56 V) is lower than that of the diode-connected reference.

Each pair carries a 2fLO current of about half its tail (0.74 mA at the old 1.44 mA tail) and the RF current (0.88 mA peak in pair A at -15 dBm with the present match). The tail was sized so that the pair still conducts well at every LO crossing at -15 dBm, with room for more RF current once the input match is fixed.

## Quad tail bench

bench/quad_tail.spice assembles the mixer from the leaf cells in the same way as spice/okemix.spice, with 0 V ammeters between each quad source pin and its source node and at each tail drain. The ammeters are in the bench, so the bench also works with an extracted quad. It runs at -15 dBm and 2.6 GHz in the linear mode with the LO running, keeps 60 to 120 ns, and takes about 3 s. The pair minimum is steady to within 2% from 20 ns on.

| Figure | Meaning |
|:--|:--|
| pair_a_min_ma, pair_b_min_ma | Lowest instantaneous current out of the pair's source pin into its source node |
| pair_min_ma | The smaller of the two |
| tail_a_ma, tail_b_ma | Mean tail current |
| source_a_v, source_b_v | Mean tail drain voltage (0.2 ohm from the source node) |
| sink_headroom_a_v, sink_headroom_b_v | Lowest drain voltage of each tail sink against die VSS, less the knee of the replica sink |

The knee comes from a second okemix_bias in the same deck, fed like the first, whose tail drains are swept from 0 to 0.8 V. It is the drain voltage at which a sink falls 8% below its saturation line (fitted from 0.4 to 0.6 V), which sits 9 to 19 mV above the model's vdsat at the three corners, and it needs no device names, so the bench runs on the extracted bias cell. Own rows on this bench hold pair_min_ma at 0.2 mA or more (about a tenth of the tail) and each sink headroom at 50 mV or more, at every corner.

## Results

These runs were made on the block's first cut before the balun, quad and tank work was joined, with the other blocks as they stood then. The joined mixer's figures are in the README. All figures are from the schematic with estimated wire loads, from `signoff sim signoff/okemix.toml BENCH --corner CORNER`.

| Figure | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| pair_min_ma | 0.822 | 0.714 | 0.953 |
| tail_a_ma | 2.199 | 2.118 | 2.258 |
| source_a_v | 0.399 | 0.252 | 0.556 |
| sink_headroom_a_v | 0.231 | 0.093 | 0.372 |
| cg_lin_db, worst of 2.5, 2.6, 2.69 GHz | 7.64 | 9.79 | 5.40 |
| if_dominance_db, worst | 14.79 | 18.69 | 11.64 |
| cg_step_db, worst | 3.99 | 3.40 | 3.80 |
| p_lin_mw | 8.38 | 6.98 | 9.86 |

The figures before the change (tails 1.44 mA, switches 52/0.15 um) were pair_min_ma 0.370, 0.289 and 0.476, cg_lin_db 6.31, 8.54 and 4.01, if_dominance_db 16.86, 20.65 and 13.74, cg_step_db 4.21, 3.59 and 3.99, and p_lin_mw 6.56 at tt.

Both sinks stay saturated over the whole window at every corner. At ss_cold the margin is 93 mV, with the source node at 0.25 V, which is lower than the 0.3 to 0.5 V that the plan assumed.

We stepped the RF level at ss_cold in a hand copy of the quad_tail run deck to see how much RF current the tail can still take.

| prf (dBm) | -15 | -12 | -9 | -6 | -3 |
|:--|--:|--:|--:|--:|--:|
| pair_min_ma, ss_cold | 0.713 | 0.582 | 0.410 | 0.222 | 0.021 |
| sink_headroom_a_v | 0.093 | 0.086 | 0.075 | 0.061 | 0.043 |

The pair therefore conducts up to about -3 dBm at the present match.

### Compression estimate

The 1 dB compression point was estimated at tt and 2.6 GHz from a hand copy of the conv run deck (linear mode only, 95 ns, same window), stepping prf from -18 dBm in 3 dB steps. No bisection was done.

| prf (dBm) | -30 | -18 | -15 | -12 | -9 | -6 | -3 | 0 | 3 |
|:--|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| cg_lin_db (IF over RFA) | 7.70 | 7.70 | 7.68 | 7.65 | 7.59 | 7.46 | 7.21 | 6.71 | 5.70 |
| IF over source EMF (dB) | -6.99 | -6.99 | -7.00 | -7.03 | -7.09 | -7.20 | -7.42 | -7.88 | -8.80 |

cg_lin is 0.99 dB down at 0 dBm and 2.0 dB down at +3 dBm, and the gain over the source EMF crosses 1 dB near +0.4 dBm, so the estimate is about 0 dBm at tt, well above the -15 dBm limit. The p1db bench did not exist yet, and no corner other than tt was estimated. The input was badly matched then (S11 near -2.4 dB). With the match fixed, the p1db bench of the joined mixer reads -2.6 dBm at tt (README).

### LO leakage estimate

Before the leak bench existed, to check the switch width, we ran a hand copy of the quad_tail deck at tt with the kit's mismatch switched on, the RF source at rest, and 8 seeds (1 to 8), and read the fLO bin at the RF port into 50 ohm. The worst seed gave -54.1 dBm (seeds from -54.1 to -77.5 dBm), and the nominal run gave -119.8 dBm. The 2fLO line was -29.9 dBm. This is 8 samples, not the 16 of the row, and it is not the leak bench.

## LO leakage after extraction

The fLO line at the RF port comes only from an unbalance between the two switches of a pair, because each pair's source node otherwise carries the two gate swings in antiphase. With the mismatch switched off, both views leak between -91 and -107 dBm (`signoff sim signoff/okemix.toml leak --corner CORNER --samples 0 --at frf=2.6e9`, with and without `--schematic`), so the layout adds no leakage of its own. The rows lo_leak (tt), lo_leak_ss_cold and lo_leak_ff_hot therefore measure how the switch threshold mismatch of each sample reaches the port. Every run in this section was made on commit b43d4d6, whose circuit, layout and benches are those of 5b7cafb.

| Nominal run, no mismatch (dBm) | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| Schematic | -103.4 | -105.1 | -91.3 |
| Extracted (foundry-true) | -99.2 | -107.2 | -102.7 |

### Sensitivity to each switch

We measured how much each switch's threshold reaches the port. Each switch got a 10 mV DC source in series with its gate (every finger of it in the extracted netlist), one switch at a time, and the change of the fLO phasor at the port was divided by the offset. The runs are hand copies of signoff's run deck of the leak bench under build/leak_try, with signoff's start-up file (`set ngbehavior=hsa`), because ngspice without it gives other mismatch draws and reads -67.4 dBm for sample 4 at ss_cold in place of -47.8 dBm. A 2 mV step gave the same figures within about 0.3 dB, and the 10 mV figures are the ones given.

| Netlist | Corner | M1 (V/V) | M2 | M3 | M4 | rms for 1.6 mV a switch (dBm) |
|:--|:--|--:|--:|--:|--:|--:|
| Schematic | tt | 0.129 | 0.130 | 0.125 | 0.125 | -57.81 |
| Extracted | tt | 0.131 | 0.131 | 0.123 | 0.123 | -57.80 |
| Schematic | ss_cold | 0.136 | 0.137 | 0.120 | 0.120 | -57.71 |
| Extracted | ss_cold | 0.137 | 0.137 | 0.120 | 0.120 | -57.70 |
| Schematic | ff_hot | 0.115 | 0.115 | 0.123 | 0.122 | -58.42 |
| Extracted | ff_hot | 0.118 | 0.117 | 0.119 | 0.122 | -58.39 |

The four phasors lie within about 20 degrees of one line, with M1 and M4 opposite M2 and M3, so the leakage of a sample is close to a Gaussian of these weights over the four switch offsets. The extraction changes the sum of squares by less than 0.05 dB at every corner.

We also drew the threshold of every quad transistor at the operating point, for seeds 1 to 16 at ss_cold, against the run without mismatch. The switch offsets (the mean over its fingers in the extracted netlist) have an rms of 1.61 mV in both views. With the extracted weights these offsets predict the 16 extracted values within 0.5 dB (sample 4: -48.0 dBm predicted, -47.81 dBm simulated, from an M1 offset of -5.06 mV, 2.9 sigma). With the quad's mismatch switched off alone, sample 4 reads -94.1 dBm.

### Tries on the extracted netlist

Each try removes a group of Cw lines from a copy of build/foundry/okemix_quad.spice (build/leak_try/quad_*.spice) and repeats the sensitivity run at ss_cold. The removed capacitances are those of the candidates in design review R19.

| Try at ss_cold | Cw lines removed | rms for 1.6 mV (dBm) | Change (dB) |
|:--|--:|--:|--:|
| Extracted as signed off | none of 40 | -57.70 | |
| LO and gate wiring to the source nodes (gp, gn, lop, lon to sa, sb) | 8 | -57.67 | +0.03 |
| Gate to drain wiring (gp, gn to ifp, ifn) | 4 | -57.68 | +0.02 |
| Gate to VSS (MIM bottom plates, bias resistors, gate straps) | 2 | -57.67 | +0.03 |
| All wiring of the quad | 40 | -57.64 | +0.06 |

None of the candidates matters. The largest asymmetries in the extraction are 11.5 aF between lop and lon to each source node and 14 aF between gp and gn to each source node, against a gate capacitance of about 40 fF a switch, and they partly cancel. The wiring, if anything, lowers the leakage slightly.

### What the extracted view changes

The extracted netlist holds 32 finger devices in Magic's order where the schematic holds four switches, so the same seed gives every switch a different offset. Both views draw from the same spread, and the difference between their worst samples is the luck of those draws. Over the 16 seeds the medians of the two views are within 0.7 dB of each other.

| lo_leak_dbm, worst of 16 samples (dBm) | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| Schematic | -49.42 | -49.25 | -50.23 |
| Extracted | -47.93 | -47.81 | -48.56 |
| Median, schematic | -59.56 | -59.10 | -60.47 |
| Median, extracted | -59.81 | -59.76 | -60.53 |

The figures are from `signoff sim signoff/okemix.toml leak --corner CORNER -j 2`, with `--schematic` for the schematic rows. The schematic reads 2 to 3 dB above the figures in design review R19 (-51.8 at ss_cold, -52.8 at ff_hot). We did not rerun the commit behind those figures, so the cause of that difference is not known. Sample 4 is the worst extracted sample at every corner, because the seeds are the same at every corner. The own rows lo_leak_ss_cold and lo_leak_ff_hot run their 16 samples at their own corner with the kit's mismatch section (MC_MM_SWITCH 1 and seeds 1 to 16 in each run folder). We checked this with a copy of the two rows and the leak bench alone (`signoff run build/leak_rows.toml --only spec -j 2`, outside the tree), which met both rows at -47.81 dBm (ss_cold) and -48.56 dBm (ff_hot), each at sample 4.

From the weights and the 1.61 mV spread, the leakage amplitude has a sigma of about 0.41 mV (-57.6 dBm). The limit of -45 dBm lies 4.3 sigma out, so a set of 16 samples misses it with a chance of about 3e-4. The aim of -50 dBm lies only 2.4 sigma out, and about one set of 16 seeds in four or five has a sample above it, on either view.

We left the quad layout unchanged. The wiring adds nothing that a change could take out, and any redrawn row would move Magic's device order and with it the draws of the fixed seeds. A better worst sample from that would not be a better quad. Lower leakage needs less threshold spread in the switches, which means more gate area (a circuit change with its own cost in the 2fLO ripple, gain step and headroom, see Design). That was not tried.

### Second LO harmonic

The leak bench prints the 2fLO line at the RF port for information. It depends on the tail current and the switch size rather than on the mismatch, and its spread over the samples is under 0.1 dB. The figures are from the same extracted runs (the ss_cold and ff_hot samples of the row check above, the tt samples of `signoff sim signoff/okemix.toml leak --corner tt -j 2`). No row bounds the line (design review R20).

| lo2_leak_dbm, extracted (dBm) | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| Worst of 16 samples | -24.72 | -26.26 | -23.74 |
| Median of 16 samples | -24.74 | -26.28 | -23.75 |

## Design failures met

- **Wide switches with raised tails.** With 2.4 mA tails, switches of 100/0.15 um gave if_dominance_db 9.41 at ff_hot and 2.5 GHz, and 80/0.15 um gave 9.97. The unwanted line was fLO at the output. We take it to be the difference of the two pairs' 2fLO currents mixed by the LO, because it grows with the tail and with the switch width. We went to 56/0.15 um and a 2.2 mA tail, which gives 11.64 dB.
- **Narrow switches and sink headroom.** 52/0.15 um with 2.4 mA tails gave the best pair minimum but only 79 mV of sink headroom at ss_cold, with the source node at 0.24 V. 56 um with 2.2 mA gives 93 mV.
- **Ternary expression in the control block.** ngspice did not evaluate `a < b ? x : y` inside `let`, so pair_min_ma came out empty and the run failed. It is now an `if` block.
- **Window rounding in the hand leak script.** The first saved point fell a few fs after 60 ns, and the spectrum code refused the window. The hand script now starts the window at 61 ns.

## Attempts at missed limits

gain_step (at least 4 dB) was already missed at ss_cold (3.59 dB) and ff_hot (3.99 dB) before this work, and the raised tails cost another 0.2 dB (3.99, 3.40 and 3.80 dB at tt, ss_cold and ff_hot). The switch output resistance is in parallel with the gain-mode tank resistance, and it falls as the tail current rises.

- **Switch L 0.3 um.** Switches of 88/0.3 um (8 fingers of 11 um, gm/ID 10.7, tt, L 0.3: 12.8 uA/um, gm/gds 50 against 16 at L 0.15) with the same 2.2 mA tails gave cg_step_db 4.67, 3.78 and 4.51, cg_lin_db 8.29, 10.49 and 6.03, if_dominance_db 17.87, 21.05 and 15.48, pair_min_ma 0.850, 0.761 and 0.988, sink headroom 0.203, 0.093 and 0.312 V, and p_lin_mw 8.34 (tt, ss_cold and ff_hot). The hand leak estimate gave -61.1 dBm worst of 8 seeds, and the hand compression estimate at tt is about -1.5 dBm (cg_lin) to -0.3 dBm (over EMF). This is better on every figure that we measured, but L 0.3 is outside "L near 0.15" of the plan, and its ft at tt is 13 GHz against 45 GHz, so the files keep L 0.15. With the tank's later sizes, the joined mixer meets the step at every corner with L 0.15 (README), so L 0.3 is kept as an option for the layout margin.

S11 (at most -8 dB) was missed at every corner (-2.0 to -3.0 dB) before the new match. The raised tails increase the source-node conductance. From the gm/ID tables (at zero VSB) the pair transconductance at balance goes from about 17 mS to about 24 mS at tt, which is more than the 15% spread that the balun sweep allowed for. The balun_ac bench was therefore reloaded with the conductance read from the joined mixer (21 mS).

The ss_cold phase error at 2.69 GHz (21.2 degrees, 17.9 before) was fixed by the new T-network values.

## Not run

- The crossings outside the locked corners (fast and hot at low supply, for example).
- Anything extracted. The quad and bias cell are not drawn yet.
- The leakage rows over more than 16 seeds, and switches with more gate area against the leakage.
