# Design failures

Short notes on what failed on the way to the first cut, with the cause and the fix. The block notes (balun.md, quad.md, tank.md) hold the failures met inside each block and every attempt at a missed limit. In the first two sections every figure is from the schematic. Figures of the joined mixer there come from the `signoff run signoff/okemix.toml` of the first cut, and earlier ones from the block runs that the block notes name. The later sections say what they ran.

## Whole mixer

- **S11 near -2 dB at every corner.** The first match assumed a pad of about 7 ohm with little reactance. The pad reads about 5 + j9 ohm and the 1 nH bond wire adds j16, so the 2.3 pF series capacitor cancelled nearly the whole series arm. The match is now a low-pass L (9 pF at the pad, 2.9 pF at the port), and conv reads -13.4 dB at worst (balun.md).
- **Gain step of 4.21 dB at tt, 3.59 dB at ss_cold.** The linear-mode resistors were too high against the gain pair and the 100 um mode switches had 71 to 153 ohm of on resistance. Wider switches and shorter linear resistors give 4.58 dB at ss_cold in the joined mixer (tank.md).
- **Pair current near zero at -15 dBm.** The 1.44 mA tails did not cover the 2fLO current (about half the tail) and the RF current, and the pair minimum read 0.29 mA at ss_cold before the match was fixed. The tails are now 2.2 mA, and the pair minimum of the joined mixer is 0.54 mA at ss_cold (quad.md).
- **Balun sized for a stale node conductance.** The larger tails raised the source-node conductance from 15.4 to about 21 mS, beyond the 15% spread that the balun sweep had allowed. conv still met the balun rows at every corner, and balun_ac now loads the network with the conductance read from the joined mixer.
- **quad_tail kept the old coils.** The bench opens up the top level to place its ammeters, and its copy of the coils still read 0.7 nH after the T-network moved to 0.65 nH. The bench now instantiates okemix_tnet, so only the wire loads outside the T-network are repeated there.

## Measurement code

- **Ragged wrdata rows gave a numpy error message.** A row with an extra column failed inside numpy with an unclear message. read_wrdata now checks every row against the header before it converts anything.
- **Tone amplitude reads 0.2% low at 2.6 GHz.** The window is resampled linearly from the 10 ps transient grid, which loses about 0.2% at 2.6 GHz (0.02 dB on the conversion gain). We left it, because it is far below every margin, and the test states the tolerance.

## Returns, pads and layout

These came up while the returns, the pad plan and the drawn cells went in. Figures are from `signoff sim` runs of the revision named in each note, schematic unless the note says extracted.

