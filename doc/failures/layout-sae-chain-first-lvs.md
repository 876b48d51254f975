# First SAE chain layout: drains open in the gap, rows too close to the pads

In the first run of `signoff extract signoff/sae_chain.toml`, LVS found 26 nets in the layout against 23 in the schematic, with TAP and TAPW each missing an NMOS drain. Every drain row was drawn into the gap between the NMOS and the PMOS only as far as the near edge of the gate pads' column, from both sides, which left 0.26 um of the gap open between them. Each side now runs its drain row to the far edge of that column.

The next DRC run then found four M1.b violations (0.15 um) between contact rows and gate pads. The script placed rows from the contact region's width, 0.16 + 2 x 0.07 um, which Python holds as 0.30000000000000004, so 0.3 um devices were taken as narrower than their contact rows and their rows moved 0.03 um towards the pads. The region width is now rounded to 0.3 um, and the chain has been clean since.
