# Sense amplifier without its inner-node resets lost the offset range

Without XM7 and XM8 the amplifier drew less charge a read and was faster on its
own testbench, so we tried it on the extracted slice with the narrowed resets.
`signoff sim signoff/sram32x8.toml offset --corner tt --samples 40 -j 2` then
gave no figure: 13 of the 40 samples lay outside the 25 mV search range (commit
a5785d1). With the output resets back at 0.5 um it was 2 of 40, and the other
38 samples alone gave 5.34 mV, against 4.66 mV with the resets in place (commit
0cb8cbe). The inner nodes come up only through the latch NMOS, to about a
threshold below VDD, and start the next evaluation there. The model bench's
weights deck, which makes one read from rest, predicted 5.73 mV and did not see
it. XM7 and XM8 were put back (doc/sense_amp.md, section Reset).