- **S11 of -5.1 dB with the input loop 0.2 nH short.** With die VSS on its bond wires, the input loop is the RF wire less its mutual with the two ground wires beside it, about 0.8 nH, not the 1 nH that the low-pass match was tuned to. The pad read about 5 + j10 ohm, so a change of 0.2 nH (3.3 ohm) was most of its resistance, and an AC sweep of the T-network with the board read -5.7 to -14.4 dB at tt over the loop estimate plus and minus 0.2 nH. Four MIM units (CA) at RFA now resonate most of the pad's inductive susceptance, so the pad reads about 20 ohm, and a high-pass L match (1.5 pF at the pad, 2.2 nH at the port) holds -10.3 dB at worst over plus and minus 0.2 nH in conv (ss_cold, 2.69 GHz).
- **Gain step of 3.92 dB at ss_cold.** The IF pads, their ESD and bond wires (0.3 pF and 1 nH a side) detuned the tank by about 4% and cost 0.66 dB of step at cap high. The tank capacitors went from 50.8 to 48 um, which puts the tank alone at 381 MHz at tt, and the linear resistors from l 1.2 to 0.9 (124 ohm). The step read 5.58 dB at ss_cold after that.
- **Tank 3.5% low after extraction.** Magic adds about 4.8% to every MIM (met4 over met3 counted as wiring) and the off switch couples its two terminals by 75 fF. The drawn tank at 48 um read a 5.92 dB step at ss_cold, against 6.71 dB on the schematic. The capacitors went to 46.5 um, and the extracted tank read 6.54 dB at ss_cold.
- **Gain step of 4.94 dB at a crossing.** With the 46.5 um tank, `make crossings` on the extracted cells read 4.94 dB at ff, 1.32 V, 0 C with high passives (2.5 GHz), under the 5 dB of the step margin row, while the specification's 4 dB held. Cap high puts the gain mode low in frequency, and the fast quad loads it more. The tank capacitors are now 45.5 um, which raises the tank by about 2% and gives 5.10 dB there, 5.65 dB at ss_cold and 5.64 dB at ff_hot (signoff sim of conv, extracted). signoff/okemix_crossings.toml keeps that crossing as a row.
- **Balun phase of 20.7 degrees with 100 pH to CT on the extracted tcap.** The extra 4.8% of CT moves the network, and 100 pH between the coil junction and CT reads 20.7 degrees at ss_cold. No LT, CT and CB in a sweep from 0.65 to 0.95 nH holds both 50 and 100 pH within 15 degrees over the cap corners, because the MIM spread alone takes most of the phase budget. The star was drawn short instead (8.5 pH by estimate), and the network holds 17 to about 65 pH.
- **Buffer at -2.52 dB and 13.0 mS at ss, 1.08 V and 70 C.** The crossing run found the follower under its rows when slow transistors are hot. The sinks went from 22 to 26 reference fingers, which gives -2.48 dB and 13.8 mS there and raises the linear-mode power at tt from 8.85 to 9.28 mW. signoff/okemix_crossings.toml keeps that crossing as a row.
- **A knee that read 0.33 V.** The first knee for the tail headroom was the drain voltage at which the sink current fell 5% below its value at 0.6 V. Channel-length modulation alone takes that much at L 0.5, so the knee sat far above the model's vdsat. The knee is now taken against a saturation line fitted from 0.4 to 0.6 V, 8% below it, which sits 9 to 19 mV above the model's vdsat at the three corners.
- **Quad source node row at 0.2 V.** The row on the drawn quad was first written at 0.2 V, a round number, and the extracted quad read 0.1994 V at ss_cold (0.2007 V on the schematic), because eight separate 7 um fingers are slightly weaker in the model than one device of nf 8. The row now holds the tail knee (0.142 V at ss_cold) plus the 50 mV of the tail headroom rows, 0.192 V.
- **lo_same_phase no longer caught once the quad was drawn.** The planted fault patched only spice/okemix_quad.spice, and with the layout key set every bench simulates the extracted quad, so function_tt read the same with and without it. The patch now makes the same slip in the layout script too (a met4 bar joins both coupling capacitors to LOP, and LON lands on a pad of its own), with `build = "make gds"`, and function_tt reads -11 dB under it.

## Model

These came up while the model went in, on the extracted cells at tt. doc/model.md gives the runs and each attempt.

- **Model gain 1.49 dB over the transistors.** The first model took the IF node from an AC run of the mixer at rest, corrected by the LO-cycle mean of the switches' drain conductance, and read 126 ohm a side. A conv run with the IF nodes free read 107 ohm, and with them held at DC the quad's IF current agreed with the equations within 0.1 dB, so the IF node was the wrong term. The switching quad loads the IF node about twice as much as its mean drain conductance. The LO run now injects 20 uA at the IF and reads the node and the load directly, and the model reads 0.19 dB over the transistors.
- **P1dB 3.7 dB low and IIP3 4.4 dB low in the model.** The input network came from the mixer at rest with the pair conductance corrected to its LO-cycle mean, which put 0.304 V at RFA a volt of EMF against 0.287 V in the transistors. With the pads iterated against the pairs' falling admittance, that network ran away above 0 dBm. A replica pair with an ideal tail compressed as the equations say, so the pair was right. The model now loads the T-network with each pair's admittance from replica quads in the LO run, and reads -2.70 dBm and +7.32 dBm against -2.61 and +7.11 dBm.

## Silicon values and the RF pad ESD

These came up while the capacitors moved to foundry values and the RF pad got its ESD. Figures are from `signoff sim signoff/okemix.toml BENCH` runs of the commit named in each note, on the foundry-true view.

