# OKEMIX

OKEMIX is a low-voltage downconversion mixer, a hard IP macro for a SKY130 receiver. It takes 2.5 to 2.69 GHz at a single-ended RF pad and gives a differential IF at a fixed 374 MHz, from a 1.08 to 1.32 V supply over 0 to 70 C. A static MODE pin selects a linear mode for strong signals (MODE low) or a gain mode for weak ones (MODE high), and a PD pin powers the mixer down between a receiver's slots (PD high).

There is no transconductance pair. The RF pad is the source node of one half of an NMOS switching quad, and a passive L-C-L T-network drives the source node of the other half in antiphase. The stack from VDD to ground is one switch and one current sink, with an inductive IF load that drops no DC voltage, and this is what lets the mixer run from 1.08 V.

```
          board              |                           die
                             |
 50 ohm --[ high-pass L ]--- bond -- RFA ----+--------------- SA    quad    IFP --+-- buffer -- OUTP --> 1k || 2p
 RF port  Lsh 1.9n at port   |          |    |                     (4 nfet)       |   (2 SF)
          Cser 1.55p at pad  |   CA 3.4p to VSS   LT 0.54n (Q 10)  LOP -||- gates  tank with
                             |               |                     LON -||- R to VDD  MODE switches
                             |              RFM --- CT 10.8p to VSS, two halves     |
                             |               |                               IFN --+-- buffer -- OUTN --> 1k || 2p
                             |          LT 0.54n (Q 10)
                             |               |
                             |              RFB --+------------- SB
                             |                    CB 6.0p to VSS
                             |
 IF coils 33n (Q 20) from VDD, behind the IF pads    IB --> bias mirror --> tail sinks at SA and SB, buffer sinks
```

The two balun coils are spirals on the die beside the core (2 turns of 20 um met5 on met4, 143.5 um outside), modelled lumped at 0.543 nH and Q 10 with 82 fF to the substrate at each end, and RFM and RFB are internal nets. Own rows hold the balun with both coils 3% off their estimate, and every balun row holds with the straps and the coil tolerance together from -3% to +3% (doc/balun.md). CT is only about 6 ohm at 2.6 GHz, so the strap from the coil junction to CT is part of the design. It is drawn as a star into two halves of CT, estimated at 8.7 pH from its geometry and held at 50 pH in the netlist (doc/layout.md). CA at the pad lifts the pad to 10 to 16 ohm, so the fixed match holds over the bond-wire uncertainty.

## Pins

| Pin | Direction | Level | Description |
|:--|:--|:--|:--|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, one ground |
| IB | input | about 0.6 V | 50 uA bias current, sunk by the mirror |
| MODE | input | CMOS | 0 selects the linear mode, 1 the gain mode |
| PD | input | CMOS | 1 powers the mixer down; MODE keeps its meaning while PD is 0 |
| LOP, LON | input | AC | differential LO, coupled on chip |
| RFA | inout | VDD less one VGS | RF pad and quad source node A, needs a series capacitor on the board |
| IFP, IFN | inout | VDD | tank nodes, to the off-chip IF coils |
| OUTP, OUTN | output | VDD less one VGS | buffered IF, DC-coupled into the next stage |

## Pad plan and package

The board model (bench/board.spice) holds the package as estimates. Every bond wire is 1 nH and 0.1 ohm (about 1 mm), and neighbours at 100 um pitch couple through M = 0.2 nH/mm x l x (ln(2l/d) - 1 + d/l), which gives k = 0.42 at 100 um, 0.30 at 200 um and 0.24 at 300 um. Die VDD and die VSS are nets of their own, joined to the board only through their wires, and every bench takes the pad and source-node voltages against die VSS.

| Pad group | Order at 100 um pitch | Wires | What the model holds |
|:--|:--|--:|:--|
| RF | VSS, RFA, VSS | 3 | RFA with its two ground neighbours, so the input loop is about 0.8 nH by hand, its 100 fF pad and the kit's analog ESD pad |
| Supply | VSS, VDD, VDD, VSS | 4 | with the mutuals inside the group |
| LO | LOP, LON | 2 | 100 fF of pad and 200 fF of ESD a pad, behind the 50 ohm source |
| IF | IFP, IFN | 2 | pad and ESD as above, in series with the off-chip coils |
| Output | OUTP, OUTN | 2 | pad and ESD as above, to the next stage on the board |
| Bias and control | IB, MODE, PD | 3 | DC only, not modelled |

