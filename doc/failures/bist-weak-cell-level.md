# Weak cells planted at a fixed current

The first cut of the self-test testbench planted every weak cell at 5.5 uA, about a third of the nominal 18.3 uA, and every poor sense amplifier at a fixed 90 mV of extra offset, on the expectation that both pass a normal read and fail in margin mode. A short run of the macro model at its typed-in tt values, with one cell and one bit planted at those levels, read both correctly in margin mode. The model's differential is linear in the cell current, about 194 mV in normal mode and 99 mV in margin mode at 18.3 uA, and the column offset is -3 mV. A cell at 5.5 uA still develops about 58 mV and 30 mV, and a 90 mV offset is beaten by the 99 mV margin-mode differential, so no planted weakness would have failed and every fail check would have failed.

Cause: a margin-only failure needs the differential in margin mode below the offset and the normal one above it. For a cell with a 3 mV offset that is a band of cell current between about 0.28 and 0.56 uA, not a fraction of the nominal current that can be typed in once, and the band moves whenever the model's parameters are recalibrated.

Fix: the testbench finds both thresholds of each planted weakness on the model by a fixed number of bisection steps through the functional port and plants it midway, then checks that normal reads pass and records which values fail in margin mode. The band is printed in the testbench's log.
