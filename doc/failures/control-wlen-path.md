# WLEN path too slow, then ahead of PRE_N

WLEN was first built as NOR(clkn, done) followed by two inverters, four stages from the CLK pin. The control testbench (benches/control.sp, tt) gave 239 ps from CLK to WLEN against a planning budget of 100 ps. WLEN now comes from NAND(CLK, holdn) and one driver, because holdn already equals not done while CLK is high. That gave 100 ps, but WLEN then crossed 50% 9 ps before PRE_N at tt.

The clock inverter that drives the PRE_N stage was doubled and the PRE_N driver enlarged. PRE_N now leads WLEN by 15 ps at tt and 26 ps at ss_cold. The done latch's hold gate was moved to the CLK pin too, which cut CLK fall to SAE fall from 342 ps to 254 ps at tt.
