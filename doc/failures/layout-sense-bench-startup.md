# Slice sense bench lost its input at start-up

The first benches/slice_sense.sp set the 50 mV between the bitlines and data lines with .ic only and started the transient with uic. On the schematic the start-up kicks were equal on both data lines, but on the extracted slice they lifted DL and DLB by about 60 mV, unequally, and left 5.7 mV between them at SAE. The amplifier then decided late or wrongly, and the bench reported "DOUT did not fall from 1 to 0".

The selected bitlines are now held from sources through 2 kOhm (80 ps with the 40 fF lines), so the kicks settle out, and SAE rises at 1 ns instead of 0.5 ns. The bench prints the data-line differential just before SAE (input_mv): 49.1 mV at tt on the extracted slice and 50.1 mV on the schematic.
