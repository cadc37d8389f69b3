# Model

okemix/model.py is a chain of equations whose parameters come from short block runs at the corner under test. The model bench in signoff/okemix.toml runs those blocks through signoff's header and netlist, so the four drawn cells are the extracted ones and the buffer is its schematic. It then runs the whole mixer (bench/conv.spice) in the same bench and prints the model's linear-mode gain against the transistors' as cg_err_db.

## Blocks

| Deck | What it runs | What the model takes from it |
|:--|:--|:--|
| bench/model_lo.spice | whole mixer, LO only, 60 ns, run once a mode side by side with MODE held from the start, with three replica quads on buffered copies of the quad's node voltages and a 20 uA IF current into the IF nodes from 30 ns | gate and source waveforms over one LO cycle, the IF node impedance and the load voltage a unit of IF current with the quad switching in each mode (10 IF cycles from 33 ns), and each pair's RF input admittance while it switches (10 IF cycles from 30 ns, linear run) |
| bench/model_switch.spice | okemix_quad with all four switches at one bias, DC sweep of gate and source voltage, then .noise of the drain current along the gate swing | DC curves of one switch, channel noise |
| bench/model_ac.spice | board, package, T-network and bias cell, with each pair as its switching admittance, AC at the RF and the image with a 1 mS probe at RFA and then at RFB, and .noise at w = v(RFA) - k v(RFB) in each band | pad transfer, balun ratio, the 2 by 2 impedance of the two source nodes, and the noise of every RF-side element as the pairs convert it |
| bench/model_if.spice | whole mixer at rest in each mode, AC and .noise at the IF | IF node impedance at rest and the noise of every element on the IF side |

## Equations

Each pair's source transconductance over one LO cycle is g1(t) - g2(t), read from the switch's DC curves at the gate and source voltages of the LO run, where the sink holds the pair's current. Its fundamental c gives the IF current of the two pairs for a volt of RF at RFA:

    (i_p - i_n) = -(c_A* - beta c_B*) / 2,    beta = V(RFB) / V(RFA)

The large-signal steering curve is not used, because it reads about 3 dB high (design review R6). The linear-mode gain is the IF current times the load voltage a unit of IF current, taken with the quad switching.

For compression and IM3 each pair keeps its LO-averaged current at its tail. For an RF amplitude a at its source node, the model averages the switch currents over the LO and RF cycles and shifts the source node until the pair's mean current equals the LO-only one (design review R10). The same sums give the pair's IF current and its RF input admittance at that amplitude. The drop in input admittance is put back at RFA and RFB through the impedance of the source nodes, and the pad voltages are iterated to a fixed point. The two-tone response follows from the single-tone one, because the source node follows the 20 MHz envelope: the output is F(2A cos psi), whose cos(3 psi) part is the IM3.

The noise is an estimate from .noise and AC runs, referred to the input as an SSB noise figure in each mode. The source's noise in the signal band sets the reference, and nf_ssb_db is the worse mode's figure. ngspice has no periodic noise analysis, so the datasheet calls the figure an estimate.

Every RF-side source reaches the IF as the two pairs convert the voltages that it makes at RFA and RFB. In either band the IF current is

    (i_p - i_n) = |c_A| |w| / 2,    w = v_A - k v_B,    k = c_B* / c_A*

so the input network's .noise at w, with the pairs as their switching admittance and their resistors noiseless, gives the share of the source in each band, both tails, both coils, the match, the bond wires, the straps and the pad's ESD at once. The T-network carries node A's noise to node B with a ratio near -0.85, and k is near +1, so a tail's noise voltage at RFA comes out nearly doubled in w, as the signal does (design review R17).

The switches are taken at each LO phase. A switch's channel noise i flows from its drain into its source node, and

    (i_p - i_n) = s i + u^T (Y_net + G)^-1 e_node i

where Y_net is the network's 2 by 2 admittance without the pairs, G holds each node's switch conductance at that phase, u = (-(g_A1 - g_A2), g_B1 - g_B2) steers the node voltages to the IF as the pairs do, and s is +1 for a switch on IFP. The density is averaged over the cycle and taken white over the bands the LO folds in, with Y_net at fRF and at the image averaged. The IF-side sources come from the mixer at rest in each mode. Those at the IF nodes (the tank, the IF coils and pads) are scaled to the IF node's impedance with the quad switching. The buffer's own devices and the load drive the output from the followers' sources, so their noise at the load is taken as it is at rest.

