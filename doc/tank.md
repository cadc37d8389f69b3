# IF tank, mode switches and output buffer

## Tank

Each IF node has a 33 nH board coil (Q 20) to VDD and a 47.6 um square MIM capacitor to VSS. Two res_high_po pairs span IFP to IFN, and each pair is split in the middle by a pfet_01v8 switch at the virtual ground. The switches carry no DC, because both IF nodes sit at VDD. MODE drives the linear switch gate directly, and the inverter in the cell drives the gain switch gate, so a low MODE selects the linear pair and a high MODE the gain pair.

The pairs are sized for 125 ohm and 235 ohm per side once the coil loss and the quad's output resistance are in parallel. The quad, buffer and wiring load each node with roughly 0.9 to 1.4 kohm, so the tank with its coils alone reads about 137 and 281 ohm at its peak. The first cut sized the capacitor so that the loaded node resonated at 374 MHz at tt. The drawn tank is now centred on the foundry-true view, which puts the gain mode of the tank alone at 377.6 MHz at tt (near the middle of tank_tuning) and the loaded node at 371 MHz.

| Device | Size | Value at tt | Reason |
|:--|:--|:--|:--|
| XCp, XCn | 47.6 x 47.6 um MIM | | tank alone at 377.6 MHz in gain mode, foundry-true view |
| XRlp, XRln | w 5.73, l 0.95 | about 127 ohm | tank alone at least 100 ohm a side at ff_hot |
| XRgp, XRgn | w 5.73, l 4.45 | about 325 ohm | loaded gain-mode Q at most 3 at ss_cold |
| XMl | 400/0.15, nf 40 | 18 ohm on (38 at ss_cold, 12 at ff_hot) | about 7% of the linear pair |
| XMg | 800/0.15, nf 40, fingers of 20 um | about 9 ohm on (19 at ss_cold, 6 at ff_hot) | about 1.4% of the gain pair |
| XMip, XMin | 2/0.15, 1/0.15 | | MODE inverter, static |

The on resistances come from a DC hand run of the linear switch and of the first cut's 200 um gain switch at VGS of minus VDD and 10 mV across them. The XMg figures are that run scaled by width and were not run again. The pfet_01v8 has little overdrive at 1.08 V, so its on resistance doubles at ss_cold, and the switches are wide for that reason. The gain switch is twice the linear one, so the gain-mode resistance barely moves with the transistor corner (see attempt 2 below). Note that the off switch's junction capacitance is seen through its resistors, which lowers the resonance in the mode that turns it off. The off gain switch also lowers the linear-mode impedance at 374 MHz, so the linear pair is set on the drawn cell.

## Buffer

Each IF node drives an nfet_01v8_lvt source follower with its body at VSS, and each follower's source goes to its output pin through about 10 ohm of res_high_po. At L 0.15 the gm/ID table gives a gm/gds of only 8.5 at ff_hot (VDS 0.6 V, gm/ID 9), so L is 0.25. The sinks are nfet_01v8_lvt of L 1 with their gates on NB, the tails' gate net. At the NB voltage they sit at gm/ID 6.2 to 6.9, in strong inversion, against 12 for a standard device, so they carry the same current with about half the channel noise. The load takes 0.4 mA more than the sink, for about 1.6 mA a side at tt.

| Device | Size | Reason |
|:--|:--|:--|
| XMfp, XMfn | nfet_01v8_lvt 120/0.25, nf 12 | gm/ID 12, tt, L 0.25: 12.9 uA/um, gm/gds 45. Wider adds IF node capacitance (about 26 fF and 0.013 of loaded gain-mode Q at ss_cold for each 40 um) |
| XMsp, XMsn | nfet_01v8_lvt 120/1, nf 12 | gm/ID 6.6 at VGS 0.76 V, tt, L 1: 10.7 uA/um, within 5% of the standard sinks' current at the three corners and 12% low at the ss_hot crossing |
| XMh | pfet_01v8 1200/0.18, nf 120 | power-down header in the followers' drains, 69 mV at 3.1 mA at ss_cold and 31 mV at 3.9 mA at tt (the extracted buffer alone with NB at 0.79 V). L 0.18 leaks a thousandth of L 0.15 at ff_hot (doc/power_down.md) |
| XRop1 to XRop12, XRon1 to XRon12 | res_high_po 5.73/0.79, twelve in parallel a side | 9.79 ohm a side at tt, as the former single 60/0.5 body, which keeps the LO at the load where it was with the first cut's narrower followers. The kit offers no 60 um width, and Magic's DRC needs a body of at least 0.51 um, where ten strips would give 10.16 ohm |

