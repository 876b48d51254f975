# Slower SAE fall did not limit the reset push

With the read bench's new row on the data lines and bitlines above VDD, the
first attempt slowed the falling edge of SAE by narrowing the NMOS of its driver
in control (6 um to 0.6, 0.3 and 0.15 um), since only the rising edge is timed.
The push at ff_hot fell only from 206 mV to 169, 136 and 117 mV, and the supply
charge of the read cycle rose by up to 0.24 pJ. The tail holds the inner nodes
low until SAE is near the NMOS threshold, and by then the reset PMOS are almost
fully on, so the inner nodes still rise in about 0.5 ns. The slower edge only
adds current through the resets, the pair and the tail while both are on.

We kept the driver as it was and limited the push with weaker resets and wider
data-line pull-ups (doc/sense_amp.md, section Reset). The figures are from the
first read cycle of bit 7 on a copy of the read bench with the device lines of
the extracted slice and of control edited, kept outside the repository.
