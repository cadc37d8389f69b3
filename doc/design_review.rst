Design review of the plan
=========================

The plan was reviewed before design work by working concrete cases through it at
the worst corner with real loads. Each finding below is kept with the fix taken
and the test or run that covers it. Figures in a failing case are hand
calculations of the review unless a run is named. Figures from our runs are from
the schematic and name the run. A finding whose test belongs to a later part
says so.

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
     - One short transient a level (94 ns), run by the p1db command bench, and
       windows of 20 IF cycles with a flat-top window in every bench. Each bench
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
       LO cycle, with the tail held.
     - Belongs to the model, not built yet (listed in signoff/pending).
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
     - The model's input stage keeps the tail constraint.
     - Belongs to the model, not built yet (listed in signoff/pending).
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