The noise-figure attempts that led to these sizes are in doc/model.md, section Noise figure attempts.

## Benches

bench/tank_ac.spice runs okemix_tank with okemix_board_ifcoils and a differential AC current between the IF nodes. Half the differential voltage is the per-side impedance. MODE comes from okemix_board_mode through 1 kohm, held low for the first run and high for the second (alterparam and reset). The resonance is the zero-phase frequency and the loaded Q is that frequency over the 3 dB bandwidth of the impedance. The bench holds the tank alone, so its Q and impedance do not include the quad.

bench/buf_ac.spice runs okemix_buf alone. Each gate is driven from a source at VDD behind 125 ohm (the linear-mode per-side impedance), into okemix_board_load. NB comes from an okemix_bias instance fed by okemix_board_bias, with its tail outputs held at VDD/2. The gain is the differential output over the differential IF node voltage at 374 MHz. The gm and gds come from the followers' terminals, so the bench reads no device name and runs on an extracted buffer too. At 1 kHz, where no capacitance counts, a test current into one output gives gm + gmbs + gds from the source node's voltage, that side's gate drive then gives gm, and both drains driven together give gds. These are the followers' terminal values, which include the model's source and drain resistance: at tt, ss_cold and ff_hot they read gm 1.2% under the device's own gm (19.57 against 19.81 mS at tt) and gm/gds the same as the device's to five digits (`signoff sim signoff/okemix.toml buf_ac --corner tt,ss_cold,ff_hot` on the schematic buffer, against the device names in the CI of 48dbe7c). The buffer has its own supply, which gives the current per side including the load. The drains are driven through the power-down header, so PD is driven with the supply in that step: the header then keeps its gate-source voltage and adds only its on resistance.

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

## Centring on the foundry-true view

Magic counts the met4 over met3 overlap under each MIM as wiring, and the 45.5 um capacitors were tuned to that count (design review R16). On the foundry-true netlist of 5b7cafb (`make foundry`, then `signoff sim signoff/okemix.toml tank_ac --corner CORNER -j 2`), the tank alone put the gain mode at 392.8 MHz at tt, 373.7 MHz at ss_cold and 413.3 MHz at ff_hot, which missed tank_tuning.

Larger capacitors alone do not hold the gain step. A trial on 5b7cafb with 48 um capacitors, drawn and extracted but not committed, put the gain mode at 374.9 MHz at tt. The gain mode at cap high is then detuned further below 374 MHz, and `signoff sim signoff/okemix_crossings.toml conv --corner ff_highrc_cold -j 2` read cg_step_db 4.82, 4.88 and 4.93 dB at 2.5, 2.6 and 2.69 GHz against the 5 dB of gain_step_margin_crossing. tank_loaded_ac on the same trial read a loaded Q of 3.14 at ss_cold.

The committed tank (a7d2a5f) holds both. The gain switch went from 200 to 800 um, so that its on resistance, which doubles at ss_cold, is a small part of the gain pair, and the resistors were then set on the drawn cell:

- capacitors 47.6 um, tank alone at 377.6 MHz at tt, 2.6 MHz above the middle of tank_tuning, which the crossing step needs
- gain resistors l 4.45 um, for the loaded Q at ss_cold
- linear resistors l 0.95 um, for tank_linear_side at ff_hot

The off gain switch now loads the linear mode through the gain resistors, which lowers the linear-mode impedance at 374 MHz and helps the step, so the linear pair is longer than the 0.9 um it replaced.

