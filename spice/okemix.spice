* okemix
.include okemix_tcap.spice
.include okemix_bias.spice
.include okemix_quad.spice
.include okemix_tank.spice
.include okemix_buf.spice

.subckt okemix_tnet rfa rfb vss lw_ct=50p lw_cb=20p kcoil=0 lt_scale=1
Xtcap rfa rfm_c rfb_c vss okemix_tcap

* ON-DIE BALUN COILS
* The kit has no inductor device and Magic extracts none, so the two spirals
* beside the core stay lumped here, with their coupling. lt_scale moves both
* inductances for the tolerance rows, and the loss stays that of the drawn coil.
* Each spiral is 2 turns of 20 um met5 on met4, 3 um apart, 143.5 um outside
* (doc/balun.md): 0.543 nH by the modified Wheeler formula, and 165 fF to the
* substrate from its 16080 um2 and its outer and inner edges, half at each end
* through the kit's 21.6 ohm substrate resistance.
Lt1 rfa lt1_r {0.543n * lt_scale}            $ widest strap and coil window with CT and CB (doc/balun.md)
Rt1 lt1_r rfm 0.887                        $ Q 10 at 2.6 GHz
Lt2 rfm lt2_r {0.543n * lt_scale}            $ equal to Lt1
Rt2 lt2_r rfb 0.887                        $ Q 10 at 2.6 GHz
Kt Lt1 Lt2 {kcoil}
Ct1_a rfa ct1_a 82f                        $ half of 165 fF
Rt1_a ct1_a vss 21.6
Ct1_m rfm ct1_m 82f
Rt1_m ct1_m vss 21.6
Ct2_m rfm ct2_m 82f
Rt2_m ct2_m vss 21.6
Ct2_b rfb ct2_b 82f
Rt2_b ct2_b vss 21.6

* STRAPS TO CT AND CB
* CT is only about 7 ohm at 2.6 GHz. Magic extracts no inductance, so the
* drawn straps are held here by their estimates (doc/layout.md). The CT star
* estimates to 8.7 pH and is held at 50 pH. The CB feed estimates to 12.3 pH and
* is held at 20 pH.
Lw_ct rfm rfm_w {lw_ct}
Rw_ct rfm_w rfm_c 0.1
Lw_cb rfb rfb_w {lw_cb}
Rw_cb rfb_w rfb_c 0.05

* WIRE ESTIMATES
Cw_rfa rfa vss 60f
Cw_rfm rfm vss 30f
Cw_rfb rfb vss 60f
.ends okemix_tnet

.subckt okemix vdd vss ib mode pd lop lon rfa ifp ifn outp outn lt_scale=1
* blocks
Xtnet rfa rfb vss okemix_tnet lt_scale={lt_scale}
Xbias ib nb sa_t sb_t pd pdb vdd vss okemix_bias
Xquad lop_w lon_w rfa rfb ifp ifn pdb vdd vss okemix_quad
Xtank ifp ifn mode vdd vss okemix_tank
Xbuf ifp ifn outp outn nb pd vdd vss okemix_buf

* WIRE ESTIMATES
Rw_ta sa_t rfa 0.2                         $ tail drains to the source nodes
Rw_tb sb_t rfb 0.2
Rw_lop lop lop_w 1
Rw_lon lon lon_w 1
Cw_lop lop_w vss 20f
Cw_lon lon_w vss 20f
Cw_ifp ifp vss 40f
Cw_ifn ifn vss 40f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_nb nb vss 20f
Cw_pdb pdb vss 10f
.ends okemix
