# Predecode lines loaded by their neighbours in the drawn decoder

The first complete drawn row decoder had its vertical Metal2 lines on a 0.42 um pitch, 0.22 um apart. Extracted (`signoff extract signoff/row_decoder.toml row_decoder`), each low predecode line carried about 27 fF of wire against the 6.4 fF that the schematic had estimated, most of it to the next line over 52 um (12.8 fF from low0 to KILLN alone). The selected wordline rose 404 ps after WLEN at tt and 655 ps at ss_cold, against 369 ps and 571 ps for the schematic with its estimates (benches/row_decoder.sp).

The replica predecode line ran beside WLEN and took 7.9 fF of coupling from it. Since WLEN rises just before that line does, the coupling helped the replica along, which is the unsafe direction for the sense timing.

We put 0.43 um between the predecode lines, KILLN and the supply straps, and moved WLEN to the left edge of the input lines, beside one address line only. The low lines fell to about 18 fF and the replica line lost its coupling to WLEN. The wordline then rose after 374 ps at tt, 598 ps at ss_cold and 277 ps at ff_hot.
