# The model bench's weights deck undecided at sf_hot

`signoff sim signoff/sram32x8.toml model --corner ss_cold,ff_hot,sf_hot,fs_cold`
on commit 4f9e60b stopped at sf_hot with "copy nominal undecided at
-0.871 mV". The weights deck finds each copy's offset by halving a programmed
split, and reads only the sign of the outputs at the end of the run, 2 ns
after SAE. At sf_hot, with a split close to the nominal copy's offset, both
outputs sat near 0.48 V for more than a nanosecond and were still less than
1 mV apart at the end: the latch regenerates slowly from a balance at 1.08 V
with slow NMOS, and the closer the split, the longer it takes. The earlier
cell, with 0.5 um resets, had decided in time at every corner in CI.

The deck now runs to 5.5 ns, 4 ns after SAE. The same command at sf_hot then
passed every model row, and the weights took 42 s of CPU against 34 s.
