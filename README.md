# OKEMIX

OKEMIX is a low-voltage downconversion mixer, a hard IP macro for a SKY130 receiver. It takes 2.5 to 2.69 GHz at a single-ended RF pad and gives a differential IF at a fixed 374 MHz, from a 1.08 to 1.32 V supply over 0 to 70 C. A static MODE pin selects a linear mode for strong signals (MODE low) or a gain mode for weak ones (MODE high).

There is no transconductance pair. The RF pad is the source node of one half of an NMOS switching quad, and a passive L-C-L T-network drives the source node of the other half in antiphase. The stack from VDD to ground is one switch and one current sink, with an inductive IF load that drops no DC voltage, and this is what lets the mixer run from 1.08 V.

```
          board            |                           die
                           |
 50 ohm --[ L match ]------+-- RFA ---------+------------- SA    quad    IFP --+-- buffer -- OUTP --> 1k || 2p
 RF port  Csh 2.9p at port |                |                   (4 nfet)       |   (2 SF)
          Cser 9p at pad   |           LT 0.65n (Q 10)    LOP -||- gates      tank with
                           |                |             LON -||- R to VDD   MODE switches
                           |               RFM --- CT 8.9p to VSS              |
                           |                |                           IFN ---+-- buffer -- OUTN --> 1k || 2p
                           |           LT 0.65n (Q 10)
                           |                |
                           |               RFB --+-------- SB
                           |                     CB 6.5p to VSS
                           |
 IF coils 33n (Q 20), IFP and IFN to VDD     IB --> bias mirror --> tail sinks at SA and SB, buffer sinks
```

The two balun coils are spirals on the die beside the core, modelled lumped at Q 10, and RFM and RFB are internal nets. CT is only about 7 ohm at 2.6 GHz, so the short wire from the coil junction to CT is part of the design (50 pH and 0.1 ohm estimated). The RF bond wire (1 nH) and pad (100 fF) are estimates in the board model, and the match holds -8 dB only within about 0.1 nH of that bond wire. The supply and ground bond wires are not modelled yet.

## Pins

| Pin | Direction | Level | Description |
|:--|:--|:--|:--|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply, one ground |
| IB | input | about 0.6 V | 50 uA bias current, sunk by the mirror |
| MODE | input | CMOS | 0 selects the linear mode, 1 the gain mode |
| LOP, LON | input | AC | differential LO, coupled on chip |
| RFA | inout | VDD less one VGS | RF pad and quad source node A, needs a series capacitor on the board |
| IFP, IFN | inout | VDD | tank nodes, to the off-chip IF coils |
| OUTP, OUTN | output | VDD less one VGS | buffered IF, DC-coupled into the next stage |

## Results

Every figure below is from the schematic transistors with estimated wire loads. None is from the model or an extracted layout yet. They come from `signoff run signoff/okemix.toml` on this revision (verdict SIGNOFF OPEN, with only the model row open). The worst value over 2.5, 2.6 and 2.69 GHz is given where a row covers the band.

| Row | Limit | tt | ss_cold | ff_hot |
|:--|:--|--:|--:|--:|
| Linear-mode conversion gain (dB) | at least 0 | 6.63 | 8.00 | 4.66 |
| Gain step, gain mode over linear (dB) | at least 4 | 5.09 | 4.58 | 4.84 |
| Input 1 dB compression, linear mode (dBm) | at least -15 | -2.61 | -3.03 | -2.24 |
| Balun amplitude error (dB) | at most 2 | 0.94 | 0.94 | 0.87 |
| Balun phase error (deg) | at most 15 | 5.6 | 10.2 | 10.5 |
| Input S11, both modes (dB) | at most -8 | -16.0 | -13.4 | -13.7 |
| LO leakage at the RF port, worst of 16 samples (dBm) | at most -45 | -49.8 | | |
| Linear-mode supply power (mW) | at most 12 | 8.85 | | |
| IF tone over the largest other output line (dB) | at least 10 | 20.9 | 23.4 | 18.4 |
| Model gain against transistors (dB) | at most 1 | not built | | |
| IIP3 from the model (dBm, stretch) | at least -3 | not built | | |
| SSB noise figure estimate (dB, stretch) | at most 18 | not built | | |

The same run holds the blocks to the project's own rows on their block benches. The T-network alone reads at worst 0.98 dB, 11.8 degrees and -13.4 dB of S11 over the band and a node conductance of 0.85 to 1.15 of typical. The lowest instantaneous pair current at -15 dBm is 0.54 mA at ss_cold, the follower gain is -2.31 dB at ss_cold, and the tank alone steps 5.55 dB at ss_cold.

## Sign-off

The sign-off command `signoff` is a tool this project needs. It is installed on the machine and is not part of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. The list holds the rows not met yet and the parts not built yet (the model and its rows, the layouts, two planted faults and the datasheet).

## Set-up

On a fresh machine with the sky130A kit under PDK_ROOT, ngspice and signoff on PATH:

```
make mixer    # runs the whole mixer at tt and prints its figures
make check    # runs every test: pytest, then signoff run on each configuration in signoff/
```

Both commands make the Python virtual environment (.venv, from requirements.txt) and the gm/ID tables (build/gmid) first. `.ci/run` starts from a clean tree and calls `make check`.

## Benches

| Bench | What it runs | Prints | CPU time at ss_cold |
|:--|:--|:--|--:|
| conv | whole mixer, -30 dBm, linear then gain mode, 190 ns, post script okemix/conv.py | cg_lin_db, cg_gain_db, cg_step_db, s11_db, if_dominance_db, balun errors, p_lin_mw | 19.5 s for three RF frequencies |
| p1db | command bench okemix/p1db.py, one 94 ns transient a level, linear mode | p1db_dbm | 24.2 s (12 levels) |
| leak | LO only, RF source at rest, 74 ns, post script okemix/leak.py | lo_leak_dbm (fLO bin), lo2_leak_dbm (2fLO, information) | 54.2 s for 16 mismatch samples |
| quad_tail | whole mixer at -15 dBm with ammeters at the quad source pins | pair_min_ma, tail currents, sink headroom | 3.4 s |
| tank_ac | okemix_tank with its IF coils, AC in each mode | per-side impedance, resonance, Q, step | 2.0 s |
| buf_ac | okemix_buf alone into 1 kohm and 2 pF | buf_gain_db, buf_gm_ms, buf_gm_gds | 1.6 s |
| balun_ac | T-network with the board match and the source-node loads, AC | tnet_amp_err_db, tnet_phase_err_deg, tnet_s11_db | 2.0 s |

CPU times are user plus system time of `signoff sim signoff/okemix.toml BENCH --corner ss_cold`, schematic, one ngspice thread a run. The whole of CI (`.ci/run` on a clean clone with an empty HOME, pytest and `signoff run`) took 55 s of wall time on 8 cores.

## Layout of the repository

| Path | Contents |
|:--|:--|
| spice/ | one hand-written subcircuit a cell (okemix_tcap, okemix_bias, okemix_quad, okemix_tank, okemix_buf) and the top level okemix.spice with the T-network and wire estimates |
| bench/ | ngspice decks, and board.spice with the board parts and test sources |
| okemix/ | gm/ID tables (gmid.py) and the measurement code of the benches |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | the locked limits, the configuration with benches and own rows, and the pending list |
| doc/ | design review table and block notes, with the design failures met and their fixes |
