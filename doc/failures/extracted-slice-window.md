# Read window short with the extracted slice

With the drawn slice extracted in every column, the read bench gave 88 mV of
normal differential at sf_hot (limit 90 mV), 110 mV at tt and 1.97 ns of access
at tt (limit 2.0 ns). The data lines carry about 15 fF of wire each over the
54 um of the slice and the StrongARM outputs about 10 fF, where the schematic
had 2.4 fF on each data line and nothing on the outputs. The differential fell
with the extra load, and the sense amplifier, whose 0.5/0.5 um tail limits the
current through the whole regeneration, took about 1 ns from SAE to DOUT.

The tail went to 1/0.5 um, which took 0.27 ns off the access at tt on the
extracted netlist. The normal tap moved from stage 4 to stage 6 for the window,
and the early tap stayed on the replica wordline with its NAND narrowed from
2 um to 0.8 um, which holds the margin ratio near 45% at tt (the early tap at
stage 2 gave 50% at tt and 54.6% at ss_cold). The read bench then gave 1.76 ns
at tt and a least differential of 110 mV at sf_hot.
