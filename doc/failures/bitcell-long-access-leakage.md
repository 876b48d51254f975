# Longer access device raised the array leakage

The access device went from 0.15/0.18 um to 0.15/1.0 um to lower the read current. In the kit's model the longer device has the lower threshold (the halo implants raise it in short channels), so it leaks more when off. A single nominal cell at ff, 1.32 V and 105 C, holding 0 with both bitlines at VDD and the wordline low, draws 2.4 nA from the bitline on its 0 side with a 0.18 um access device, 6.6 nA at 0.3 um, 11.8 nA at 0.6 um and 14.7 nA at 1.0 um. The leakage bench at ff_hot, with the one-token change to its decoder instance that the kill input needs (KILLN held high), gives 3.11 uA for the array against 1.30 uA before, so the 1 uA stretch row is missed by more.

Not fixed. The cell was held stable for its layout, and a shorter access device would bring back the 48 uA read current and the short sensing window. A lower read current at short length would need a narrower pull-down or a lower wordline level, which costs read margin or adds a supply.