- **Every MIM tuned to Magic's count.** Magic reads the met4 over met3 overlap under each MIM as wiring, so CT, CB, CA and the tank capacitors had been sized about 4.8% small for silicon. On the foundry-true view the old tcap read 15.53 degrees at ff_hot with 17 pH to CT, and the old tank put the gain mode at 413.3 MHz at ff_hot (d893320). The design review's 15.7 degrees and 421.7 MHz for the same case are from the cells' schematics, whose estimated wire loads differ from the extracted wiring. The term is now measured on lone units and taken out before sign-off (doc/layout.md), the tcap units went to 20.6 um (doc/balun.md) and the tank capacitors to 47.6 um (doc/tank.md).
- **The extracted key refused the foundry-true netlists.** signoff requires a project's own extraction to hold at least half of Magic's wiring, and with the MIM term out the tcap holds 78 of 916 fF, the quad 142 of 301 fF and the tank 247 of 605 fF. Those three came in through the netlist key, which checks nothing against the layout. Those tank figures were the old 45.5 um tank's: the drawn tank's netlist holds 425.8 of 817.7 fF (52%), so the tank now comes in through `extracted`, the quad through its layout on Magic's raw extraction, and only the tcap (78.4 of 915.7 fF then, 93.4 of 990.5 fF as redrawn on 7d55da5) through the netlist key, which signoff/pending carries as a 'tool:' row (design review R28; "Layout of the core", section Extraction).
- **Balun centred on the held straps alone.** With the held 50 pH to CT the errors at ss_cold and ff_hot meet near 11 degrees, but the 67 pH row then read 15.3 degrees at ss_cold. The network is centred on the worst case of balun_ac at each corner instead.
- **p1db 15 times slower with the kit's ESD diodes.** Both diodes carry a near-zero series resistance (rs of 0.6 and 0.98 nanoohm in the kit's model cards), and at reltol 1e-4 the solver cut its steps at every RF level above -15 dBm (257 s against 17 s for the -12 dBm level at tt). The same run printed two time points equal to eight digits, and the reader rightly refused the file. p1db moved to reltol 1e-3, which read the gain within 0.01 dB of 1e-4 at -12 dBm, and every bench writes its wrdata at 15 digits. With the ESD diode models p1db is back at 1e-4 (the reltol note below). conv and leak at -30 dBm and with the RF at rest did not slow down and stayed at 1e-4 until the CI time note below.
- **quad_tail's knee sweep did not converge at tt.** The DC sweep of the replica sink solves the whole mixer, and with the ESD diodes its operating point failed at reltol 1e-4 and fell back to a transient one at every point, past the bench's 5 minutes. The sweep ran at 1e-3 until the pad moved to the ESD diode models. With those it converges at 1e-4 at tt, ss_cold and ff_hot with no transient fallback and reads the same knee to five digits (`signoff sim signoff/okemix.toml quad_tail --corner tt,ss_cold,ff_hot` on 08e152a with the sweep at 1e-4), so the whole bench is at 1e-4 again.
- **A datasheet check that failed after every draw.** gdstk stamps each GDS with the time it was written, so the digest that the run's report holds changed whenever `make gds` ran again. The layout script now writes a fixed stamp.
- **cb_one_unit stopped applying.** The patch's schematic hunk held the 20 um unit lines. It now cuts the 20.6 um CB to one unit in the layout and the schematic, as before.
- **CI over its 20 minutes.** The clean-clone `.ci/run` of 8b66fee took 23 min 19 s, and of f4217e4, with the mixer's configuration on eight cores and `make mixer` without the samples, 22 min 23 s: the two leak rows of 16 samples at ss_cold and ff_hot, the ESD diodes and the foundry step had added about 20 min of CPU, and eight ngspice runs side by side each ran about 25% slower than six, so more cores bought nothing. conv and leak then moved to reltol 1e-3, as p1db had. Against 1e-4 at tt, on the f4217e4 clone and in this checkout (`signoff sim signoff/okemix.toml conv --corner tt --samples 0` and `leak --corner tt`), conv's gains moved by at most 0.015 dB, S11 by at most 0.14 dB where it reads -17 dB or worse, the balun phase by at most 0.07 degree, and the worst leakage sample by 0.004 dB (-47.966 against -47.970 dBm), while a conv run took about a third less CPU. The leakage figure held at tt alone: the same comparison read 0.07 dB at ss_cold and 0.10 dB at ff_hot (Design review of the plan, Review of the silicon-values work, R29). `make mixer` runs the band centre alone.
- **Strap row missed once the coils had capacitance.** With each coil's 82 to 93 fF at its ends and the kit's ESD pad at RFA, the old network (0.65 nH, CT 8.61 pF, CB 6.89 pF) read 15.32 degrees at ss_cold with 67.4 pH to CT. The added capacitance at RFM and RFB had moved the network towards the slow corner. The network was recentred on the coils' window with 0.55 nH coils, CT 12 units of 21.1 um and CB 7 units of 20.6 um (doc/balun.md, Coils at their tolerance).
- **A balanced centre gave a lopsided coil window.** Centred so that the worst cases at ss_cold and ff_hot met (13.26 and 13.35 degrees), the window with the straps and the coil tolerance together ran from -4.5% to +1.9%, because the phase rises about 0.9 degree a percent of coil inductance at ss_cold and 0.37 at ff_hot. The coils went 1.3% lower, to 0.543 nH, which centres the window at -3% to +3% (`make coil-sweep`, commit 7d55da5).
- **Taking the ESD pad's capacitance out of CA did not restore the pad.** With CA at 4 units of 18.7 um the pad read 14.6 ohm at ss_cold and 9.3 ohm at ff_hot, no nearer 20 ohm than with CA as drawn, because the lower-impedance network puts the pad below CA's parallel resonance. CA stays as drawn, and the board match went to 1.55 pF and 1.9 nH, where S11 and the loop rows hold with more margin than before (doc/balun.md, Match with the ESD pad).
- **reltol with the ESD diode models.** Once the pad carried the kit's analog ESD pad with its ESD diode models (1.11 ohm in series), we compared reltol 1e-4 with 1e-3 again on 08e152a, on the foundry-true view, at tt, ss_cold and ff_hot. conv ran the three band points with the nominal loop and coils (`signoff sim signoff/okemix.toml conv --samples 0 --at frf=2.5e9,2.6e9,2.69e9 --at dloop=0 --at lt_scale=1`), leak the 16 fixed-seed samples at each corner, and p1db the band centre, each from a scratch copy of the deck that differed only in reltol. The table gives the largest change of each figure between the two settings.

