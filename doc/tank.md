# IF tank, mode switches and output buffer

## Tank

Each IF node has a 33 nH board coil (Q 20) to VDD and a 50.8 um square MIM capacitor to VSS. Two res_high_po pairs span IFP to IFN, and each pair is split in the middle by a pfet_01v8 switch at the virtual ground. The switches carry no DC, because both IF nodes sit at VDD. MODE drives the linear switch gate directly, and the inverter in the cell drives the gain switch gate, so a low MODE selects the linear pair and a high MODE the gain pair.

The pairs are sized for 125 ohm and 235 ohm per side once the coil loss and the quad's output resistance are in parallel. The quad, buffer and wiring load each node with roughly 0.9 to 1.4 kohm, so the tank with its coils alone reads about 137 and 281 ohm at its peak. The capacitor is sized so that the loaded node, not the tank alone, resonates at 374 MHz at tt.

| Device | Size | Value at tt | Reason |
|:--|:--|:--|:--|
| XCp, XCn | 50.8 x 50.8 um MIM | | resonates 33 nH at 374 MHz with the node loads |
| XRlp, XRln | w 5.73, l 1.2 | 141 ohm | 125 ohm per side in circuit |
| XRgp, XRgn | w 5.73, l 4.48 | 327 ohm | 235 ohm per side in circuit |
| XMl | 400/0.15, nf 40 | 18 ohm on (38 at ss_cold, 12 at ff_hot) | about 6% of the linear pair |
| XMg | 200/0.15, nf 20 | 35 ohm on (76 at ss_cold, 23 at ff_hot) | about 5% of the gain pair |
| XMip, XMin | 2/0.15, 1/0.15 | | MODE inverter, static |

The on resistances come from a DC hand run of the two switches at VGS of minus VDD and 10 mV across them. The pfet_01v8 has little overdrive at 1.08 V, so its on resistance doubles at ss_cold, and the switches are wide for that reason. The gain switch is half the linear one, so its on resistance is about the same share of each pair. Note that the off switch's junction capacitance is seen through its resistors, which lowers the resonance in the mode that turns it off.

## Buffer

Each IF node drives an nfet_01v8_lvt source follower (80/0.25, nf 8) with its body at VSS. At L 0.15 the gm/ID table gives a gm/gds of only 8.5 at ff_hot (VDS 0.6 V, gm/ID 9), so L is 0.25, where the same table point gives 34 at 20.95 uA/um. Each sink is 22 fingers of the bias cell's 8.5/0.5 reference (5.9 uA/um at tt), and sinks about 1.05 mA at tt. The load takes 0.4 mA more, for about 1.5 mA a side.

| Device | Size | Reason |
|:--|:--|:--|
| XMfp, XMfn | nfet_01v8_lvt 80/0.25, nf 8 | gm/ID 9, ff_hot, L 0.25: 20.95 uA/um, gm/gds 34 |
| XMsp, XMsn | nfet_01v8 187/0.5, nf 22 | gm/ID 12, tt, L 0.5: 5.9 uA/um, 22 reference fingers |

## Benches

bench/tank_ac.spice runs okemix_tank with okemix_board_ifcoils and a differential AC current between the IF nodes. Half the differential voltage is the per-side impedance. MODE comes from okemix_board_mode through 1 kohm, held low for the first run and high for the second (alterparam and reset). The resonance is the zero-phase frequency and the loaded Q is that frequency over the 3 dB bandwidth of the impedance. The bench holds the tank alone, so its Q and impedance do not include the quad.

bench/buf_ac.spice runs okemix_buf alone. Each gate is driven from a source at VDD behind 125 ohm (the linear-mode per-side impedance), into okemix_board_load. NB comes from an okemix_bias instance fed by okemix_board_bias, with its tail outputs held at VDD/2. The gain is the differential output over the differential IF node voltage at 374 MHz. The gm and gds come from the operating point of the follower device, so the bench needs the schematic device names. The buffer has its own supply, which gives the current per side including the load.

## Results

These runs were made on the block's first cut before the balun, quad and tank work was joined, with the other blocks as they stood then. The joined mixer's figures are in the README. Schematic transistors, one run per corner, `signoff sim signoff/okemix.toml BENCH --corner CORNER`.

| Figure | tt | ss_cold | ff_hot |
|:--|:--|:--|:--|
| tank_lin_side_ohm (tank alone, 374 MHz) | 135.8 | 156.1 | 116.2 |
| tank_gain_side_ohm | 278.9 | 295.8 | 230.2 |
| tank_lin_f0_hz | 380.6 MHz | 359.9 MHz | 403.7 MHz |
| tank_gain_f0_hz | 377.6 MHz | 357.4 MHz | 399.9 MHz |
| tank_lin_q | 1.73 | 2.10 | 1.43 |
| tank_gain_q | 3.57 | 4.19 | 3.04 |
| tank_step_db | 6.25 | 5.55 | 5.94 |
| buf_gain_db | -2.13 | -2.31 | -2.04 |
| buf_gm_ms | 15.2 | 14.8 | 15.2 |
| buf_gm_gds | 43.7 | 51.0 | 31.7 |
| buf_side_ma | 1.46 | 1.30 | 1.63 |
| buf_out_v | 0.41 | 0.28 | 0.55 |
| conv cg_lin_db, worst of 2.5, 2.6, 2.69 GHz | 5.24 | 6.65 | 3.26 |
| conv cg_step_db, worst | 5.37 | 4.78 | 5.14 |
| conv if_dominance_db, worst at 2.6 GHz | 15.7 | 18.4 | 13.2 |
| conv p_lin_mw | 7.04 | 5.89 | 8.26 |

