# Sense amplifier kept the previous read

The first cut with the current-limiting tail (1/1 um), the 6/0.5 um latch NMOS and
0.3 um reset devices read 20 mV wrongly after a read of the opposite data (sense_amp
testbench, tt with a 2/1 um tail and ss_cold with 1/1 um). The waveforms showed the two
StrongARM outputs still about 20 mV apart when SAE rose: the output that had been low
did not get all the way back to VDD through a 0.3 um reset device against the larger
latch gates in the 1.5 ns of reset. A stronger latch PMOS (3/0.3 um) made it worse,
because it also holds the old state longer. The reset devices are now 0.5 um and a
0.5 um PMOS driven by SAE shorts the two outputs during reset, so each read starts from
equal outputs.
