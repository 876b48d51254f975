# Sense amplifier energy and offset

The read energy was 2.75 pJ (read bench, tt), with the sense amplifiers about 1.26 pJ of
it. We expected the junctions of the 16/0.25 um input pair to dominate and tried a
longer, narrower pair of the same area. On a one-amplifier energy deck (tt, 100 mV,
SAE high for 2 ns) 8/0.5 um and 4/1 um saved only 2% and 3%, and 4/1 um was 0.1 ns
slower. The energy follows the gate area of the pair and latch, because their channel
charge is built and dropped each cycle, about 27 fJ for each um2 added to both pair
devices.

Cutting area then showed that the latch sets most of the offset. On the offset bench
(tt, 20 samples) a 12/0.25 um pair with the latch halved gave 6.79 mV, and a 4/0.25 um
pair with the latch unchanged gave 8.03 mV. An 8/0.25 um pair with the latch unchanged
gave 5.04 mV and 10/0.25 um gave 4.68 mV. Over 40 samples 10/0.25 um rose to 5.29 mV,
12/0.25 um gave 4.99 mV and 14/0.25 um 4.74 mV, so the pair is 12/0.25 um (ng=2) and the
latch stays at 4/0.3 um (NMOS) and 3/0.3 um (PMOS).