A hand run of the whole mixer with the LO at rest and the same differential drive on the IF nodes gave the loaded per-side impedance. At tt it reads 119 ohm (linear) and 217 ohm (gain), with zero phase at 375 and 372 MHz. At ss_cold it reads 139 and 239 ohm with resonance near 355 MHz, and at ff_hot 100 and 176 ohm near 397 MHz. The quad at rest is not the switching quad, so these are estimates. The loaded gain-mode Q from them is about 2.8 at tt, 3.4 at ss_cold (high resistors) and 2.2 at ff_hot.

The conv runs at these corners still missed s11 (about -2 dB) and, at ss_cold and 2.69 GHz, balun_phase (18.0 degrees), both fixed by the new match and T-network.

## Own rows

| Row | Figure | Limit | Reason |
|:--|:--|:--|:--|
| tank_step | tank_ac.tank_step_db | at least 5 dB | the quad's loading takes 0.8 to 0.9 dB off the tank's own step, and conv needs 4 dB |
| tank_tuning | tank_ac.tank_gain_f0_hz | 340 to 410 MHz | the MIM spread moves the tank by about 6%, and a 9% detuning takes about 0.7 dB off the step at the loaded Q |
| tank_linear_side | tank_ac.tank_lin_side_ohm | 100 to 170 ohm | holds the linear-mode gain and the step, covering the resistor and switch spread |
| buffer_gain | buf_ac.buf_gain_db | at least -2.5 dB | the follower loss in the gain budget |
| buffer_gm | buf_ac.buf_gm_ms | at least 13 mS | the follower gm that keeps the loss within 2.5 dB into 1 kohm and 2 pF |
| buffer_gm_gds | buf_ac.buf_gm_gds | at least 10 | output conductance of the follower |

There is no row on tank_gain_q, because the bench holds the tank without the quad. The loaded Q of 3 that the gain-mode design aims at can only be read with the quad on the node, and the hand estimate of 3.4 at ss_cold stands in signoff/pending.

## Design failures and attempts

- Gain step of 4.21 dB at tt in the first cut. The linear pair gave 159 ohm per side on its own, too high against the gain pair, and the 100 um switches had 71 ohm on at tt and 153 ohm at ss_cold. We widened the linear switch to 400 um and the gain switch to 200 um and shortened the linear resistors to l 1.2. The step is now 5.37 dB at tt, 4.78 dB at ss_cold and 5.14 dB at ff_hot.
- After the resistor change the tank alone resonated at 383 to 387 MHz, and the loaded node at 379 to 382 MHz. The capacitors went from 50 to 50.8 um, which puts the loaded node at 372 to 375 MHz at tt.
- Follower at L 0.15 read gm/gds 8.5 at ff_hot in the table and -2.55 dB at ss_cold in buf_ac (40/0.15, 0.9 mA sinks). We moved to 80/0.25 with 22-finger sinks, which gives -2.31 dB at ss_cold and gm/gds above 30. The linear-mode power at tt rose from 6.56 to 7.04 mW.
- Attempt to raise the ss_cold step. A 600 um linear switch with l 1.25 resistors lowered the step to 4.65 dB at ss_cold and 5.29 dB at tt, because its off capacitance detunes the gain mode further at cap high. We kept the 400 um switch.

## Not run

- The crossings (slow and cold, fast and hot at low supply) were not run.
- The tank and buffer are not drawn, and nothing here is extracted.

## Pads, extraction and the loaded Q

The IF pads (0.3 pF with ESD) and their 1 nH wires are now in okemix_board_ifcoils, so tank_ac sees them too. They detuned the tank by about 4%, and the tank then moved twice: to 48 um capacitors and 124 ohm linear resistors on the schematic, and to 46.5 um and then 45.5 um capacitors once the drawn tank was extracted and run at the crossings (doc/failures.md). The linear pair is now below the plan's 125 ohm a side, which buys the gain step its 1 dB of margin from the linear gain.

bench/tank_loaded_ac.spice reads the IF node in the whole mixer, with the LO and RF at rest, so the quad sits at its DC operating point. The figures below are from the tank_loaded_ac runs of `make check` on commit d7bd910, read again unchanged in the clean-clone CI run of b161a38, with the four cells extracted and 45.5 um tank capacitors.

| Figure | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| loaded_lin_side_ohm | 103.5 | 125.0 | 86.4 |
| loaded_gain_side_ohm | 198.5 | 234.5 | 160.6 |
| loaded_gain_f0_hz | 378.5 MHz | 361.1 MHz | 396.9 MHz |
| loaded_gain_q | 2.46 | 3.07 | 1.97 |
| loaded_step_db | 5.66 | 5.46 | 5.39 |

- **Loaded gain-mode Q, attempt 1.** The aim of at most 3 is missed at ss_cold (3.07, and 3.11 with 46.5 um capacitors), where the resistors are high. The gain-mode resistance could come down to meet it, but that costs the gain step, which the aim exists to protect, and the step holds at least 5 dB at every corner on the extracted cells. The row tank_gain_q_loaded stays in signoff/pending with this figure.