| Figure | tt | ss_cold | ff_hot |
|:--|--:|--:|--:|
| conv: cg_lin, cg_gain, cg_step (dB) | 0.003 | 0.014 | 0.002 |
| conv: s11_db (dB) | 0.06 | 0.03 | 0.02 |
| conv: s11_lin_db (dB) | 0.13 | 0.03 | 0.03 |
| conv: balun amplitude error (dB) | 0.006 | 0.006 | 0.009 |
| conv: balun phase error (degree) | 0.08 | 0.06 | 0.05 |
| conv: IF dominance (dB) | 0.04 | 0.01 | 0.05 |
| conv: p_lin_mw (mW) | 0.004 | 0.027 | 0.002 |
| leak: worst of 16 samples (dB) | 0.003 | 0.004 | 0.004 |
| leak: lo2_leak_dbm, highest sample (dB) | 0.03 | 0.02 | 0.03 |
| p1db: p1db_dbm (dB) | 0.001 | 0.016 | 0.017 |
| p1db: reference gain at -30 dBm (dB) | 0.006 | 0.007 | 0.008 |

The largest S11 change is at tt and 2.5 GHz in linear mode, where S11 reads -31.4 dB. The worst leakage sample is sample 6 at every corner (-50.97, -50.42 and -51.97 dBm at 1e-3). Samples near the numerical floor (-84 dBm) moved by up to 0.36 dB. CPU time is user plus system of each `signoff sim` call on three cores, signoff's own set-up included.