RFA is the quad's source node and the tail drain, so its ESD is the kit's analog ESD pad in the board model: five 1 x 50 um stripes of sky130_fd_pr__diode_pw2nd_05v5_esd from VSS and five of sky130_fd_pr__diode_pd2nw_05v5_esd to VDD, each with the ESD model's 1.11 ohm in series, 710 fF in all at tt with the pad near 0.35 V. Both diodes discharge into the VDD to VSS rail clamp of the supply group, whose VDD and VSS pads are the kit's clamped core supply pads (sky130_ef_io__vccd_lvc_clamped3_pad and sky130_ef_io__vssd_lvc_clamped3_pad, with the kit's sky130_fd_io__top_lvclamp between the rails). The clamp conducts only in a discharge, so the board model leaves it out. Their capacitance follows the pad voltage in every conv, p1db, leak, model and two-tone run. The own rows s11_loop and cg_lin_loop hold S11 and the linear gain with the RF wire 0.2 nH above and below its estimate. No on-die decoupling was added, because no figure needs it (design review R12).

## Modes

| Mode | PD | MODE | Supply current at tt, ss_cold, ff_hot | Conversion gain at tt | Entry |
|:--|:--|:--|:--|--:|:--|
| Linear | 0 | 0 | 7.91, 7.49, 8.27 mA | 5.82 dB | within 0.5 dB 18.7 ns after a MODE edge at worst |
| Gain | 0 | 1 | 7.87, 7.44, 8.23 mA | 11.85 dB | as above |
| Power-down | 1 | either | 1.2, 0.34, 116 nA | none | back within 0.5 dB 179 ns after PD falls at tt, the bias path within 1% in 531 ns at worst |

The supply currents are the conv bench's at 2.6 GHz and -30 dBm, from the board supply with the 50 uA bias current. The power-down current is the largest of four readings from 0.2 to 2 us after PD rises, with the board's IB source on or off, read at the board supply (pd bench). All are from `signoff run signoff/okemix.toml -j 8` on 01fa128 with the five cells extracted, and doc/power_down.md gives the circuit and every figure. In power-down every node is held:

| Pin | State in power-down |
|:--|:--|
| PD | 1 |
| IB | at VDD, clamped by a pfet, so the board's IB source may stay on |
| MODE | either level, static |
| LOP, LON | AC-coupled, with the quad gates held at VDD |
| RFA | at VDD, behind the board's series capacitor |
| IFP, IFN | at VDD through the IF coils |
| OUTP, OUTN | undriven, pulled to VSS by the load |

## Results

The figures come from `signoff run signoff/okemix.toml -j 8` on commit 01fa128 (verdict SIGNOFF PASS), on the foundry-true view with all five drawn cells extracted: okemix_tcap, okemix_bias and okemix_tank as Magic extracts them (capacitance only) less the MIM term that layout/foundry_mim.py takes out, okemix_quad and okemix_buf on Magic's own extraction (doc/layout.md, Extraction), each transistor's fingers merged. The worst value over 2.5, 2.6 and 2.69 GHz is given where a row covers the band. Magic's raw view (`make raw-view`) and the schematic were not rerun for this table. The clean-clone `.ci/run` of 5e7a7e4 read every figure of the run the same, doc/datasheet.md is generated from that CI run, and doc/model.md describes the model.

| Row | Limit | tt | ss_cold | ff_hot |
|:--|:--|--:|--:|--:|
| IF tone over the largest other output line (dB) | at least 10 | 22.6 | 26.4 | 18.8 |
| Linear-mode conversion gain (dB) | at least 0 | 5.81 | 6.90 | 4.14 |
| Gain step, gain mode over linear (dB) | at least 4 | 6.02 | 5.55 | 5.73 |
| Input 1 dB compression, linear mode (dBm) | at least -15 | -2.19 | -2.89 | -1.57 |
| Balun amplitude error (dB) | at most 2 | 0.56 | 0.59 | 0.41 |
| Balun phase error (deg) | at most 15 | 5.2 | 8.6 | 9.5 |
| Input S11, both modes (dB) | at most -8 | -20.1 | -18.1 | -14.4 |
| LO leakage at the RF port, worst of 16 samples (dBm) | at most -45 | -56.5 | -55.9 | -57.4 |
| Linear-mode supply power (mW) | at most 12 at tt | 9.50 | | |
| Model gain against transistors (dB) | at most 1 | 0.14 | 0.30 | 0.23 |
| Input 1 dB compression from the model (dBm) | none | -2.35 | -2.17 | -2.37 |
| IIP3 from the model (dBm, stretch) | at least -3 | 7.66 | 7.91 | 7.54 |
| SSB noise figure estimate, worse mode (dB, stretch) | at most 18 | 18.13 | 17.68 | 19.26 |
| SSB noise figure estimate, linear mode (dB) | none | 18.13 | 17.68 | 19.26 |
| SSB noise figure estimate, gain mode (dB) | none | 17.03 | 16.80 | 17.84 |

LO leakage is the worst of 16 fixed-seed mismatch samples at each corner (the specification's row runs at tt, and the own rows lo_leak_ss_cold and lo_leak_ff_hot at the two extremes), and supply power is bounded at tt alone. The leakage rows read 4.4 to 4.9 dB lower than in `signoff run signoff/okemix.toml -j 8` on 19d6b2b, before the power-down devices, because the new devices changed the mismatch draws: with no mismatch the leakage at tt moved by 0.5 dB (-92.8 dBm on this work against -92.3 dBm on 4ac4ddd, `signoff sim signoff/okemix.toml leak --corner tt --samples 0`). The noise figure is an estimate from .noise and AC runs through the model, with every RF-side source taken through both pairs (design review R17). The linear mode misses the stretch 18 dB at tt and ff_hot, and signoff/pending keeps the row with the three attempts of doc/model.md. The switches give 59% of the linear-mode output noise at tt and the IF side 33%.

The same run also holds the project's own rows, all met at every corner: the T-network alone within 0.79 dB and 13.73 degrees with the strap estimates doubled and more and coil coupling of plus and minus 0.05, within 0.69 dB and 12.63 degrees with both coils 3% off, the whole mixer's balun phase within 10.80 degrees with both coils 3% off, S11 within -10.56 dB with the input loop 0.2 nH off, a gain step of at least 5.55 dB (the own row asks for 5), a tail headroom of at least 66 mV over the 8% knee, the gain-mode loaded Q within 3 (2.99 at ss_cold), and the buffer at -2.28 dB or better. Over the 16 samples at tt the IF tone stays at least 19.8 dB over every other output line and the gain step at least 5.86 dB. The noise_inj rows hold the model's transfers from a tail drain and from the RF port within 1 dB of the transistors at tt. The power-down rows are in the Modes section above.

## Drawn cells

| Cell | Area (um2) | Configuration | Row on its own bench |
|:--|--:|:--|:--|
| okemix_tcap | 14056 | signoff/okemix_tcap.toml | T-network phase error, balun_ac |
| okemix_bias | 2683 | signoff/okemix_bias.toml | tail current at 0.3 V, bias_dc |
| okemix_quad | 3468 | signoff/okemix_quad.toml | source node at 2.2 mA a pair, quad_dc |
| okemix_tank | 8161 | signoff/okemix_tank.toml | impedance step, tank_ac |
| okemix_buf | 3457 | signoff/okemix_buf.toml | buffer gain, buf_ac |

Each configuration is of kind analog, with the three corners of the specification, and its run must end SIGNOFF PASS: zero DRC errors in Magic and the KLayout deck, an LVS match, and the row met on the extracted cell. signoff/okemix_quad.toml also holds the planted layout fault quad_drains_crossed, which its LVS catches.

These configurations simulate Magic's raw extraction, and each row is met there too. Magic reads every MIM about 4.8% high (the met4 over met3 overlap under capm counted as wiring), so signoff/okemix.toml and the crossing configuration simulate the foundry-true view instead: Magic's netlist of a drawn cell less that term, written by layout/foundry_mim.py into build/foundry (`make foundry`). okemix_bias and okemix_tank come in through their layout with the `extracted` key, which matches that netlist against the layout by LVS and takes it because it holds at least half of Magic's wiring (the tank's 425.8 of 817.7 fF). okemix_quad comes in on Magic's raw extraction, because the key refuses its foundry-true netlist (142.3 of 300.6 fF); Magic's count of its two LO coupling MIMs raises the LO at the gates by 0.02 to 0.04 dB. okemix_buf holds no MIM and comes in on Magic's extraction. In every cell the identical parallel fingers of each transistor are merged into one instance with m=N (layout/merge_fingers.py, build/foundry/merged and build/extracted/merged), which ngspice multiplies exactly and which keeps the kit's mismatch spread, so the quad and the buffer come in through the `extracted` key too. okemix_tcap alone comes in through the `netlist` key, which ties it to no layout, because the key refuses its foundry-true netlist too (93.4 of 990.5 fF on the build of abf56bd), and signoff/pending keeps that as a 'tool:' row. These figures, the runs that made them and the measured term per net are in "Layout of the core", section Extraction.

The areas are the `area_um2` figures of each cell's DRC and LVS run. The five cells take 31825 um2 before the space between them and the balun spirals, and every mixer run simulates all five extracted. doc/layout.md gives the floorplan, the matching and the strap estimates, and doc/img holds a picture of each cell.

## Sign-off

The sign-off command `signoff` is a tool this project needs. It is installed on the machine and is not part of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. The list holds the rows not met yet, the stretch noise figure that the model misses, and the parts not built yet.

OKEMIX has no logic. MODE and PD are static pins, each with one inverter drawn as transistors (MODE's drives the tank switches, PD's the power-down switches), so there is no RTL, and signoff reports logic as not applicable.

## Set-up

On a fresh machine with the sky130A kit under PDK_ROOT, ngspice, Magic, netgen, KLayout and signoff on PATH:

```
make mixer      # runs the whole mixer at tt and 2.6 GHz (conv, nominal loop and coils, no mismatch samples) and prints its figures
make check      # runs every test: signoff run on each configuration in signoff/, with pytest beside it
make raw-view   # the whole mixer on Magic's raw extraction, MIM term left in, outside CI
make mim-sweep  # every MIM scaled by -2.4 to +4.8% on the foundry-true view, outside CI
make coil-sweep # both balun coils scaled by -6 to +6% at ss_cold and ff_hot, outside CI
make crossings  # each block's shortest bench and the whole mixer at the crossings, outside CI
make devices    # each device function of the layout script alone, outside CI
make two-tone   # two-tone transient at tt beside the model's IM3, outside CI
make datasheet  # doc/datasheet.md and its plots from the last full signoff run
make images     # renders doc/img from the GDS, with the klayout module of $PYTHON_EXE
```

Every command makes the Python virtual environment (.venv, from requirements.txt) first. `make mixer` and `make check` also make the gm/ID tables (build/gmid), the GDS of the drawn cells (build/gds, `make gds`) and their foundry-true netlists (build/foundry, `make foundry`). `.ci/run` starts from a clean tree and runs `make mixer` and then `make check`.

## Benches

| Bench | What it runs | Prints | CPU time at ss_cold, extracted |
|:--|:--|:--|--:|
| conv | whole mixer, -30 dBm, linear then gain mode, 104 ns, post script okemix/conv.py | cg_lin_db, cg_gain_db, cg_step_db, s11_db, if_dominance_db, balun errors, p_lin_mw, if_offset_lin_mv | 162 s for 15 runs (3 frequencies, each with the nominal loop and coils, 2 loop and 2 coil settings) |
| p1db | command bench okemix/p1db.py, one 57 ns transient a level, 7 levels for a smooth curve, linear mode | p1db_dbm | 46 s |
| model | command bench okemix/model.py: block runs (a 60 ns LO run a mode side by side, the linear one with replica quads, switch curves and noise, input network with its .noise at fRF and the image, IF node and noise in each mode), with conv beside them | cg_model_db, cg_transistor_db, cg_err_db, cg_err_gain_db, iip3_dbm, p1db_model_dbm, nf_ssb_db, nf_ssb_lin_db, nf_ssb_gain_db, each noise group's share and the model's own parts | 59 s, 39 s of wall |
| noise_inj | command bench okemix/noise_inj.py: the model's block runs, and four 104 ns transients, run beside the block runs, with a current at tail A's drain or the RF port at fRF or the image, at tt only | transfers of model and transistors, their errors and the tail-over-source ratio errors | 68 s at tt, 22 s of wall with the four transients side by side |
| leak | LO only, RF source at rest, 47 ns, post script okemix/leak.py | lo_leak_dbm (fLO bin), lo2_leak_dbm (2fLO, information) | 108 s for 16 mismatch samples |
| quad_tail | whole mixer at -15 dBm with ammeters at the quad source pins, and a second bias cell swept for the sink knee | pair_min_ma, tail currents, sink headroom over the knee | 21 s |
| pd | whole mixer, LO and RF at rest, PD rising at 100 ns, 2.2 us with Gear integration, IB source on and off | pd_ua and the four readings, die pin current, V(IB), pd_flat_pct | 35 s for 2 runs |
| turnon_bias | the mixer opened up with ammeters at the tails and the buffer supply, LO and RF at rest, PD falling, post script okemix/settle.py | turnon_bias_ns and each current's time | 17 s |
| turnon | whole mixer, LO and RF running, PD falling, 1.22 us, one run a mode at tt, post script okemix/settle.py | turnon_ns, if_settled_mv | 208 s for 2 runs at tt, 109 s of wall |
| mode_settle | whole mixer, LO and RF running, MODE up and down in one run, post script okemix/settle.py | mode_settle_ns and each edge's time, mode_step_db | 29 s |
| tank_ac | okemix_tank with its IF pads and coils, AC in each mode | per-side impedance, resonance, Q, step | 3.9 s |
| tank_loaded_ac | whole mixer with the LO at rest, AC into the IF nodes in each mode | loaded impedance, gain-mode Q | 10 s |
| buf_ac | okemix_buf alone into the output pads and 1 kohm and 2 pF, gm and gds from terminal drives at 1 kHz | buf_gain_db, buf_gm_ms, buf_gm_gds | 7.5 s |
| balun_ac | T-network with the board, its package and the source-node loads, AC | tnet_amp_err_db, tnet_phase_err_deg, tnet_s11_db | 5.2 s for 8 cases |
| bias_dc | okemix_bias alone, tail drains at 0.3 V (signoff/okemix_bias.toml) | tail_a_ma, tail_b_ma, tail_mismatch_pct | 4.1 s |
| quad_dc | okemix_quad alone, 2.2 mA a pair, gates at VDD (signoff/okemix_quad.toml) | sa_v, sb_v, quad_split_pct | 3.0 s |

CPU times are user plus system time of `signoff sim CONFIG BENCH --corner ss_cold --samples 0` with the five cells extracted and their fingers merged, one ngspice thread a run (leak with its 16 samples, noise_inj and turnon at tt, their only corner), measured one bench after another on commit 01fa128, conv and leak with `-j 3` (three runs at a time). Each time includes signoff's own netlisting of the run. Merging the identical fingers of each transistor (layout/merge_fingers.py) took a conv run at tt from 31.4 s to 12.8 s (doc/layout.md, Merged fingers), which is what lets every run carry the extracted buffer and the power-down benches. `make foundry`, which draws the cells, has Magic extract the five transistor cells and the MIM units with their LVS match, and writes the foundry-true and merged netlists, took 15.6 s of wall time and 25.9 s of CPU on 5e7a7e4. The whole of CI (`.ci/run` on a clean clone with an empty HOME: `make mixer`, then `signoff run` on the seven configurations with pytest beside it) passed in 9 min 1 s of wall time and 44.8 min of CPU on 8 cores on commit 5e7a7e4 (the mixer's spec check 340 s and its faults 100 s), against 15 min 27 s and 99.5 min on 48dbe7c, which ran four cells extracted and no power-down bench.

## Layout of the repository

| Path | Contents |
|:--|:--|
| spice/ | one hand-written subcircuit a cell (okemix_tcap, okemix_bias, okemix_quad, okemix_tank, okemix_buf) and the top level okemix.spice with the T-network, its held straps and the wire estimates between cells |
| layout/ | okemix_layout.py, the gdstk script that draws the five core cells, foundry_mim.py, which writes each cell's foundry-true netlist from Magic's, merge_fingers.py, which merges each transistor's identical fingers in the extracted netlists, render.py for the pictures, and devices/ with the test cell of each device function |
| bench/ | ngspice decks, board.spice with the board, package and test sources, crossings.toml for `make crossings` and two_tone.toml for `make two-tone` |
| okemix/ | gm/ID tables (gmid.py), the measurement code of the benches, the model (model.py), the datasheet generator (datasheet.py) and the crossings table |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | the locked limits, the mixer's configuration with benches and own rows, one configuration a drawn cell, the crossing that CI holds, and the pending list |
| doc/ | the datasheet (generated), design review table, block notes, power-down, the model, layout note, crossings, two-tone run, and the design failures met with their fixes |
