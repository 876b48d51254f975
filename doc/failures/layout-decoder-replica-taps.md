# Replica taps in the first drawn decoder

The first extraction of the drawn decoder did not match its schematic: the 16 replica wordline load devices sat on a gate net of their own, and WLR lacked their gates. The Metal2 link from the loads' poly bar to WLR was given in row coordinates that had already been mirrored, so the script mirrored it a second time and drew it away from the pad. The link is now given in the row's own coordinates, and later the loads were tied straight to the chain's WLR pin line at x = -16.6 um, which shortened WLR by about 20 um.

The next DRC run found the two replica inputs of the half row gate tapped from the replica line by two Via1 cuts 0.21 um apart (V1.b, 0.22 um). They now share one via, with a short Metal1 jog to the second pad, and that jog had to be as wide as the track to avoid a 0.08 um sliver (M1.a). The loads' pad on the WLR line also started below the Metal1 area limit (M1.d, 0.09 um2) and is now 0.3 um tall.