## Results

From the model bench in the `.ci/run` of commit ed4bdda on a clean clone (four cells extracted, buffer schematic). The whole-mixer gains are conv's cg_lin_db and cg_gain_db at 2.6 GHz, as the model bench runs conv.

| Figure | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| Model linear-mode gain (dB) | 5.97 | 7.25 | 4.02 |
| Transistors (dB) | 5.82 | 6.93 | 4.24 |
| Gain error, model_agree at most 1 (dB) | 0.16 | 0.32 | 0.22 |
| Model gain-mode gain (dB) | 12.16 | 12.93 | 9.90 |
| Transistors (dB) | 11.87 | 12.52 | 9.99 |
| Gain-mode error, model_agree_gain at most 1 (dB) | 0.29 | 0.41 | 0.09 |
| eta | 0.687 | 0.682 | 0.687 |
| Conversion transconductance, equations (mS) | 25.0 | 25.9 | 22.6 |
| The same from the replica quads (mS) | 24.9 | 25.3 | 23.4 |
| IF node a side with the quad switching, linear mode (ohm) | 104 | 119 | 89 |
| Pair input conductance, switching replica (mS) | 21.1 | 20.8 | 20.8 |
| IIP3 at -20 dBm a tone (dBm) | 7.58 | 7.78 | 7.47 |
| SSB noise figure estimate, linear mode (dB) | 18.11 | 17.62 | 19.25 |
| SSB noise figure estimate, gain mode (dB) | 17.00 | 16.73 | 17.82 |
| Switches' share of the linear-mode output noise | 59% | 62% | 53% |
| IF side's share of the linear-mode output noise | 33% | 29% | 41% |

The stretch IIP3 of at least -3 dBm is met at every corner. The stretch noise figure of at most 18 dB (nf_ssb_db, the worse mode) is met at ss_cold and missed at tt and ff_hot in the linear mode, and the gain mode is within it at every corner. The row stays in signoff/pending after the three attempts below.

### Noise paths against the transistors

bench/noise_inj.spice drives 100 uA at fRF, then at the image, into tail A's drain, and then into the RF port, where beside the source's 50 ohm it stands for an EMF of 5 mV. Each run reads the IF line at the load in both modes over the conv bench's windows. The model gives the same transfers from its input network and conversion coefficients (tail_transfers and source_transfers). The tail's transfer over the source's is what the noise figure rests on, so it is held too. The own rows ask for 1 dB at tt. From `signoff sim signoff/okemix.toml noise_inj --corner tt` on 1cf1269 (four cells extracted on the foundry-true view, the buffer of that commit from its schematic). The clean-clone CI of 6ec16ad, on the new buffer, met all twelve rows again.

| Transfer to the IF line (ohm) | Model | Transistors | Error (dB) |
|:--|--:|--:|--:|
| Tail A at fRF, linear mode | 16.15 | 15.51 | 0.35 |
| Tail A at fRF, gain mode | 32.88 | 31.57 | 0.35 |
| Tail A at the image, linear mode | 11.72 | 11.21 | 0.39 |
| Tail A at the image, gain mode | 23.87 | 22.81 | 0.39 |
| RF port at fRF, linear mode | 26.11 | 25.73 | 0.13 |
| RF port at fRF, gain mode | 53.16 | 52.40 | 0.12 |
| RF port at the image, linear mode | 7.70 | 7.55 | 0.16 |
| RF port at the image, gain mode | 15.67 | 15.38 | 0.16 |

The ratio of tail to source agrees within 0.23 dB in every case. With the cross term dropped (the planted fault model_no_cross_term), the model's tail transfer is that of node A alone, about 5 dB low.

### Switch noise against seeded random currents

A deterministic tone does not test a time-varying noise path, so the switch term was checked once, outside CI, with `make switch-noise` (bench/switch_noise.spice through okemix/switch_noise.py) on 2634ef4 at tt and 2.6 GHz, linear mode, RF at rest, against the model bench at tt on 0a075b9, whose circuit is the same. Each of the four switches carries a current from drain to source of trrandom unit white noise (seed 7, a new draw every 10 ps) times the switch's channel density at its instantaneous gate-source voltage, taken from the .noise of bench/model_switch.spice at the LO run's source voltage as the model takes it. The IF line at the load is read over 1 us after 30 ns, in 19 Welch averages of 100 ns, from 360 to 390 MHz. A second run with the draws zeroed gives the numerical floor, and a check deck puts the same sources into resistors.

