# Slow resets failed the offset testbench

To hold the data lines within 50 mV of VDD we first made all five reset devices
of the sense amplifier 0.15/0.3 um (equalizer included) and the data lines'
pull-ups 0.3 um. On the read bench with the extracted slice the highest line sat
42 mV above VDD at ff_hot, 41 mV at tt and 37 mV at ss_cold, with access, the
differentials and the energy unchanged. But at fs_cold it reached 52 mV, and
`signoff sim signoff/sram32x8.toml offset --corner tt --samples 40` failed every
sample with an offset above the 25 mV search range. The outputs and inner nodes
needed 3.3 ns after SAE fell to come back equal at tt, and the testbench leaves
only 2.1 ns between the set read and the test read, so every test read started
from the set read's decision.

Removing the inner-node resets instead, with 0.15/0.13 um output resets and 1 um
pull-ups, kept the push at 36 mV at fs_cold but left the inner nodes about a
threshold below VDD, and 9 of the 40 offset samples fell outside the range.
The inner nodes have to be back at VDD, and equal, before the next SAE.

The resets are now 0.15/0.13 um and the equalizer 0.5/0.13 um, which brings
everything back in about 1.5 ns at tt, and the pull-ups were made 2 um to hold
the faster charge.
