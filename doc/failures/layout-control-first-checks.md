# First drawn control: supplies open, one latch track short, four DRC rules

The first `signoff extract signoff/control.toml control` found VDD and VSS each in two pieces and the latches' WLR track without its driver. The band's two Metal2 supply spines had been left out when the band code was reworked, which cut the band's rails and the right-edge rails at y = 0.255 um to 5.945 um off from the rest of each supply. The address row's WLR track also stopped at the band's drop at x = -11.49 um, 0.57 um short of the wlrd inverter's output column. Both spines are back, and the track now runs to whichever of the two lies farther right.

The next DRC run found four rules:

- pSD.c (0.18 um) at the left end of the drive row, whose first PMOS stood 0.1 um inside the row's implant. The row now starts 0.15 um further left.
- M3.d (0.144 um2) on the TAP stub at the left edge, which was only as long as its via needed. It is now 0.5 um long.
- V2.a, where wdenb's output and wden's input were tapped 0.01 um apart on the same trunk and their two Via2 cuts merged into one 0.2 um shape. A cut within 0.25 um of another on the same layer is now left out, and the wires join on the first.
- The Metal2 grid (5 nm), on a short select drop stretched to the minimum area by half of an odd length. Such extensions are now rounded up to the grid.

After these fixes control has been clean in DRC and LVS.
