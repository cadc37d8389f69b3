# Design failures

Short notes on what failed on the way to the first cut, with the cause and the fix. The block notes (balun.md, quad.md, tank.md) hold the failures met inside each block and every attempt at a missed limit. Every figure is from the schematic. Figures of the joined mixer come from the `signoff run signoff/okemix.toml` of this revision, and earlier ones from the block runs that the block notes name.

## Whole mixer

- **S11 near -2 dB at every corner.** The first match assumed a pad of about 7 ohm with little reactance. The pad reads about 5 + j9 ohm and the 1 nH bond wire adds j16, so the 2.3 pF series capacitor cancelled nearly the whole series arm. The match is now a low-pass L (9 pF at the pad, 2.9 pF at the port), and conv reads -13.4 dB at worst (balun.md).
- **Gain step of 4.21 dB at tt, 3.59 dB at ss_cold.** The linear-mode resistors were too high against the gain pair and the 100 um mode switches had 71 to 153 ohm of on resistance. Wider switches and shorter linear resistors give 4.58 dB at ss_cold in the joined mixer (tank.md).
- **Pair current near zero at -15 dBm.** The 1.44 mA tails did not cover the 2fLO current (about half the tail) and the RF current, and the pair minimum read 0.29 mA at ss_cold before the match was fixed. The tails are now 2.2 mA, and the pair minimum of the joined mixer is 0.54 mA at ss_cold (quad.md).
- **Balun sized for a stale node conductance.** The larger tails raised the source-node conductance from 15.4 to about 21 mS, beyond the 15% spread that the balun sweep had allowed. conv still met the balun rows at every corner, and balun_ac now loads the network with the conductance read from the joined mixer.
- **quad_tail kept the old coils.** The bench opens up the top level to place its ammeters, and its copy of the coils still read 0.7 nH after the T-network moved to 0.65 nH. The bench now instantiates okemix_tnet, so only the wire loads outside the T-network are repeated there.

## Measurement code

- **Ragged wrdata rows gave a numpy error message.** A row with an extra column failed inside numpy with an unclear message. read_wrdata now checks every row against the header before it converts anything.
- **Tone amplitude reads 0.2% low at 2.6 GHz.** The window is resampled linearly from the 10 ps transient grid, which loses about 0.2% at 2.6 GHz (0.02 dB on the conversion gain). We left it, because it is far below every margin, and the test states the tolerance.
