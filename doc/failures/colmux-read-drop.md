# Read voltage lost across the column mux

With 0.6u PMOS in the mux, the write_driver testbench at tt read 438 mV between the bitlines but only 257 mV between the data lines, 0.25 ns after the wordline rose. The cell current that charges the data line and the sense-amplifier input (about 22 fF) flows through the PMOS, whose resistance near VDD is several kOhm, so the bitline runs ahead of the data line.

We widened the PMOS to 1.2u. The same testbench now reads 361 mV on the bitlines and 266 mV on the data lines at tt. Going to 2u gave 258 mV, because the extra junction capacitance on the data line outweighs the lower resistance. The data-line differential is set mostly by the total capacitance, so the gain is small, but the bitline swings less and the precharge restores less charge.