| Run | reltol 1e-3 (s) | reltol 1e-4 (s) |
|:--|--:|--:|
| conv, 3 band points at 3 corners | 428 | 573 |
| leak, 16 samples at tt | 314 | 389 |
| leak, 16 samples at ss_cold | 389 | 443 |
| leak, 16 samples at ff_hot | 373 | 436 |
| p1db, band centre at 3 corners | 970 | 956 |

p1db no longer slows down at 1e-4, so it is back at 1e-4. leak is back at 1e-4 too, because its 48 runs in CI cost about 4 s of CPU more each. conv stays at 1e-3. A conv run at ss_cold took 60 s at 1e-4 against 43 s at 1e-3 here, and CI holds 74 conv runs (`make mixer`, 61 in the mixer's configuration, 3 in the model's bench and 9 at the crossings), so 1e-4 would add 21 to 32 CPU-min, 3 to 4 min of wall on eight cores, for changes of 0.014 dB or less in gain.
- **CI past 20 minutes again with the coil rows.** balun_phase_coil adds 18 conv runs (three band points, two coil settings, three corners), and the clean-clone `.ci/run` of 2243f32 took 19 min 25 s, that of aeb0792 24 min 31 s with every step about 30% slower on the shared machine. No trim is made yet. The nearest is to hold balun_phase_coil at the band edges alone, where the phase error peaks (2.69 GHz at ss_cold, 2.5 GHz at ff_hot), which saves six conv runs.
- **p1db past its 10 minutes in CI.** The clean-clone CI of 0c7ccf8 on the landing machine ran p1db past its 10-minute time-out at all three corners, so the spec check failed with no value (1533 s for the whole CI). The search took 12 levels at tt (the reference, 3 dB steps from -18 dBm, then four bisections to 0.2 dB), 410 s on the 2243f32 clone and 572 s on the slower aeb0792 clone. It now steps 6 dB and closes the bracket with two probes 0.2 dB apart around the level where ln(drop) reaches ln(1 dB), so a smooth curve costs 7 levels. On 01daa15 it read -2.281 dBm at tt and -2.815 dBm at ss_cold (`signoff sim signoff/okemix.toml p1db --corner tt` and `--corner ss_cold --samples 0`), as the 12-level search did, in 249 s of CPU at ss_cold against 336 s. The first cut looped for ever when the two probes landed 0.2 dB apart plus one rounding error, and a pytest case on the gains of the 2243f32 run now holds that.
- **CI at 40 minutes after the noise work.** The clean-clone `.ci/run` of ed4bdda passed (SIGNOFF PASS on every configuration) in 40 min 1 s of wall and 233 min of CPU, against 19 min 25 s and 128 min on 2243f32. Per run, the benches that did not change took 1.7 to 1.9 times as long as on 2243f32 (leak 48 s a sample against 28 s, conv 106 s against 56 s, summed over the run folders), so most of the rise is the host. A conv run alone at tt took 79.7 s with the new buffer and 69.4 s with the buffer before it, side by side on a quiet machine, so the buffer adds about 15% a transient. The noise_inj bench took 554 s at tt, its fault 565 s in the faults check, and p1db up to 449 s a corner, so the command benches now run with a 20-minute time-out instead of 10, and noise_inj runs its four injection transients beside the model's block runs. The clean-clone CI of 6ec16ad, with those two changes, passed in 29 min 27 s of wall (noise_inj 147 s, p1db at most 373 s a corner, model at most 355 s), still past the 20-minute bar, and no row or coverage was cut for it.
- **Buffer noise attempts that missed rows.** lvt sinks on NB alone carried 12% less than the standard sinks at the ss_hot crossing, where buffer_gain read -2.61 dB against -2.5, and followers three times wider loaded the IF nodes so that the gain-mode loaded Q at ss_cold read 3.02 against 3, and let 2.4 dB more LO reach the load. The kept buffer has followers 1.5 times wider with about 10 ohm in series at each output (doc/model.md, Noise figure attempts, runs on b7c2f65).
- **CI at 29 minutes on the landing machine.** The landing CI of 8cc3c8a passed in 1740 s, and a full `signoff run signoff/okemix.toml -j 8` of it in this checkout took 26 min 40 s of wall and 152 min of CPU: the spec check 1170 s with all eight slots busy to its end, then the faults check 428 s, whose three copies run with two jobs each, so cb_one_unit ran the model at two corners and then the third. Each transient spent about half its length settling: conv 40 ns before the linear window and 39 ns after the MODE edge. A probe run of conv at tt saving every node showed why: NB moves 1.6 mV over the first 80 ns, with about 30 ns, as the tails' gates behind the NB filter take up the LO rectified at the tail drains, and the supply current falls 1% with it. With windows of 10 IF cycles the balun phase swung by 0.15 degree as the window's start moved by a third of a nanosecond: the source nodes' 0.4 V of DC reached the RF tone through the flat-top's far sidelobes. The tone and the spectrum now take the window's weighted mean out first (a pytest case holds it), and 10-cycle windows then read the phase within 0.01 degree of 20-cycle ones. The benches now run conv and noise_inj for 104 ns (linear window from 30 ns, gain window from 20 ns after the MODE edge, because the gain mode dips for 15 to 20 ns after the edge at ss_cold: a window 8 ns after it read the gain step 0.08 dB low there), leak for 47 ns, p1db 57 ns a level, quad_tail from 40 to 67 ns, and the model's LO run as two 60 ns runs side by side, one a mode, with the model's own conv and IF runs beside its blocks. `make mixer` runs the nominal conv alone, and `make check` runs pytest beside the mixer's signoff run. Every row, corner, sample and fault runs as before. Against the run of 8cc3c8a, the clean-clone CI of 48dbe7c moved no row by more than: 0.015 dB in the gains, gain step and IF dominance, 0.06 dB in S11 (the loop rows) and 0.035 dB in the locked S11, 0.08 degree in the balun phase and 0.011 dB in its amplitude, 0.03 dB in P1dB, 0.026 mW in the supply power, 0.07 dB in a leakage sample above -60 dBm and 0.03 dB in each corner's worst, 0.03 dB in the model rows, 0.012 dB in the injection rows, 0.4 mV in the tail headroom and 1.7% in the pair minimum (0.56 mA against 0.2). That CI passed (SIGNOFF PASS on all six configurations) in 15 min 27 s of wall and 99.5 min of CPU, the spec check 644 s and the faults check 175 s.
- **Buffer resistors the kit cannot draw.** The schematic's single res_high_po of 60 by 0.5 um has no kit width, and Magic's DRC counts a body 0.16 um shorter than drawn, so a 0.5 um body fails the 0.35 um minimum (P+poly.1a). Each side is now twelve strips of 5.73 by 0.79 um, 9.79 ohm at tt as before (an op point of the resistors alone), and buf_ac moved by 0.002 dB. layout/foundry_mim.py stops on a cell with no MIM, so `make gds` draws the buffer on its own line outside DRAWN.
- **The drawn buffer past the CI bar.** okemix_buf is drawn (32a0ea7) and its own configuration ends SIGNOFF PASS: zero DRC errors in Magic and KLayout, LVS with 28 devices and 7 ports matched, and buffer_gain_drawn at -2.035, -2.262 and -1.939 dB at tt, ss_cold and ff_hot. With the mixer's configurations on the extracted buffer as well (branch buf-drawn, b113ced), the clean-clone `.ci/run` passed on all seven configurations but took 26 min 26 s of wall and 173 min of CPU, against 15 min 27 s and 99.5 min for 48dbe7c. Side by side, four conv runs on each view at once (tt and ss_cold at both band edges, `-j 4`), the extracted buffer took 31% more CPU a run (188.8 s against 143.6 s for the four, b113ced against 354d0e1), while the twelve output strips a side on the schematic cost 2% (148.4 s against 145.8 s, 32a0ea7 against 354d0e1), so the rest is the extracted followers and sinks, 48 fingers and their wiring. The CI's conv runs took 1.9 times as long in sum, more than those 31%, and that is not traced yet: the host, or a larger slowdown with the ten or more simulations that CI runs at once, could explain it. The mixer's configurations keep the buffer's schematic until CI can carry it, and buf-drawn holds the configuration and datasheet changes for that step. With the buffer's own configuration alone, the clean-clone `.ci/run` of 5bab2d2 passed on all seven configurations in 15 min 42 s of wall and 98 min of CPU.
- **The drawn buffer carried into CI by merging fingers.** The cost of the extracted cells was their fingers: Magic writes each as an instance, so the four transistor cells held 263 BSIM4 instances where the schematics hold 15. layout/merge_fingers.py merges identical parallel fingers into one instance with m=N and mult=N, which is exact for ngspice and keeps the kit's mismatch spread (doc/layout.md, Merged fingers). With it a conv run at tt took 12.8 s instead of 31.4 s, and the whole mixer's configuration with all five drawn cells ran in 3 min 50 s of wall and 19 min of CPU on 19d6b2b, so the buffer comes in extracted in every mixer run. The first trial merged by nf instead of m and read up to 0.27% off in drain admittance at 2.5 GHz where drain and source were swapped, and m on the kit's resistor cells does not reach their bodies, so resistors are not merged.

