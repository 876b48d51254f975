# Margin ratio pushed up by the kill gate on TAP

Adding the wordline kill gate put about 4 um more gate on TAP, which the chain's output NAND drove through 1.2u PMOS. The rise of TAP is part of the delay that both read windows share, so the margin ratio rose from 38.2% to 40.8% at tt (read bench) with the taps unchanged, and moving the normal tap earlier for a 200 mV window would have taken it to about 54%.

The output NAND's PMOS are now 2.4u, which takes about 20 ps off the shared delay. With the normal tap moved from stage 8 to stage 6 the read bench gives 215 mV and 44.4% to 44.6% at tt.
