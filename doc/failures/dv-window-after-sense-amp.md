# Normal differential above its window with the new sense amplifier

With the new sense amplifier in the slices (8/0.25 um pair and a current-limiting 1/1 um tail), the read bench at tt gave 284 mV at SAE in normal mode, above the 250 mV of the window row, with the normal tap at stage 6 and a margin ratio of 43%.

Two things moved. The smaller pair takes load off the data lines, so the differential grows faster, and the heavier tails put about 125 fF on SAE instead of about 90 fF, so the delay that both windows share grew. Moving the normal tap earlier alone would have pushed the ratio to about 60%, since the early window starts at the replica wordline and can't move earlier.

We made the early path faster instead: the early NAND's stack went from 1u to 2u and the tap output NAND's PMOS from 2.4u to 3.6u, and the normal tap moved to stage 4. The read bench now gives 237 mV and 45.0% at tt, 183 mV and 42.4% at sf_hot, and 48.6% at most at ss_cold. A 9/18 um SAE driver also worked but cost 0.15 pJ a read, so the driver stays at 6/12 um.
