# Offset testbench set read too short

The first version of the floating-input offset testbench gave SAE 0.8 ns for the read
that clears DOUT before the test read. With the pair near inversion level 5 (0.3/1 um
tail) the amplifier had not resolved by then, and every one of the 40 runs stopped
with "the set read left DOUT high". The set read now has 1.75 ns of SAE. The testbench
checks DOUT after the set read, so a short window shows up as an error and never as a
figure.