| Figure | Value |
|:--|--:|
| Switch noise at the load, random currents (V^2/Hz) | 8.83e-18 |
| Floor with the draws zeroed (V^2/Hz) | 7.1e-24 |
| Relative standard error of the estimate | 0.16 |
| The model's switch term at the load (V^2/Hz) | 8.63e-18 |
| Model against the random currents (dB) | -0.10 |
| Unit sources into 1 kohm, in band, over 4e-16 V^2/Hz | 0.78 to 1.11 |
| The same from 100 MHz to 10 GHz | 0.98 to 1.03 |

The two agree well within the estimate's own scatter of about 0.6 dB. The noise run and its floor took 1112 s and 1040 s of CPU, side by side.

### P1dB against the p1db bench

Both from the same run.

| Corner | Model (dBm) | p1db bench (dBm) | Model less bench (dB) |
|:--|--:|--:|--:|
| tt | -2.70 | -2.61 | -0.09 |
| ss_cold | -2.32 | -3.02 | +0.70 |
| ff_hot | -2.86 | -2.21 | -0.65 |

### IM3 against the two-tone transient

`make two-tone` at tt, each tone at -20 dBm, 20 MHz apart (doc/two_tone.md). The transient gives -54.21 dBc and +7.11 dBm on the extracted cells. The model gives -54.63 dBc and +7.32 dBm.

## Attempts on the way

