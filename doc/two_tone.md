# Two-tone intermodulation

`make two-tone` runs bench/two_tone.spice on the whole mixer at tt, through bench/two_tone.toml, outside CI, and the model bench at tt beside it, so that the two IM3 figures print together. The mixer is in linear mode (MODE low) with the LO at 2.226 GHz as in the other benches. Two tones at 2.59 and 2.61 GHz come from the one 50 ohm RF source, each at -20 dBm available power. They land at 364 and 384 MHz on the IF, and their third-order products at 344 and 404 MHz.

The board's own sine source is turned off (prf = -240) and the tones are driven as a Norton current into the RF port. The 50 ohm source resistor then returns to the idle source, so each tone is an EMF of 50 ohm times its current behind the same 50 ohm, and bench/board.spice stays as it is. As a check, the board's source alone at -20 dBm (`--schematic --at prf=-20 --at ptone=-240`) gave -35.16 dBm at 374 MHz, between the two fundamentals of the schematic run below.

okemix/two_tone.py reads the differential voltage v(outp) - v(outn) over one flat-top window from 40 to 540 ns. The window gives 2 MHz bins, so every tone and product falls on a bin and the tones are 10 bins apart. The tone powers are given into the board's 2 kohm differential load (1 kohm a side).

- IM3 is the product over its neighbouring fundamental, in dBc, and the worse of the two sides is reported.
- IIP3 is Pin + (Pfund - Pim3) / 2 for each side, with Pin the available power per tone, and the lower one is reported.
- The floor is read at 354 and 394 MHz, where no product of low order falls. The script notes when the weaker product stands less than 20 dB over it, and it fails with no figure when the fundamentals do not stand 20 dB over it.

The transient takes about 150 s of CPU on the foundry-true cells with the ESD pad, and about 11 s on the schematics. `--at ptone=LEVEL` changes the tone level, and the script then takes that level for Pin.

## Results at tt

Each tone at -20 dBm available power, from `make two-tone` on commit bbb9542. The four drawn cells are on the foundry-true view as in signoff/okemix.toml, and RFA carries the kit's analog ESD pad with its ESD diode models.

| Run | Fundamentals (dBm) | Products (dBm) | IM3 (dBc) | IIP3 (dBm) | Floor margin (dB) |
|:--|--:|--:|--:|--:|--:|
| Transistors: two_tone | -35.78, -35.86 | -90.92, -91.48 | -55.14 | +7.57 | 42.2 |
| Model: model | -35.67 (one tone) | -90.79 | -55.12 | +7.56 | |

The model reads IM3 0.02 dB and IIP3 0.01 dB from the transistors. Its input network is an AC run at the pad's operating point, so it holds the ESD diodes' capacitance at the DC voltage of RFA and leaves out how that capacitance follows the swing. The two still agree at -20 dBm a tone, so the diodes' nonlinear capacitance is left out of the model. The lower side is again the worse one, by 0.24 dB in IIP3, and the floor reads -98 dBc against the fundamentals.

## Earlier runs at tt

These runs are from 8a55c3e, on Magic's raw extraction, with RFA carrying its 100 fF pad and no ESD diodes. Each tone at -20 dBm available power.

| Run | Fundamentals (dBm) | Products (dBm) | IM3 (dBc) | IIP3 (dBm) | Floor margin (dB) |
|:--|--:|--:|--:|--:|--:|
| Extracted: `make two-tone` | -35.28, -35.16 | -89.49, -89.58 | -54.21 | +7.11 | 40.9 |
| Schematic: `--schematic` | -35.33, -35.11 | -89.79, -89.76 | -54.47 | +7.23 | 39.1 |
| Model: `signoff sim signoff/okemix.toml model --corner tt` | -35.04 (one tone) | -89.68 | -54.63 | +7.32 | |

The extracted run holds the four drawn cells as Magic extracts them and the buffer from its schematic, as signoff/okemix.toml then did. The lower side is the worse one in both runs, by about 0.1 dB in IIP3. The floor reads -95 dBc (extracted) and -94 dBc (schematic) against the fundamentals.

## Level check

We ran the same bench at two more tone levels to check that the products follow the 3:1 slope.

| Tone level (dBm) | IM3 schematic (dBc) | IIP3 schematic (dBm) | IM3 extracted (dBc) | IIP3 extracted (dBm) |
|--:|--:|--:|--:|--:|
| -26 | -69.18 | +8.59 | not run | not run |
| -20 | -54.47 | +7.23 | -54.21 | +7.11 |
| -14 | -42.37 | +7.19 | -42.23 | +7.11 |

From -20 to -14 dBm the products rise by 17.8 dB (extracted) and 17.9 dB (schematic), a slope of 3.0, so the -20 dBm figure lies on the cubic line. At -26 dBm the products fell 20.7 dB below the -20 dBm run, a slope of 3.45, with the floor 21.6 dB under them. The products there are near -69 dBc, which may be close to the accuracy of a transient at reltol = 1e-4. We have not traced this further and take the IIP3 from the -20 dBm run.

The input 1 dB compression point at tt was then -2.6 dBm (README), 9.7 dB under this IIP3. This is close to the 9.6 dB of a pure cubic, which agrees with the slope above. With the ESD pad, p1db reads -2.31 dBm at tt (`signoff sim signoff/okemix.toml p1db --corner tt,ss_cold,ff_hot --at frf=2.6e9` on 08e152a, reltol 1e-3), 9.9 dB under the IIP3 above.

## Failures

No simulation failed. The first version of the post script took -20 dBm as the tone level whatever the run set, so a run at -26 dBm printed an IIP3 of +14.59 dBm. It now takes the level that signoff sets with `--at ptone` (SIGNOFF_PTONE), and the -26 dBm figures above are from the run made after that fix. The post script fails with no figure on a missing, short or garbled wrdata file and on a run with no IF tones over the floor, as tests/test_two_tone.py checks.
