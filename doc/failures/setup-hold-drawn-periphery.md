# Address setup on the drawn periphery

`make setup-hold` on commit 08f682c, the first run with the decoder, chain and control drawn and extracted, found no passing setup for the row-address inputs A1 to A4 on a read at ss_cold within the search's 0.78 ns, where the schematic periphery needed 0.18 ns. On a write they need 0.62 ns there, and at fs_cold 0.46 ns on a read against 0.08 ns. Data and test-mode setup did not move, and no untested cycle failed.

The drawn periphery was made faster to meet the access limit at tt: control's wordline enable comes 118 ps after CLK at tt instead of 194 ps, and the decoder's path from WLEN to the wordline takes 302 ps instead of 397 ps, with address devices in the predecoder twice as wide. A row address that arrives late therefore has less time to pass the input latch and the predecoder before the row opens. This is our reading of the figures; the failing node at ss_cold was not traced.

Not fixed yet. The case is on signoff/pending with these figures, and the self-test controller's flow (flow/constraint.sdc) still uses the 0.22 ns of the schematic periphery. A fix has to delay the predecoder's enable behind the address, or speed the address latches' outputs, without giving back the access time.
