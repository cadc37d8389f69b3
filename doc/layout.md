# Layout of the core

The five drawn cells come from one gdstk script, layout/okemix_layout.py, which holds a few device functions and one placement function a cell. `make gds` writes build/gds/CELL.gds, and every configuration that simulates a drawn cell runs Magic's extraction of that GDS (capacitance only). okemix_buf is drawn and signed off by its own configuration, but the mixer's configurations still simulate it from its schematic, because its extracted fingers would add about 30% to every whole-mixer transient (Design failures, the drawn buffer past the CI bar). The top level is not drawn. The balun coils are not drawn either, because the kit has no inductor device, and they stay lumped in okemix_tnet.

## Floorplan

The core is placed along the RF signal flow. The two balun spirals sit beside the core, with their junction (RFM) landing on the star at the top edge of okemix_tcap. okemix_bias sits against the bottom edge of okemix_tcap, so that the MIM bottom plates, the tail sources and the NB capacitor share one local VSS plane on met3. okemix_quad follows the bias cell, with its source straps facing the tail drains, and okemix_tank follows the quad, with the IF pair on its axis.

| Cell | Size (um) | Area (um2) | Contents |
|:--|:--|--:|:--|
| okemix_tcap | 136.6 x 102.9 | 14056 | CT as 12 MIM units of 21.1 um, CB and CA as 7 and 4 units of 20.6 um, local VSS plane, CT star |
| okemix_bias | 103.6 x 25.9 | 2683 | reference, two tails of 46 fingers, NB filter, power-down row |
| okemix_quad | 44.6 x 77.8 | 3468 | four switches in one common-centroid row, LO coupling, gate bias and gate holds |
| okemix_tank | 146.5 x 55.7 | 8161 | tank capacitors of 47.6 um, both resistor pairs, mode switches, MODE inverter |
| okemix_buf | 61.4 x 56.3 | 3457 | two followers and two sinks in interdigitated rows, power-down header of two rows on the axis, twelve output strips a side |

The sizes are the bounding boxes of the GDS that `make gds` draws, on commit d2a1c78 for the tank, on commit b7d03a1 for the redrawn tcap and on commit 75d7d5b for the bias and quad with their power-down devices, which left both outlines as they were. The areas agree with the `area_um2` figures of the cells' own signoff runs (14056 um2 for the tcap in `signoff run signoff/okemix_tcap.toml` on b7d03a1, 8161 um2 for the tank, and 2683.5 and 3467.7 um2 in `signoff run signoff/okemix_bias.toml -j 2` and `signoff run signoff/okemix_quad.toml -j 2` on 75d7d5b). The four cells add up to 28368 um2 (0.028 mm2) before the space between them. okemix_buf reads 3456.8 um2 with its power-down header in `signoff run signoff/okemix_buf.toml` on ba14c74 (2319.7 um2 without it on 32a0ea7), which brings the five cells to 31825 um2.

## What is matched, and how

