# Sense amplifier kept its old data at 20 mV

The first sense amplifier read a 20 mV differential wrongly whenever the previous
read had the opposite polarity (sense_amp bench, tt). The StrongARM outputs drove
the top NMOS of each NAND stack of the SR latch. The gate capacitance of that
device depends on whether its drain is high or low, so the output on the side of
the old data carried the heavier load and fell later. The StrongARM outputs now
drive the bottom NMOS of each stack, whose source and drain both sit at VSS
during reset whatever the latch holds, and a dummy inverter on q matches the
output buffer on qb.