## Power-down

The runs below are `signoff sim signoff/okemix.toml pd` (or the bench named) on the schematic view of this work's first cuts, unless a commit is named.

- **Reference switch at the drain.** With the series switch between IB and the reference's drain, the switch's gate stood only about 0.4 V above its source at ss_cold, and the tails rose by 3% at tt and 6.5% at ss_cold (bias_dc). The switch now opens the reference at its source, where its gate has the whole VDD, and the tails rise by 0.8 to 1.4%.
- **Power-down current near the corner bar.** The first header (600/0.15 um) and an lvt pfet of 4/0.35 um in the NB filter gate left 4.4 uA at ff_hot against 5: 3.1 uA through the header and 1.3 uA through the gate's pfet. The header went to 1200/0.18 um, whose channel leaks a thousandth of L 0.15, and the gate's pfet to a standard device.
- **The bias path off for microseconds.** That standard pfet (6/0.18 um) and the gate's lvt nfet sat near 0.75 V, where threshold and body effect leave both nearly off: about 300 kohm together at tt, so turnon_bias read 5647 ns at tt and 21588 ns at ss_cold. An ideal 1 kohm switch in its place settled the tails in 252 ns (a scratch copy of the bench). The gate's pfet is now lvt at 10/0.5 um, about 6 kohm at ss_cold and about 60 nA of leakage at ff_hot, and turnon_bias reads 377, 531 and 282 ns on the extracted cells (01fa128).
- **Supply current not flat at 0.2 us.** Three things moved it after the edge: the source-node pull-ups of 4 um, which left 54 uA charging the source nodes at 0.2 us at ss_cold (now 40 um a side), the reference's source, which crept up through the reference in subthreshold (now held at VDD by XMur), and the quad gates, which the source nodes' rise kicks through Cgs and which then decay with about 22 ns behind the gate resistors, 1.1 nA at 0.2 us at ss_cold against 0.03 nA settled (now shorted to VDD by XMhp and XMhn). Below a nanoampere the trapezoidal rule still rang in the held nodes, by tens of pA at tt, and Gear integration reads the four times within 0.04%.
- **IB above VDD.** The first clamp (4/0.15 um) held IB 79 mV above VDD at tt while it sank the IB source's 50 uA. At 20 um it is 17 mV.
- **quad_tail's knee on a false point.** With the power-down devices in, the knee sweep after the transient settled on a point with die VDD at 0.12 V and read a knee of 0.39 V at ss_cold, so tail_headroom read -0.18 V. The deck now resets before the sweep, and the knee reads 0.142 V as before.
- **buf_ac through the header.** The drain drive reaches the followers through the header, whose gate stays at VSS, so the header acted as a transconductor and buf_gm_gds read 1.5 at ss_cold with the 600 um header. The bench now drives PD with the buffer supply in that step, and gm/gds reads 44.6, 50.4 and 32.3 at tt, ss_cold and ff_hot, against 45.3, 52.7 and 32.7 before the header.
