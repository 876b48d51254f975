# Pull-down slip patched the replica driver too

The replica's half row gate and half wordline driver were first drawn from the real ones' sizes divided by two. When tests/faults/wordline_pulldown.patch set the wordline driver's pull-down to 0.3 um in both the schematic and the layout script, the layout also shrank the replica driver's pull-down to 0.15 um, while the schematic kept its own 1.5 um half driver. The patched decoder then failed LVS (xwlr/XMN W=1.5 against 0.15) instead of simulating the slip.

The half gate and half driver now have their own size constants in layout/row_decoder.py, as they have their own subcircuits in cells/row_decoder.sp. With the patch applied, the drawn decoder matches its schematic, passes DRC, and the testbench gives 303 ps from KILLN to the wordline fall at tt, against the 150 ps limit of wordline_kill_tt.
