# Access over 2.0 ns with the decoder and chain extracted

With the drawn row decoder and SAE chain extracted in every macro run, and the chain's sizes unchanged, the read bench at tt gave 1.910 to 2.020 ns of access against the 2.0 ns limit, with 197 to 198 mV of normal differential and a margin ratio of 49.0% to 49.2% (`signoff sim signoff/sram32x8.toml read --corner tt` on commit 13eb696). The decoder's wire added about 29 ps from WLEN to the wordline, and the chain's wire slowed every stage, so the normal tap fired about 100 ps later than on the schematic. The extracted assembled macro gave 2.00 ns at tt for the same reason.

The access is set by the normal differential at the tap, so the normal NAND was widened from 0.3u to 0.6u, which brings the differential back to about 160 mV. The early tap moved less than the normal one, so the ratio rose, and stages 1 and 2, which both taps share, were sped up (0.6u input NMOS, 1.8u stage-2 PMOS) to take it back down. On a trial copy with the array's wire taken from the assembled extraction the read at tt gave 1.835 to 1.946 ns, 159 to 160 mV and 46.5% (read bench, tt).

That fix did not hold once control was drawn too: its wire put the macro at 1.991 to 2.093 ns and 56.2% at tt (doc/failures/control-tap-wire.md). After control was re-placed and the decoder sped up (doc/failures/decoder-wlen-to-wordline.md), the normal NAND went back to 0.3u, and the CI run of commit 984b82e gives 1.767 to 1.877 ns, 186 to 188 mV and 47.0% to 47.1% at tt. Stages 1 and 2 keep their faster sizes.