- **okemix_tcap.** The units sit on a 22.6 um pitch in a block of six columns and four rows, every unit of a net the same size (21.1 um for CT, 20.6 um for CB and CA). The two CT halves (six units each, the top two rows) are mirror images about the vertical axis and meet at the star, so each half has its own short feed from the coil junction. CB (seven units) and CA (four units) fill the two lower rows, with one slot empty between CA and CB. One met3 plane forms every bottom plate and is tied to the substrate by a ptap strip along the bottom edge.
- **okemix_bias.** The row holds five diffusions: an end dummy, one half of each tail, the reference between two shorted dummies, the mirror image of the first half, and an end dummy. Within each half the tail fingers run A, then drain pairs B B, A A and so on, which gives 23 fingers of each tail a half with both centroids on the reference. The tail drains leave on met3 bars along opposite long edges (TA at the top, TB at the bottom), each 75.6 x 4.85 um. The power-down devices form a second row above the TA bar. Every gate bar is at the foot of that row, and every device has a tap of its own at the top edge, where VSS runs on met3 (the NB capacitor's bottom plate carried along the edge) and VDD on met4 over it. From the left the row holds the NB pull-down XMnb, the PD inverter, the NB transmission gate (XMsp and XMsn) and the IB clamp XMcl. The source-node pull-ups XMua and XMub are mirror images about the reference's axis, as the tail halves are. Each drains onto a met4 riser that crosses both tail bars and lands on its own bar through via3, so both nodes carry the same riser. The reference switch XMsr and its pull-up XMur sit just left of the axis. The reference's left dummy is now on SREF, which rises on met1 to the switch's drain strap, and IB rises on met1 from the drain side and runs left on met3 to the clamp and the transmission gate. NBI runs on met2 from the transmission gate down the left end of the row to the resistor head, and PDB on met2 along the gate bars from the inverter to XMub. PDB and IB pass under and beside the TA bar, which puts 6.5 fF more on TA than on TB in Magic's netlist (PDB 5.5 against 0.7 fF, IB 3.1 against 1.4 fF, `signoff extract signoff/okemix_bias.toml okemix_bias` on commit 75d7d5b).
- **okemix_quad.** The 32 fingers (7/0.15 um) form one row in the order 1432 1432 2341 2341 2341 2341 1432 1432, where M1 and M4 share the IFP drains and M2 and M3 the IFN drains. Every switch has its centroid at the row centre, half its fingers with the source on the left, and the row read from the right is the row read from the left with M1 and M2, and M3 and M4, exchanged. The script checks these rules when it draws the row. Pair A holds both end fingers. The dummies are poly on field beside the diffusion, tied to VSS, because a dummy finger on the diffusion would need all its terminals on one net to drop out of LVS. The LO coupling capacitors and the gate resistors are mirror images about the row, and each gate bar is fed at the row centre. The gate holds XMhp and XMhn sit beside the MIMs on the VDD side, one the mirror image of the other about the row. Each drain joins its MIM's bottom plate on a 2 um met3 stub, and the two gate bars meet on one met2 line that carries PDB across the row's axis. GP and GN carry the same wiring capacitance in Magic's netlist.
- **okemix_buf.** The followers sit in one row above the sinks, each row of 24 fingers of 10 um with one dummy at each end. The fingers go in pairs around a shared source (followers) or drain (sinks), in the order p n p n n n p p p n p n, so each row read from the right is the row read from the left with P and N exchanged, and both sides have their centroid on the axis. The script checks that order when it draws the rows. The dummies have gate, source and drain on one net (VDF in the followers, VSS in the sinks), so LVS drops them. A ptap ring closes round both rows, VSS runs on a wide met3 strap, and each source leaves on met2 and met3 bands to its block of twelve output strips. The two blocks are mirror images, with OUTP and OUTN on met4 over each. The ifn route passes the followers on met2, so IFN carries 15.0 fF of wiring against 13.1 fF on IFP (Magic's netlist in `signoff run signoff/okemix_buf.toml` on ba14c74, the same as on 9c8de77 before the header). SOURCEP, SOURCEN and VDF carry text labels, not pins, so buf_ac can probe them.

  The power-down header XMh is placed on the axis above the followers, so both followers see the same drain node and their differential signal currents cancel in it. It is drawn as two rows of 60 fingers (10/0.18 um) in one nwell, with an n-tap strip tied to VDD along the outer edge of each row. The two rows share one PD gate bar between them, which leaves to the left on met2. VDF takes the inner half of each row on one met3 plate across the gate bar, and VDD takes the outer halves, which are joined by the top strap and by met3 bars round both ends of the plate. The follower drains reach the plate on one met4 riser on the axis, 10 um wide and 23 um long. With the header drawn, buffer_gain_drawn reads -2.039, -2.276 and -1.943 dB at tt, ss_cold and ff_hot, against -2.035, -2.262 and -1.939 dB before it (same run).
- **okemix_tank.** The IFN half is the IFP half mirrored about the vertical axis. The two mode switches sit on the axis (the virtual ground), the linear switch below the gain switch, and each leaves its two terminals on straps of equal length to its own side. The MODE inverter sits on the axis at the top, away from the IF nets. A met3 plate under the switches joins the two capacitor bottom plates.

Every port is labelled on metal in the top cell, and each cell has exactly one VSS.

## Strap inductance

Magic extracts no inductance, so every strap that carries RF current into a low impedance is estimated from its drawn geometry and held in okemix_tnet. We use the partial self-inductance of a straight rectangular bar,

L = 0.2 l [ln(2l / (w + t)) + 0.5 + 0.2235 (w + t) / l] nH,

with the length l, width w and thickness t in mm.

| Strap | Drawn | Estimate | Held in okemix_tnet | Rows on balun_ac |
|:--|:--|--:|--:|:--|
| Coil junction to the CT star | lead of at most 10 x 10 um on met4 | 2.7 pH | | |
| Star to each CT half | met4 plate, 42.7 um long and 42.7 um wide | 12.0 pH each, 6.0 pH in parallel | | |
| Junction to CT, in all | | 8.7 pH | 50 pH (Lw_ct) | 17.4 pH (twice the estimate) and 67.4 pH (held value plus twice the estimate) |
| RFB to the CB group | met4 plate, 43.2 um long and 42.2 um wide | 12.3 pH | 20 pH (Lw_cb) | 40 pH |
| Quad source straps (SA, SB) | met2 and met3, 17 x 1.465 um | 10 pH | not held | |
| Tank IF straps | met4, 6.2 x 19.1 um | 0.9 pH | not held | |
| Buffer vdf riser, follower drains to the power-down header | met4, 10 x 23 um | 9.4 pH | not held | |
| Any other buffer strap, bound | at most the cell's 61.4 um width, taken 1 um wide on met3 | 57.8 pH | not held | |

The quad source straps sit in series with the pair's source, about 47 ohm at 2.6 GHz, where 10 pH is 0.16 ohm. The tank straps carry only the IF. Neither is held in the netlist for that reason. The buffer's straps carry the IF into its 9.79 ohm output resistors and the 1 kohm load, and the vdf riser sits in series with the header's 20 ohm; the bound of 57.8 pH is 0.14 ohm at the IF and 0.8 ohm at the LO, so none of them is held either. The power-down pull-ups, gate holds and their risers carry no current while the mixer runs, and add only the capacitance that the extraction already holds.

The CT path is the one that matters, because CT is about 7 ohm at 2.6 GHz. The plate sizes above are those of the tcap before it was redrawn on commit b7d03a1. The redrawn CT half is three units wide and two high, and the star-to-half estimate moves by 0.1 pH (11.9 pH for a plate 43 um long and 43.7 um wide). The other estimates were not recomputed, and the rows keep 17.4, 67.4 and 40 pH. On the foundry-true view balun_ac holds the phase error within 15 degrees at 17.4 and 67.4 pH at every corner (doc/balun.md). 100 pH, twice the held value, read 20.7 degrees at ss_cold in a `signoff run signoff/okemix.toml` with the drawn tcap extracted (commit 2a4088e's cells, before the rows were set at 17 and 67 pH). The coils must therefore land on the star directly, and the lead between them must stay within the 10 um that the estimate assumes.

## Extraction

Every run simulates the drawn cells as Magic extracts them (capacitance only), less one term in all but the quad. Magic counts the met4 over met3 overlap under every MIM as wiring capacitance, although capm lies between the plates and shields met4 from met3, so each MIM extracts about 4.8% above its foundry value. Silicon has the foundry value, so that term is taken out of the tcap, bias and tank before sign-off, and nothing is tuned to Magic's count. The quad keeps it, for the reason and at the cost given below.

### Measuring the overcount

The overcount was measured on lone MIM units, the device test cells dev_mim_20, dev_mim_30 and dev_mim_50p8 of layout/devices, each one unit with its met3 landing and nothing else. `signoff extract` of each gives the MIM device at its drawn size (which is its foundry value) and a wiring capacitor between the two plates that has no counterpart in silicon. Two terms, one on the capm area and one on its perimeter, fit the three units exactly.

| Unit | Foundry value at nominal cap (pF) | Magic's plate-to-plate wiring (fF) |
|:--|--:|--:|
| dev_mim_20 (20 x 20 um) | 0.812 | 35.94 |
| dev_mim_30 (30 x 30 um) | 1.818 | 79.12 |
| dev_mim_50p8 (50.8 x 50.8 um) | 5.19 | 222.77 |

The fit is 84.03 aF/um2 on the area and 29.10 aF/um on the perimeter, with no unit off it by more than 0.01% (`make foundry` on commit d2a1c78).

That is 4.4% of a 20.6 um unit's foundry value (0.861 pF), 4.4% of a 30 um unit's and 4.3% of a 50.8 um unit's. With the real wiring of each net added, each MIM net reads 4.6 to 4.8% high in Magic. layout/foundry_mim.py takes that term, for each MIM at its drawn w and l, off the wiring capacitor between the MIM's two nets in Magic's netlist of each drawn cell and writes build/foundry/CELL.spice. Every other line is Magic's. The generator fails on an unread line, a MIM with no wiring capacitor on its nets, or a term above Magic's figure. `make foundry` runs it after `make gds`, every configuration that simulates the mixer reads its output, and its output is never committed.

The table gives each MIM net of each drawn cell, from `make foundry` on commit d2a1c78. The wiring left is the straps, bars and the star over the met3 plane, which is real.

| Cell | Nets | Units | Magic (fF) | MIM term (fF) | Wiring left (fF) |
|:--|:--|--:|--:|--:|--:|
| okemix_tcap | rfm, vss | 10 | 414.4 | 380.6 | 33.8 |
| okemix_tcap | rfb, vss | 8 | 330.4 | 304.5 | 25.9 |
| okemix_tcap | rfa, vss | 4 | 165.1 | 152.2 | 12.9 |
| okemix_bias | nb, vss | 1 | 103.0 | 35.9 | 67.0 |
| okemix_quad | gp, lop | 1 | 79.2 | 79.1 | 0.1 |
| okemix_quad | gn, lon | 1 | 79.2 | 79.1 | 0.1 |
| okemix_tank | ifp, vss | 1 | 209.7 | 195.9 | 13.7 |
| okemix_tank | ifn, vss | 1 | 209.7 | 195.9 | 13.7 |

signoff/okemix.toml and signoff/okemix_crossings.toml take okemix_bias and okemix_tank through their layout with the `extracted` key, which matches the foundry-true netlist against the layout by LVS and accepts it only if it holds at least half of Magic's wiring. Summed over every wiring capacitor after `make foundry` on commit ea419a5, the tank's holds 425.8 of 817.7 fF (52%) and the bias's 315.2 of 351.2 fF. With the tank on that key, `signoff sim signoff/okemix.toml tank_ac --corner tt` on commit 7cc2361 passes the tank's LVS and reads 377.63 MHz, 7.259 dB and 115.75 ohm, the figures that "IF tank, mode switches and output buffer" gives.

The quad's holds 142.3 of 300.6 fF (ea419a5), and the redrawn tcap's 93.4 of 990.5 fF (`make foundry` on commit 7d55da5), so the key refuses both: with either on it, `signoff sim` of quad_tail at tt on a scratch copy of the configuration (commit 7cc2361, the tcap then at 78.39 of 915.7 fF) stops with "is not an extraction of this cell: it holds 142.3 fF of wiring, under half of the 300.6 fF that Magic finds". The quad comes in on Magic's raw extraction (through its layout and, since the fingers are merged, the `extracted` key on build/extracted/merged/okemix_quad.spice), so its two LO coupling MIMs read about 4.8% high. That raises the LO at the quad gates by 0.030 dB at tt, 0.024 dB at ss_cold and 0.038 dB at ff_hot, and the linear-mode conversion gain by 0.009, 0.005 and 0.012 dB. These are the model bench at 2.6 GHz on commit 7cc2361 (`signoff sim signoff/okemix.toml model --corner tt,ss_cold,ff_hot --at frf=2.6e9 -j 2`), against the same command on a scratch copy of that configuration with the quad through `netlist = "$foundry/okemix_quad.spice"`. The LO figure is the fundamental of v(xdut.xquad.gp) less v(xdut.xquad.gn) over the ten LO cycles that the model reads before 30 ns, taken from the bench's model_lo.txt with okemix/model.py's lo_cycle by a scratch script (377.0 mV at tt on the foundry-true quad), and the gain is the bench's cg_transistor_db. Only okemix_tcap comes in through the `netlist` key of kind models, which ties it to no layout, and signoff/pending says why in a 'tool:' row. Each cell's own kind analog configuration keeps Magic's raw extraction for its DRC, LVS and one row, and `make raw-view` runs the whole mixer on Magic's raw view once, outside CI, for the datasheet.

The wire estimates between cells in spice/okemix.spice and okemix_tnet stay, because no drawn cell holds those wires.

### Merged fingers

Magic writes each finger of a drawn transistor as its own instance, so the four transistor cells extract as 263 fingers (bias 97, tank 82, buffer 52, quad 32), and BSIM4's device evaluation takes most of a whole-mixer transient. layout/merge_fingers.py merges the fingers that have the same model, the same terminals in the same order and the same w, l, ad, as, pd and ps into one instance with m=N and mult=N, and `make foundry` writes the result to build/foundry/merged (bias and tank, foundry-true) and build/extracted/merged (all four, Magic's raw view). ngspice multiplies an instance by m exactly, and the kit's mismatch terms scale as 1/sqrt(l w mult), so a merged group has the mismatch spread of its N fingers drawn independently. The end fingers, whose outer diffusion is larger, and fingers with drain and source swapped stay apart. The resistors are copied as they are, because the kit's resistor cells do not pass m down to their bodies (a trial with m=4 on res_high_po_5p73 read one strip's current). Wiring capacitors are untouched, so each merged netlist holds all of Magic's wiring for the `extracted` key. The four cells then simulated as 44 transistor instances (19d6b2b). With the power-down devices drawn, `make foundry` on 5e7a7e4 merges the bias's 123 fingers into 33 instances, the quad's 34 into 12, the tank's 82 into 10 and the buffer's 172 into 16.

The checks behind it, run here on 19d6b2b:
- Three identical nfet_01v8 fingers against one instance with m=3, each beside a fourth finger with drain and source swapped, read the same DC current and the same drain admittance at 1, 1.6 and 2.5 GHz to seven digits. Four fingers of alternating orientation merged into one nf=4 instance read up to 0.27% apart at 2.5 GHz, which is why the merge uses m.
- Over 48 fixed seeds with the kit's mismatch on, four fingers and one m=4, mult=4 instance read a current spread of 4.9% and 5.2%, equal within the sampling error of 48 seeds.
- With the bias, tank and quad merged and the buffer from its schematic, conv at tt with the nominal loop and coils read every figure as the unmerged view to the printed digits, and its run took 12.8 s against 31.4 s.
- The whole `signoff run signoff/okemix.toml -j 8` with all five drawn cells (the buffer now extracted too) ended SIGNOFF PASS in 3 min 50 s of wall and 19 min of CPU. The rows with mismatch samples draw new samples, because a group now takes one draw, so their worst sample moved: the conv mismatch row by 2.0 dB of IF dominance and the LO leakage rows by 0.4 to 1.0 dB, all towards more margin (against the run of this checkout before the change, with the buffer from its schematic).

## Device checks

Each device function was checked alone before any cell was placed: `make devices` draws one test cell a device (layout/devices/device_cells.py) and runs `signoff run layout/devices/devices.toml --only drc,lvs`. All 14 test cells pass DRC (Magic and the KLayout deck) and LVS on commit d7bd910. The resistors extract at the drawn length, and the MIM at its drawn size plus the wiring capacitance above.

## Images

doc/img/layout_CELL.png is rendered from the GDS by layout/render.py (`make images`, with the klayout module of $PYTHON_EXE). The images are committed and the GDS is not. The bias and quad images were remade on commit 75d7d5b with `$PYTHON_EXE layout/render.py okemix_bias okemix_quad` after `make gds`.