The layout changed to fit the switch. The 800 um switch is drawn as 40 fingers of 20 um, the same row length as the linear switch, and the MIM inner edges moved out from 19.5 to 24 um off the axis so that the gain resistors clear it. A second n-tap strip above its gate bar keeps the tall fingers within the 15 um latch-up reach (LU.3), and the inverter and the upper VSS strip moved up above it. The IF paths stay mirror-symmetric about the axis, and the cell grew from 6613 um2 (README) to 8161 um2 (area_um2 of that run). `signoff run signoff/okemix_tank.toml -j 2` on a7d2a5f ends SIGNOFF PASS.

### Results

Foundry-true cells, commit a7d2a5f. Block benches from `signoff sim signoff/okemix.toml tank_ac tank_loaded_ac --corner CORNER -j 2`, conv from `signoff sim signoff/okemix.toml conv --corner CORNER --at frf=2.5e9,2.6e9,2.69e9 --samples 0 -j 2`, with the worst of the three frequencies.

| Figure | Limit | tt | ss_cold | ff_hot |
|:--|:--|--:|--:|--:|
| tank_gain_f0_hz (MHz) | 340 to 410 | 377.6 | 359.2 | 397.6 |
| tank_step_db | at least 5 | 7.26 | 6.69 | 6.96 |
| tank_lin_side_ohm | 100 to 170 | 115.7 | 130.6 | 101.6 |
| loaded_gain_q | at most 3 | 2.44 | 2.97 | 1.96 |
| loaded_step_db | | 5.79 | 5.46 | 5.50 |
| loaded_gain_f0_hz (MHz) | | 370.9 | 353.2 | 389.9 |
| conv cg_lin_db | at least 0 | 5.29 | 6.50 | 3.58 |
| conv cg_step_db | at least 5 | 6.06 | 5.62 | 5.76 |

The crossings, from `signoff sim signoff/okemix_crossings.toml conv --corner CORNER -j 2` on a7d2a5f, read a worst cg_step_db of 5.27 dB at ff_highrc_cold (2.5 GHz), 5.92 dB at ss_hot and 6.15 dB at ss_lowrc_hot.

The drawn-tank row tank_step_drawn runs on Magic's raw extraction. It reads 7.28, 6.41 and 7.18 dB at tt, ss_cold and ff_hot in `signoff run signoff/okemix_tank.toml -j 2`, against 7.26, 6.69 and 6.96 dB for tank_step on the foundry-true view, so it is met on both.

### Loaded gain-mode Q, attempts 2 and 3

Attempt 2 was tried on the foundry-true netlist of the 48 um trial, edited in place in build/foundry/okemix_tank.spice: MIMs set to 47.6 um and the gain switch fingers widened from 10 to 40 um, with their junction areas left at the 10 um values. The figures come from `signoff sim` of tank_loaded_ac on a scratch configuration that holds the three corners and the crossings. None of these netlists was committed.

- **Attempt 2.** The gain switch went from 200 to 800 um, and the gain resistors from l 4.48 to 4.71 um to hold the gain-pair resistance at tt. Against the same netlist with the 200 um switch, the loaded Q at ss_cold fell from 3.12 to 3.05, and the loaded step at ff_highrc_cold rose from 4.67 to 4.91 dB. The spread of the gain-mode resistance with the transistor corner shrinks, but the aim is still missed.
- **Attempt 3.** With the 800 um switch drawn, the gain resistors were shortened to l 4.45 um, which trades the step gained in attempt 2 for Q. The drawn switch carries more junction capacitance than the in-place trial, so the linear resistors were set to l 0.95 um on the drawn cell to hold tank_linear_side at ff_hot. On a7d2a5f the loaded Q reads 2.97 at ss_cold, 2.44 at tt and 1.96 at ff_hot, and the row tank_gain_q_loaded is met at every corner with cg_step_db at least 5.62 dB at the three corners and 5.27 dB at the thinnest crossing.

Note that the margin is thin on three rows: loaded Q 2.97 against 3 at ss_cold, tank_lin_side_ohm 101.6 against 100 at ff_hot, and cg_step_db 5.27 against 5 dB at ff_highrc_cold. Shorter gain resistors lower the Q but cost the crossing step, and shorter linear resistors raise the step but cost the ff_hot impedance. signoff/pending still lists tank_gain_q_loaded with the figure of attempt 1 and was not changed on this branch.
