Design review of the plan
=========================

The plan was reviewed before design work by working concrete cases through it at
the worst corner with real loads. Each finding below is kept with the fix taken
and the test or run that covers it. Figures in a failing case are hand
calculations of the review unless a run is named. Figures from our runs name the
run and say whether the drawn cells were extracted. R12 to R15 come from a review
of the first cut, whose failing cases were simulated on the schematic. R16 to
R20 come from a review of the drawn core and the model, R21 to R25 from a
review of the plan for silicon values, noise, the drawn buffer and power-down,
and R26 to R29 from a review of the silicon-values work.
"Foundry-true" is Magic's extraction less the met4 over met3 term under every
MIM (doc/layout.md). A finding whose test belongs to a later part says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The balanced pairs cancel even order, so the input stays near linear until
       the pad swing nears the switch overdrive and the 1 dB point lies near
       0 dBm. A sweep that ends at -5 dBm finds no crossing and fails a circuit
       that meets the row.
     - blocks p1db_lin
     - The p1db bench references -30 dBm, steps up by 3 dB from -18 dBm until the
       gain is more than 1 dB down (expansion first is allowed), then bisects to
       0.2 dB. With no crossing by +10 dBm it fails and prints no figure.
     - tests/test_p1db.py (tanh curve within 0.1 dB, expand then compress, drop
       before the first step, no drop, garbled data). p1db at every corner in CI.
   * - R2
     - A stepped p1db transient of 1 dB steps and 40 IF cycles a level runs past
       the 30 minute limit of one sign-off run.
     - blocks p1db_lin, wastes CI
     - One short transient a level (57 ns), run by the p1db command bench, and
       windows of 10 IF cycles with a flat-top window in every CI bench. Each bench
       sets its minutes. The planted fault aims at a row that runs at tt only.
     - CPU time of each bench in the README. Whole CI timed on a clean clone.
   * - R3
     - The MIM spread between the cap corners is -12% to +12.6% for a 20 um unit,
       not 11.5%. A balun tuned on the smaller spread misses the balun amplitude
       and S11 rows at ff_hot.
     - blocks balun_amp and s11
     - LT, CT and CB chosen from sweeps at cap low and cap high with the node
       conductance at 0.85 to 1.15 of typical and the match held fixed. Units of
       20 um.
     - balun_ac at every corner (own rows). conv at ss_cold and ff_hot at 2.5 and
       2.69 GHz.
   * - R4
     - With a loaded Q of 3 in the linear mode the gain mode runs near Q 5.6 and
       loses 1.8 dB at cap high, so the gain step falls below 4.5 dB.
     - costs gain_step margin
     - Loaded Q at most 3 in the gain mode, so the linear mode runs near Q 1.6.
     - tank_ac at every corner (own rows tank_step and tank_tuning). cg_step_db at
       every corner. The loaded gain-mode Q reads about 3.4 at ss_cold by a hand
       estimate and stands in signoff/pending.
   * - R5
     - A follower of a few mS into 1 mS plus j4.7 mS at 374 MHz loses 5 to 7 dB,
       so cg_lin fails at tt.
     - blocks cg_lin
     - Follower gm of at least 13 mS at ff_hot, gm/gds of at least 10.
     - buf_ac at every corner (own rows buffer_gain, buffer_gm and buffer_gm_gds).
   * - R6
     - The model's switching efficiency taken from the large-signal steering
       curve reads 2 to 3 dB above the transistors.
     - blocks model_agree
     - Conversion transconductance from the time-varying transconductance over an
       LO cycle, with the tail held (okemix/model.py, doc/model.md).
     - tests/test_model.py: an ideal square-law pair (overdrive 0.14 V, 0.4 V peak
       LO) gives 0.68 of (4/pi) G, its steering curve 0.97. The model bench at tt
       reads eta 0.684 and 0.19 dB over the transistors, 0.38 dB at ss_cold
       (`signoff sim signoff/okemix.toml model`, extracted cells). Row
       model_agree at every corner.
   * - R7
     - Signed balun errors fail max-only rows that they meet, and a large negative
       error would pass.
     - measurement wrong
     - balun_amp_err_db and balun_phase_err_deg are magnitudes, the signed values
       go out as balun_amp_signed_db and balun_phase_signed_deg.
     - tests/test_conv.py feeds +3 and -3 dB (and +8 and -8 degrees) in both
       orders, and reads 180 degrees with source B in phase with source A.
   * - R8
     - Each pair carries a 2fLO current of about 40% of its tail, and about -28 dBm
       at 2fLO leaves the RF port. A leakage measure that reads the strongest line
       fails by 17 dB, and at -15 dBm the pair current can reach zero.
     - costs p1db margin, measurement wrong
     - lo_leak_dbm reads the fLO bin alone and lo2_leak_dbm is printed for
       information. Tails budgeted for the RF and 2fLO currents with margin.
     - tests/test_leak.py (a -28 dBm 2fLO line beside a -60 dBm fLO line).
       quad_tail prints the lowest instantaneous pair current (own row).
   * - R9
     - The gain formula holds with R per side. A 125 ohm pair drawn end to end
       halves R and loses 6 dB.
     - blocks cg_lin if misread
     - R is 125 and 235 ohm per side.
     - tank_ac prints the per-side impedance in each mode (own row
       tank_linear_side, 100 to 170 ohm).
   * - R10
     - A DC sweep of input current against source voltage gives the model an
       unbounded IIP3, because the sink holds the average pair current.
     - stretch iip3 and the datasheet wrong
     - The model's input stage keeps the tail constraint: each pair's source node
       shifts until its mean current over the LO and RF cycles equals the LO-only
       one (okemix/model.py, doc/model.md).
     - tests/test_model.py: a tail-held square-law pair follows its closed form
       and the IM3 of a known cubic. The model's P1dB is within 0.1 dB of the
       p1db bench at tt (0.7 dB at the other corners), and its IM3 at -20 dBm a
       tone is -54.6 dBc against -54.2 dBc from `make two-tone` (doc/two_tone.md),
       extracted cells.
   * - R11
     - With the balun coils on the board, package inductance sits in series with
       CT, which is only about 7 ohm at 2.6 GHz. With 0.3 nH between the coil
       junction and CT, balun_ac at tt reads 5.4 dB and 88 degrees of error
       (one signoff sim run with the wire estimate edited by hand, schematic),
       against 0.98 dB and 6.5 degrees with the 50 pH estimate.
     - blocks balun_amp and balun_phase
     - Both coils are spirals on the die beside the core, modelled lumped at Q 10.
       RFM and RFB are internal nets, not pins. The wire from the coil junction
       to CT is estimated at 50 pH and 0.1 ohm and must be drawn short and wide.
     - balun_ac at every corner (own rows tnet_amp, tnet_phase and tnet_s11),
       which holds the T-network with its wire estimate. conv at every corner.
   * - R12
     - Every bench tied die VSS to board ground. With 0.5 nH from die VSS to
       board ground, S11 read -6.0 dB at tt and 2.6 GHz, and the pad and
       source-node voltages taken against board ground gave several dB and
       tens of degrees of false balun error.
     - blocks s11 on silicon
     - The board model carries the pad plan of the README: the RF wire between
       two ground wires at 100 um pitch, a supply group of two VSS and two VDD
       wires, and the IF, output and LO pads with their wires and ESD, every
       wire 1 nH with the mutuals of its neighbours. Die VDD and die VSS are
       nets of their own, and conv takes RFA and RFB against die VSS. The pad
       of about 5 + j10 ohm was too low for a match that holds over the loop,
       so four MIM units (CA) at RFA raise it to about 20 ohm, and the match
       is a high-pass L (1.7 pF at the pad, 2.2 nH at the port). No decoupling was added: die VDD carries
       2.5 mV at 2fLO against die VSS, and 10 pF across the die supply moved
       cg_lin by 0.02 dB and S11 by 0.5 dB in conv at tt (schematic), while a
       MIM of that size would resonate with the 0.6 nH supply loop near the LO.
     - Own rows s11_loop and cg_lin_loop on conv, at every corner and across the
       band, with the RF wire 0.2 nH above and below its estimate. On the
       extracted cells S11 reads at worst -16.2, -11.5 and -11.6 dB and the
       linear gain at least 5.68, 7.23 and 3.75 dB at tt, ss_cold and ff_hot
       (`make check` of commit d7bd910).
   * - R13
     - CT is about 7 ohm at 2.6 GHz and Magic extracts no inductance. 100 pH
       between the coil junction and CT gave 22.5 degrees at ss_cold, and
       50 pH in series with CB or a coil coupling of -0.05 gave 12.2 degrees.
     - blocks balun_phase on silicon
     - CT is drawn as two halves of five units that meet only at a star on the
       cell edge, where the coil junction lands, on one met3 plane that is also
       the local VSS of CB, CA and the tails. The straps are estimated by the
       bar formula of doc/layout.md: 8.5 pH to CT (held at 50 pH) and 12 pH to
       CB (held at 20 pH). CT went from eleven units to ten, which centres the
       network for 17 to about 65 pH. 100 pH still fails on the extracted tcap
       (20.7 degrees at ss_cold), and no LT, CT and CB from 0.65 to 0.95 nH held
       both 50 and 100 pH in a sweep, so the star must stay as drawn.
     - Own rows on balun_ac at every corner: CT strap at 17 and 67 pH (twice the
       estimate, and the held value plus twice the estimate), CB strap at
       40 pH, coil coupling of -0.05 and +0.05. On the extracted tcap the worst
       of these reads 1.63 dB and 13.7 degrees (ff_hot, 17 pH) in `make check`
       of commit d7bd910.
   * - R14
     - The gain step read 4.58 dB at ss_cold with no IF pads in the board, and
       the pads take more.
     - costs gain_step margin
     - The IF pads (0.3 pF with ESD) and wires (1 nH) are in the board. The
       tank capacitors went to 45.5 um and the linear resistors to 124 ohm,
       paid from the linear gain's margin. The loaded gain-mode Q with the quad
       at rest reads 3.07 at ss_cold (tank_loaded_ac, extracted), over the aim of 3,
       and stays in signoff/pending as an attempt.
     - Own row gain_step_margin (at least 5 dB) on conv at every corner and
       across the band, extracted: at least 5.64 dB (ff_hot) in `make check` of
       commit d7bd910. The crossings are in doc/crossings.md.
   * - R15
     - quad_tail read the tail sinks' vdsat by device name, which extraction
       renumbers.
     - blocks the headroom rows after drawing
     - quad_tail holds a second okemix_bias, fed like the first, whose tail
       drains are swept in the same run. The knee is where a sink falls 8%
       below its saturation line (fitted from 0.4 to 0.6 V), 9 to 19 mV above
       the model's vdsat at the three corners. buf_ac reads the followers'
       gm and gds from drives of their terminals at 1 kHz, not by name.
     - quad_tail on the extracted bias cell at every corner (own rows
       tail_headroom_a and tail_headroom_b): at least 65 mV at ss_cold in
       `make check` of commit d7bd910. buf_ac at tt, ss_cold and ff_hot on
       the schematic buffer (9720914): gm/gds equal to the device's to five
       digits, gm 1.2% under it. On the drawn buffer in
       signoff/okemix_buf.toml (9c8de77): gm at least 19.21 mS, gain at
       least -2.262 dB. With the power-down header, the drain drive takes
       PD with the supply; gm/gds then reads 44.6, 50.4 and 32.3 on the
       schematic against 45.3, 52.7 and 32.7 before the header. The knee
       sweep now resets after the transient, which had left it on a false
       point (doc/failures.md, Power-down); the headroom reads at least
       66 mV at ss_cold (01fa128).
   * - R16
     - Magic counts the met4 over met3 overlap under every MIM as wiring, so
       each MIM extracted about 4.8% high and CT, CB, CA and the tank were
       tuned to that count. On the cells' schematics (foundry values, the
       review's runs) the old tcap read 15.7 degrees at ff_hot with 17 pH to
       CT and the tank put the gain mode at 421.7 MHz. On the foundry-true
       view of d893320 the same cases read 15.53 degrees and 413.3 MHz.
     - extracted figures untrue for silicon
     - The term is measured on lone MIM units and taken off each MIM net by
       layout/foundry_mim.py, and signoff/okemix.toml simulates that view.
       The tcap units went to 20.6 um and the tank capacitors to 47.6 um,
       with an 800 um gain switch (doc/balun.md, doc/tank.md). signoff's
       extracted key refuses three of the four netlists, so they come in
       through the netlist key, and signoff/pending says so in a 'tool:' row.
       Each cell's own configuration keeps Magic's raw view, and its one
       row is met there too.
     - The overcount per net in doc/layout.md (`make foundry`, commit
       d2a1c78). tests/test_foundry_mim.py. The worst balun_ac case reads
       13.79 degrees at ss_cold and 13.36 at ff_hot, with the sweep of
       plus and minus 2.4% in doc/balun.md (`make mim-sweep`, d2a1c78).
       tank_ac puts the gain mode at 377.6 MHz at tt. Magic's raw view of
       the whole mixer (`make raw-view`) is in the datasheet.
   * - R17
     - The noise estimate lets each tail's noise reach the IF only through
       its own pair, leaves out the coil, match and bond losses, and gives
       the linear mode alone.
     - stretch figure and datasheet untrue
     - Every RF-side source is taken through the .noise of the input network
       at w = v(RFA) - k v(RFB), the combination the two pairs convert, at
       fRF and at the image. The switch term solves the 2 by 2 network with
       the switch conductances at each LO phase. The model prints each mode's
       figure and each group's share, and nf_ssb_db is the worse mode.
     - pytest: coupled nodes with a ratio of -1 give four times the single
       node's tail term, a ratio of 0 the old figure, the coupling gives the
       signal path, and the switch term reduces to the old one with no
       coupling. Own rows inj_tail_*, inj_source_* and inj_ratio_* on the
       noise_inj bench at tt, within 0.40 dB on 1cf1269
       (`signoff sim signoff/okemix.toml noise_inj --corner tt`), and the
       planted fault model_no_cross_term. The switch term against seeded
       random currents in doc/model.md.
   * - R18
     - RFA, the quad's source node and the tail drain, had no ESD.
     - blocks qualification
     - The kit's sky130_fd_pr__diode_pw2nd_05v5 (2 x 50 um) from VSS and
       sky130_fd_pr__diode_pd2nw_05v5 (2 x 70 um) to VDD sit at RFA in
       the board, about 207 fF at tt, in every bench that holds the RF pad.
       No match change was needed. The diodes made p1db about 15 times
       slower at reltol 1e-4, so p1db ran at 1e-3 until the pad moved to
       the kit's ESD diode models (Design failures, Silicon values and the
       RF pad ESD).
     - Every conv row with the diodes in `signoff run
       signoff/okemix.toml` on commit 4a3c7f7: S11 at worst -12.3 dB,
       s11_loop -10.2 dB, balun phase 10.3 degrees, linear gain at least
       3.58 dB (ff_hot).
   * - R19
     - LO leakage after extraction read 3.5 dB above the schematic, worst of
       16 samples -48.5 dBm at ss_cold, with the row at tt alone.
     - costs margin
     - With mismatch off the extracted quad leaks at the numerical floor
       (-99 to -107 dBm), and the leakage per volt of switch threshold
       offset agrees with the schematic within 0.05 dB at every corner.
       Removing the quad's wiring capacitors moved it by 0.06 dB at most.
       The layout adds nothing to reduce, and the gap between the views is
       which mismatch draw lands on which finger (doc/quad.md). The aim of
       -50 dBm is missed at tt and ss_cold on both views.
     - Own rows lo_leak_ss_cold and lo_leak_ff_hot over the same 16 seeds:
       -47.81 and -48.56 dBm in a `signoff run` of the leak rows alone on
       commit b43d4d6.
   * - R20
     - The 2fLO line leaves the RF port at -22.7 to -25.5 dBm and no row or
       document bounds it.
     - datasheet incomplete
     - The datasheet gives lo2_leak_dbm at each corner and the isolation
       that a receiver needs in front of the mixer against a -47 dBm
       emission limit.
     - lo2_leak_dbm in the datasheet, from the leak bench at every corner.
   * - R21
     - In power-down the followers still conduct into the 1 kohm loads.
     - blocks the power-down rows
     - A pfet header of 1200/0.18 um, drawn in okemix_buf on the cell's
       axis, cuts the followers' drains. It drops 69 mV at ss_cold (extracted),
       and buffer_gain_drawn reads -2.039, -2.276 and -1.943 dB against
       -2.035, -2.262 and -1.939 dB before it (`signoff run
       signoff/okemix_buf.toml -j 2` on ba14c74). The planted fault
       buf_header_bypassed puts the drains back on VDD.
     - pd_current_tt and pd_current on the whole mixer (doc/power_down.md),
       which catch buf_header_bypassed; buf_ac drives PD with the buffer
       supply for its drain drive.
   * - R22
     - The IB pin and the bias source are undefined in power-down, and a
       current read at the die pin can pass falsely.
     - blocks a requirement or gives a false figure
     - IB is clamped to VDD by a pfet, the reference is opened at its
       source and its source held at VDD, the NB filter is opened at IB by
       a transmission gate, and NB is pulled to VSS. The current is read at
       the board supply, and the die pin current and V(IB) are printed
       beside it.
     - pd bench with the IB source on and off at every corner: at most
       1.20 nA at tt and 116 nA at ff_hot, with the die pin at -50 uA while
       the IB source is on (`signoff run signoff/okemix.toml -j 8` on
       01fa128, five cells extracted).
   * - R23
     - Each new bench adds CPU time, and the configurations ran one after
       another.
     - blocks each part's time bar
     - No separate foundry configuration: signoff/okemix.toml itself runs on
       the foundry-true view. The mixer's configuration runs beside the
       drawn cells' and the crossing's (`make signoff`). The noise part put
       p1db at 7 levels instead of 12 and runs noise_inj's four transients
       side by side. Windows of 10 IF cycles timed on the bias and MODE
       settling, the model's LO runs side by side and pytest beside the
       signoff run brought CI to 15 min 27 s on 48dbe7c. The extracted
       buffer then took it to 26 min 26 s (b113ced). Merging each
       transistor's identical fingers into one instance
       (layout/merge_fingers.py) took a conv run from 31.4 s to 12.8 s, so
       all five cells come in extracted, and the power-down benches run as
       R23 asks: turn-on at every corner on the bias path with the LO at
       rest, once a mode on the whole mixer at tt, and MODE settling with
       both edges in one run a corner. The whole mixer's configuration with
       them took 7 min 14 s of wall and 37.5 min of CPU on 01fa128, and the
       clean-clone `.ci/run` of 5e7a7e4 passed in 9 min 1 s of wall and
       44.8 min of CPU.
     - The README's CPU table and the timed clean-clone `.ci/run`.
   * - R24
     - Centring between Magic's view and foundry values leaves silicon at
       14.8 to 15.0 degrees at ff_hot.
     - costs silicon margin; leaves open rows
     - Centred on the foundry-true view alone, as R16. Magic's raw view
       stays in each cell's own configuration and in `make raw-view`.
     - As R16. At +2.4% of MIM, about Magic's count, the sweep reads 16.86
       degrees at ss_cold.
   * - R25
     - In power-down the switches charge the source nodes in subthreshold,
       so the supply current falls as 1/t.
     - false figure
     - Every node is held at a rail: the source nodes by pull-ups to VDD
       (40 um a side, mirror images in okemix_bias), the quad gates by two
       pfets to VDD, which keep the source nodes' rise from kicking them,
       and the reference's source. S11 and the balun were rerun with the
       pull-ups' capacitance and hold (S11 at -14.4 dB and the balun phase
       at 9.5 degrees at worst on 01fa128).
     - pd_flat: the readings at 0.2, 0.5, 1 and 2 us after the edge agree
       within 0.04% at every corner, IB source on and off (01fa128).
   * - R26
     - The balun coils were ideal 0.65 nH inductors with no capacitance and no
       row moved them, so the worst balun_ac case failed from about +1.2% of
       coil inductance at ss_cold.
     - specification row at risk on silicon
     - Each coil is a spiral of stated geometry (2 turns, 20 um, 3 um apart,
       143.5 um outside) with 82 fF to the substrate at each end, and both
       are held at plus and minus 3%. The network was recentred (0.543 nH,
       CT 12 units of 21.1 um, CB 7 units of 20.6 um), which moved the
       window with every strap case to -3% to +3% (doc/balun.md).
     - Own rows tnet_amp_coil, tnet_phase_coil and balun_phase_coil.
       `make coil-sweep` and `make mim-sweep` on commit 7d55da5. conv's
       balun rows hold at plus and minus 5% (12.17 degrees worst).
   * - R27
     - The RF pad's ESD was the kit's minimum pad on the generic diode
       models, with about 1 nanoohm in series, which slowed p1db and sent
       quad_tail's operating point to a transient one.
     - blocks qualification; costs accuracy and run time
     - Five 1 x 50 um stripes each way with the kit's ESD diode models,
       710 fF at tt, into the pad ring's VDD to VSS clamp. CA stays at
       3.44 pF because taking the added capacitance out of it did not raise
       the pad, and the match went to 1.55 pF and 1.9 nH (doc/balun.md).
     - Every bench that holds the RF pad, through bench/board.spice. The
       reltol and quad_tail runs are in doc/failures.md and the two-tone
       run in doc/two_tone.md.
   * - R28
     - The 'tool:' row foundry_netlists gave the old tank's figures, and the
       tank and the quad were tied to no layout.
     - pending row untrue; layout check dropped
     - The tank through its layout with the extracted key, the quad through
       its layout on Magic's raw extraction (its coupling MIMs raise the LO
       at the gates by 0.02 to 0.04 dB), and only okemix_tcap through the
       netlist key, with the 'tool:' row narrowed to it.
     - signoff/okemix.toml with one netlist key. The row's figures are from
       `make foundry` on commit 7d55da5 (93.4 of 990.5 fF), the quad's from
       the model bench on both views (doc/layout.md, Extraction).
   * - R29
     - The datasheet was from a run before the silicon-values work, several
       notes gave stale or conflicting figures, and the claim that +2.4% of
       MIM is about Magic's count was wrong.
     - documents untrue
     - README and datasheet regenerated from this part's clean-clone run.
       The MIM-scale sweep runs to +4.8%, and doc/balun.md states where
       Magic's raw view sits (about +4%). The stale sentences were corrected.
     - The datasheet generator's check of the run's netlists; the documents
       against the runs they name.