The figures in this section come from hand runs at tt on the extracted cells of the last full run of the drawn core (commit 76bce2a's netlists), made while the model was built and not committed: earlier versions of the model decks, copies of bench/conv.spice with the IF nodes held at DC or saved, copies of bench/model_lo.spice with replica pairs on an ideal tail, and a copy of bench/balun_ac.spice that printed the pad voltage.

1. The first cut took the IF node from an AC run of the mixer at rest, corrected by the LO-cycle mean of the switches' drain conductance (1.27 mS a side against 1.51 mS at rest at tt), and the input network from the mixer at rest, corrected by the mean source conductance. It read 7.18 dB at tt against 5.69 dB, 1.49 dB high, so model_agree failed. Two transistor runs found the wrong term. With the IF nodes held at DC, the quad's IF current was 23.0 mS a volt of RFA, against 23.2 mS from the equations. With them free, the IF node read 107 ohm a side, against 126 ohm in the model. The switching quad loads the IF node about twice as much as its mean drain conductance says. We now inject a small IF current in the LO run and read the node and the load directly, which gave 5.95 dB.
2. That version put P1dB at -6.35 dBm and IIP3 at +2.7 dBm, against -2.61 and +7.11 dBm. A replica pair with an ideal tail and a driven source compressed 0.81 dB at 0.1 V and 1.46 dB at 0.134 V, close to the equations' 0.86 and 1.6 dB, so the pair was right and the input network was wrong. The mixer at rest with its pair conductance corrected gave 0.304 at RFA a volt of EMF, the transistors 0.287, and the T-network with each pair as its switching admittance 0.287. The model now uses that network, with each pair's admittance from a replica quad in the LO run, which gave -2.70 dBm and +7.32 dBm.

The quasi-static mean of g1 + g2 agrees with the replica's input conductance within 0.6 mS at tt. The quad at rest does not stand in for it, because a run of the mixer at rest with that conductance added does not give the switching pad voltage. We did not trace why.

## Noise figure attempts

The buffer (spice/okemix_buf.spice) puts a source follower on each IF node with a sink below it. It is not drawn, so it could change freely, while the sinks' gate net NB comes from the drawn okemix_bias, which was left alone. At commit 2634ef4 the IF side gave 42% of the linear-mode output noise at tt and 51% at ff_hot, and the buffer gave 72% of the IF side at tt. Of that, the two sinks (nfet_01v8 221/0.5 at gm/ID 12) gave 40% and the two lvt followers (80/0.25) 32%. The tank resistors gave most of the rest. We tried quieter sinks first and then more follower transconductance, each on top of the last change that was kept.

Every bench figure below is from one run per bench and corner, `signoff sim signoff/okemix.toml BENCH --corner CORNER --samples 0 --at frf=2.6e9` (buf_ac, tank_loaded_ac and quad_tail without `--at`), after `make foundry`, so the four drawn cells are the foundry-true ones and the buffer is its schematic. p1db was run at ss_cold alone, which had the lowest reading before, and power_lin is read at tt. The IF-side split is taken from model_if_lin/model_noise.txt of the model bench. The crossings were checked with `signoff sim bench/crossings.toml buf_ac --corner CORNER --samples 0`. Figures called hand runs come from a copy of bench/buf_ac.spice with a .noise at the load and an AC line at the LO, run with ngspice on the kit's corner models and not committed. The mismatch samples, the band edges, the leak bench and the rest of `make crossings` were not run.

| Column | Buffer | Tree |
|:--|:--|:--|
| Before | as at 2634ef4 | 2634ef4 |
| 1 | lvt sinks 120/1 on NB | 35f4cbf |
| 2a | 1 with followers 240/0.25 | 35f4cbf with the followers changed, not committed |
| 2b | 2a with 25 ohm in series with each output | 902c326 (tank_loaded_ac on cc3094d, the same circuit) |
| 2c | 1 with followers 120/0.25 and 10 ohm in series | b7c2f65 |

| Figure | Limit | Corner | Before | 1 | 2a | 2b | 2c |
|:--|:--|:--|--:|--:|--:|--:|--:|
| nf_ssb_lin_db (dB) | stretch, at most 18 | tt | 18.71 | 18.35 | 17.82 | 18.07 | 18.19 |
| | | ss_cold | 18.10 | 17.79 | 17.38 | 17.61 | 17.67 |
| | | ff_hot | 20.05 | 19.60 | 18.87 | 19.16 | 19.35 |
| nf_ssb_gain_db (dB) | stretch, at most 18 | tt | 17.25 | 17.11 | 16.94 | 17.02 | 17.06 |
| | | ss_cold | 16.92 | 16.80 | 16.68 | 16.75 | 16.76 |
| | | ff_hot | 18.19 | 18.00 | 17.72 | 17.82 | 17.90 |
| buffer_gain (dB) | at least -2.5 | tt | -2.11 | -2.07 | -1.59 | -2.05 | -2.01 |
| | | ss_cold | -2.29 | -2.37 | -1.73 | -2.26 | -2.24 |
| | | ff_hot | -2.02 | -1.99 | -1.53 | -1.93 | -1.92 |
| | | ss_hot crossing | -2.48 | **-2.61** | | -2.43 | -2.44 |
| buffer_gm (mS) | at least 13 | tt | 16.10 | 16.12 | 26.35 | 26.23 | 19.81 |
| | | ss_cold | 15.73 | 15.86 | 25.83 | 25.73 | 19.47 |
| | | ff_hot | 16.02 | 15.80 | 25.83 | 25.71 | 19.44 |
| buffer_gm_gds | at least 10 | tt | 42.9 | 42.8 | 47.5 | 47.6 | 45.3 |
| | | ss_cold | 50.0 | 49.8 | 55.4 | 55.4 | 52.7 |
| | | ff_hot | 31.2 | 31.4 | 33.6 | 33.6 | 32.7 |
| cg_lin (dB) | at least 0 | tt | 5.72 | 5.75 | 6.26 | 5.79 | 5.82 |
| | | ss_cold | 6.89 | 6.78 | 7.44 | 6.89 | 6.93 |
| | | ff_hot | 4.13 | 4.16 | 4.66 | 4.25 | 4.24 |
| gain_step, cg_step (dB) | at least 4 (5 with margin) | tt | 6.04 | 6.04 | 6.07 | 6.06 | 6.05 |
| | | ss_cold | 5.61 | 5.61 | 5.54 | 5.52 | 5.59 |
| | | ff_hot | 5.73 | 5.73 | 5.81 | 5.80 | 5.75 |
| model_agree (dB) | at most 1 | tt | 0.16 | 0.16 | 0.16 | 0.15 | 0.16 |
| | | ss_cold | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 |
| | | ff_hot | 0.22 | 0.22 | 0.22 | 0.22 | 0.22 |
| function, if_dominance_db (dB) | at least 10 | tt | 22.48 | 22.38 | 19.94 | 23.06 | 22.39 |
| | | ss_cold | 26.21 | 26.03 | 23.58 | 27.01 | 26.20 |
| | | ff_hot | 18.60 | 18.61 | 16.18 | 18.94 | 18.46 |
| tank_gain_q_loaded | at most 3 | tt | 2.436 | 2.436 | 2.475 | 2.474 | 2.446 |
| | | ss_cold | 2.974 | 2.973 | 3.021 | **3.018** | 2.986 |
| | | ff_hot | 1.955 | 1.955 | 1.987 | 1.987 | 1.964 |
| p1db_lin (dBm) | at least -15 | ss_cold | -2.815 | -3.132 | -2.771 | -2.764 | -2.962 |
| pair_current (mA) | at least 0.2 | ss_cold | 0.612 | | | 0.609 | 0.571 |
| power_lin (mW) | at most 12 | tt | 9.29 | 9.30 | 9.51 | 9.48 | 9.38 |
| IF side of the linear-mode noise | | tt | 42% | 37% | 28% | 32% | 34% |

The ss_hot crossing of the first column is the Run 3 figure of doc/crossings.md, whose buffer is the one at 2634ef4. ss_lowrc_hot reads the same as ss_hot for columns 1 and 2c within 0.06 dB. We kept 2c.

### Attempt 1: quieter sinks

- **Resistor sinks.** A res_high_po of w 5.73 and l 4.45 (about 325 ohm, 1.24 mA at the 0.40 V output at tt) in place of each sink, on 2634ef4 and not committed, gave buffer_gain of -3.16, -3.46 and -3.06 dB at tt, ss_cold and ff_hot, and buffer_gm of 13.48 mS at ss_cold. The resistor loads the output beside the board's 1 kohm, and its current follows the output DC. In a hand run the buffer drew 2.20 mA at ss_cold and 4.63 mA at ff_hot against 3.28 mA at tt. Not kept, and only buf_ac was run.
- **Standard sinks in strong inversion with a reference of their own.** The diode of such a branch has to be fed from VDD, which takes a pfet mirror. The pfet_01v8 tables need VSG of 1.0 to 1.2 V at ss_cold for gm/ID 10 to 12, so at 1.08 V nothing is left for the NB-gated device under the pfet. A hand run with nfet_01v8 sinks of 100/1 at gm/ID 6 and a 150 uA branch showed it: at ss_cold that device sat at VDS 0.03 V, the branch carried 47 uA and each sink 0.32 mA. Not run on the benches.
- **lvt sinks on NB (column 1).** An nfet_01v8_lvt of L 1 at the NB voltage (0.73 to 0.79 V over the corners) sits at gm/ID 6.2 to 6.9, and the tables give it 10.4 to 11.2 uA/um against 5.9 to 6.1 uA/um for the standard reference. That ratio moves by 7% over the three corners, so the sinks (120/1, nf 12) need no branch of their own. Their share of the IF side fell from 40% to 26% at tt. The cost is headroom, because at ss_cold VDSAT is 0.21 V against a VDS of 0.27 V. At the three corners every row held, cg_lin fell 0.11 dB at ss_cold and p1db 0.32 dB. At the ss_hot and ss_lowrc_hot crossings buffer_gain read -2.61 dB, because the lvt sinks carry 12% less than the standard ones there, so attempt 1 alone is not a design to keep.

### Attempt 2: follower transconductance

- **Wider followers, 2a.** At 240/0.25, nf 24 (gm/ID 15 at tt, 7.1 uA/um) and the same current, the linear-mode noise figure fell 0.4 to 0.7 dB below attempt 1 and the sources sat 70 mV higher, which gave the sinks their headroom back. The function figure fell 2.4 dB at every corner. The largest other tone at the load is the LO at 2.226 GHz, and at the LO the board load behind its bond wire is about 20 ohm and capacitive, so the follower's output resistance decides how much LO on the IF nodes reaches it. In a hand run the LO transfer from the IF nodes to the load rose from -6.7 to -3.4 dB, and the IF transfer from -2.07 to -1.59 dB. The wider input also took tank_gain_q_loaded at ss_cold to 3.02.
- **Output resistors, 2b.** A res_high_po of w 23 and l 0.5 (about 25 ohm) between each follower and its output put the function figure back above its value before. Their own noise is about a sixth of the IF side at tt, so 2b kept about half of the noise figure gain of 2a. The loaded Q at ss_cold stayed at 3.02, which misses the row, so 2b is not kept.
- **More current.** In hand runs on attempt 1, sinks of 150 and 180 um (0.3 and 0.6 mA more a side) lowered the buffer's noise at the IF nodes only from 2.38 to 2.35 and 2.33 nV/sqrt(Hz), and 180 um took buffer_gain at ss_cold to -2.52 dB, because the follower's VGS rises and its source falls toward the sinks. Not run on the benches.
- **Kept, 2c.** Followers of 120/0.25, nf 12 (gm/ID 12 at tt) add about 26 fF to each IF node instead of about 100 fF, and with about 10 ohm in series (res_high_po w 60, l 0.5) the LO at the load stays where attempt 1 had it. The loaded Q at ss_cold rises from 2.974 to 2.986, the gain step at ss_cold moves by 0.02 dB, and buffer_gain at the ss_hot crossing is -2.44 dB. Against the design before the attempts, the linear-mode noise figure is 0.53, 0.43 and 0.69 dB lower, cg_lin rises up to 0.11 dB, the function figure falls at most 0.14 dB, p1db at ss_cold falls 0.15 dB and power_lin rises 0.09 mW. quad_tail at the three corners and noise_inj at tt were run on cc3094d (the circuit of 2b) and on b7c2f65, and every row held. noise_inj moved by at most 0.01 dB, and pair_current at ss_cold read 0.571 mA on b7c2f65 against 0.612 mA before.

### Attempt 3: IF tank resistance

In the linear mode the IF side (buffer and tank resistors) gives 42% of the output noise at tt and 51% at ff_hot, and the switches 51% and 44%. A higher shunt resistance in the tank raises the signal and the switch noise at the load together, while the buffer's noise stays where it is and the tank's own noise grows more slowly than the signal. We tried to buy IF gain that way. The gain step holds only 0.61 dB over gain_step_margin at ss_cold, so whatever the linear pair gains, the gain pair must gain as well.

#### Room on the tank rows

From `signoff sim signoff/okemix.toml BENCH --corner CORNER -j 2` on commit 2634ef4, tank_ac and tank_loaded_ac without `--at`, conv and model with `--at frf=2.6e9 --samples 0`.

| Row | Limit | tt | ss_cold | ff_hot |
|:--|:--|--:|--:|--:|
| tank_step (dB) | at least 5 | 7.26 | 6.69 | 6.96 |
| tank_tuning (MHz) | 340 to 410 | 377.6 | 359.2 | 397.6 |
| tank_linear_side (ohm) | 100 to 170 | 115.7 | 130.6 | 101.6 |
| tank_gain_q_loaded | at most 3 | 2.436 | 2.974 | 1.955 |
| gain_step_margin, cg_step_db at 2.6 GHz (dB) | at least 5 | 6.04 | 5.61 | 5.73 |

The linear pair has room on its own rows, since a longer linear resistor only moves tank_linear_side away from its 100 ohm floor at ff_hot and costs tank_step, which has at least 1.69 dB. The gain pair has almost none. The loaded Q at ss_cold moves with the gain resistance, and a trial with the gain resistors at l 4.60 read 3.019. That row leaves the gain mode about 0.05 dB, and the step then holds the linear mode to the same.

A narrower linear switch does not open a path around the Q row. With 30 of its 40 fingers (300 um), the gain mode at ss_cold rose by 0.10 dB in tank_loaded_ac and the loaded Q went to 2.980, because the off switch carries less capacitance, but the on resistance rose most at ss_cold and took 0.24 dB into the linear mode. The loaded step fell from 5.46 to 5.32 dB there. Only the tank benches were run on that trial.

#### Result

The candidate has the linear resistors at l 0.97 um (0.95 before) and the gain resistors at l 4.50 um (4.45 before), for about 0.05 dB in each mode. Every row on the list stays met.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|:--|--:|--:|--:|--:|--:|--:|
| nf_ssb_lin_db | 18.71 | 18.69 | 18.10 | 18.08 | 20.05 | 20.02 |
| nf_ssb_gain_db | 17.25 | 17.23 | 16.92 | 16.91 | 18.19 | 18.18 |
| model_agree, cg_err_db | 0.155 | 0.157 | 0.320 | 0.321 | 0.220 | 0.219 |
| model_agree_gain, cg_err_gain_db | 0.289 | 0.291 | 0.410 | 0.411 | 0.096 | 0.095 |
| tank_step_db | 7.259 | 7.258 | 6.688 | 6.687 | 6.958 | 6.953 |
| tank_gain_f0_hz (MHz) | 377.6 | 377.6 | 359.2 | 359.2 | 397.6 | 397.6 |
| tank_lin_side_ohm | 115.7 | 116.5 | 130.6 | 131.4 | 101.6 | 102.2 |
| loaded_gain_q | 2.436 | 2.448 | 2.974 | 2.989 | 1.955 | 1.964 |
| conv cg_lin_db | 5.718 | 5.770 | 6.888 | 6.934 | 4.126 | 4.179 |
| conv cg_gain_db | 11.76 | 11.81 | 12.50 | 12.54 | 9.856 | 9.898 |
| conv cg_step_db | 6.042 | 6.035 | 5.614 | 5.607 | 5.730 | 5.720 |
| p1db_dbm | | | -2.815 | -2.818 | | |

The noise figure moved by 0.01 to 0.03 dB, well inside the model's own gain error, and the loaded Q at ss_cold kept 0.011 of its 0.026. The raw view already reads 3.008 on that row at ss_cold (README), so the change was not kept, and the tank stays as drawn on 2634ef4.

To see what the lever is worth past the Q row, a second trial took the linear resistors to l 1.10 um and the gain resistors to l 5.00 um. It missed tank_gain_q_loaded at ss_cold (3.131) and was not meant to be kept.

| Change from 2634ef4 (dB) | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| conv cg_lin_db | +0.37 | +0.33 | +0.37 |
| conv cg_gain_db | +0.47 | +0.42 | +0.44 |
| nf_ssb_lin_db | -0.13 | -0.10 | -0.16 |
| nf_ssb_gain_db | -0.07 | -0.06 | -0.09 |

The linear mode thus gains 0.3 to 0.45 dB of noise figure per dB of IF gain. At that rate ff_hot would need more than 4 dB of IF gain in both modes to reach 18 dB, and the rate falls as the IF share shrinks. A lower noise figure has to come from the switches or from the buffer's own noise rather than from the tank's resistance.

#### Runs

Each trial edited the tank's foundry-true netlist (build/foundry/okemix_tank.spice after `make foundry` on 2634ef4) and its schematic in copies under build/, with a copy of signoff/okemix.toml whose schematic and foundry entries point at them and nothing else changed. The figures come from the same `signoff sim` commands as above on that copy, one bench and one corner a run, p1db at ss_cold alone. The candidate was also drawn (TANK_L_LIN and TANK_L_GAIN in layout/okemix_layout.py), extracted with `signoff extract signoff/okemix_tank.toml okemix_tank` and layout/foundry_mim.py, and tank_ac and tank_loaded_ac through signoff/okemix.toml read the same figures to four digits. None of these netlists was committed.

Not run on any trial: the band edges, the input loop and coil rows, the mismatch rows, noise_inj, `signoff run signoff/okemix_tank.toml` and `make crossings`, which is left for a change that is kept.

### Where it stands

On ed4bdda, with the model taking the buffer's and the load's noise at the output (unscaled by the IF impedance), the clean-clone CI reads nf_ssb_lin_db 18.11, 17.62 and 19.25 dB at tt, ss_cold and ff_hot, and nf_ssb_gain_db 17.00, 16.73 and 17.82 dB. The row is met at ss_cold and missed at tt and ff_hot, so it stays in signoff/pending with 19.25 dB as its best figure. The gain mode alone is within 18 dB at every corner.

The switches set the floor. At ff_hot their noise alone against the source's signal-band noise is about 45 times, 16.5 dB, in both modes, because the pairs are both the input termination and the commutating switches, and a pair's channel noise reaches the IF for most of the cycle against the low impedance the match presents. 18 dB allows 63 such units in all, so at ff_hot in the linear mode everything beside the switches would have to fit in about 18, where the IF side alone gives 34.5 and the tails, coils, match and image about 4 more. The IF gain cannot grow, because the loaded-Q row at ss_cold holds the gain mode and the gain step then holds the linear mode (attempt 3), and more follower width costs that same Q (attempt 2). What is left are the switches themselves (a larger LO swing at the gates, which the LO leakage rows resist, or more tail current with a rescaled T-network and match), which is a redesign of the input and not a step within this issue.
