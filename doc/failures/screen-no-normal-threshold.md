# The screen found no normal-mode threshold on the symmetric slice

After the taps moved for 164 mV at tt (commit 4f9e60b), `signoff sim
signoff/sram32x8.toml screen --corner tt` stopped with "no weak cell failed
in normal mode up to 1e+08 Ohm", and so did ss_cold and ff_hot. Every weak
cell read right in normal mode across the whole range. In margin mode word 31
failed between 27 and 100 MOhm.

The bench runs without mismatch. The first slice leaned about 2 mV towards
reading 1, so a weak 0 failed once its differential fell to about 2 mV. The
slice redrawn symmetric about DL and DLB decides within about 0.1 mV of zero,
and the weak cell's own nodes still give about 2 mV in normal mode at
100 MOhm (9 mV for a weak 1), since above about 10 MOhm its read current stays
near 0.23 uA however large the resistance. No resistance is then large enough.

The thresholds of a mismatch-free screen measured where the slice's small
systematic lean met that residue, not a weak column. On silicon a column
fails where its offset eats the differential. The bench now gives every
slice's sense amplifier a 15 mV offset against reading 0, three sigmas of the
5.0 mV design, by a source in series with the gates of the DL side of the
extracted input pair in a copy of the corner's netlist (doc/margin_screen.md).
