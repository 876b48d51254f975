# PRE_N late after the clock buffer was shrunk

When the select gates moved off the clock, the clock inverter in front of the PRE_N driver lost two of its three loads, and we halved it to 0.5/1.0 um. The control testbench (benches/control.sp, tt) then put PRE_N at 50% 182 ps after CLK, 88 ps behind WLEN, so a write driver enabled from WLEN would have fought the precharge.

The inverter is back at 1.0/2.0 um, a fanout of 3 into the PRE_N driver, which gives 151 ps at tt. PRE_N still follows WLEN (95 ps) at tt, as it did before this change, but leads the wordline by more than 0.2 ns at every corner, and WDEN trails WLEN by two more stages.
