# Control latch outputs shorted to their pins

The first control netlist named the latched write enable `we` and the latched column bit `a0`. ngspice folds case, so these were the same nets as the ports `WE` and `A0`, and each latch output was tied straight to its input pin. The control testbench (benches/control.sp, tt) showed it when the probe of the latched write enable could not be found.

The internal nets were renamed (`write`, `read`, `odd`, `even`). No net inside a block may differ from one of its ports by case alone.
