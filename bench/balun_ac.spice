OKEMIX T-network balun and input match, AC across the band
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -30
.param gnode = 21m
.param cnode = 0.35p
.param gscale = 1

* STRAP AND COUPLING CASES
* The rows set these to twice the held strap values and to a coil coupling of
* plus and minus 0.05, the cases that Magic's extraction cannot see.
.param ct_strap = 50p
.param cb_strap = 20p
.param coil_k = 0
.param lt_scale = 1

* SOURCE-NODE LOADS
* Quad pair plus tail at each source node, read at tt as the RF current over
* the RF voltage in a copy of the quad_tail run at -30 dBm (21.1 and 20.9 mS,
* 0.35 and 0.36 pF at RFA and RFB).
Rla rfa node_dc {1 / (gnode * gscale)}
Cla rfa vss_die {cnode}
Rlb rfb node_dc {1 / (gnode * gscale)}
Clb rfb vss_die {cnode}

* Source-node DC, about VDD less 0.85 V as quad_dc reads it, so the RF pad's
* ESD diodes sit at their working bias.
Vnode node_dc vss_die {vdd - 0.85}

* The whole die VSS return stays, so the pad sees the same input loop as in conv.
Vdd vdd 0 {vdd}
Xrf port rfa vdd_die vss_die okemix_board_rf
Xsupply vdd vdd_die vss_die okemix_board_supply
Xtnet rfa rfb vss_die okemix_tnet lw_ct={ct_strap} lw_cb={cb_strap} kcoil={coil_k} lt_scale={lt_scale}

.save v(port) v(rfa) v(rfb) v(vss_die) v(xrf.emf)

.control
set num_threads=1
let amp_worst = 0
let phase_worst = 0
let s11_worst = -100

foreach scale 0.85 1.0 1.15
  alterparam gscale = $scale
  reset
  ac lin 20 2.5e9 2.69e9
  let ratio = (v(rfb) - v(vss_die)) / (v(rfa) - v(vss_die))
  let amp = vecmax(abs(db(ratio)))
  let phase = vecmax(abs(180 - abs(ph(ratio) * 180 / 3.14159265358979)))
  let s11 = vecmax(db((2 * v(port) - v(xrf.emf)) / v(xrf.emf)))
  echo "scale $scale: amp $&amp dB, phase $&phase deg, s11 $&s11 dB"
  if amp > amp_worst
    let amp_worst = amp
  end
  if phase > phase_worst
    let phase_worst = phase
  end
  if s11 > s11_worst
    let s11_worst = s11
  end
  destroy all
end

echo "tnet_amp_err_db = $&amp_worst"
echo "tnet_phase_err_deg = $&phase_worst"
echo "tnet_s11_db = $&s11_worst"
.endc
.end
