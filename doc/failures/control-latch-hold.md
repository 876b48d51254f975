# Input latches closed too late at ss_cold

The input latches first used a plain transmission gate driven by `gate = NOR(CLK, WLR)` and its inverted copy. The PMOS half turned off only after two gate delays, and the control testbench (benches/control.sp) measured the latches closed 112 ps after CLK at ss_cold. The pattern bench changes the inputs 100 ps after CLK, so this was a hold failure in waiting even though the bench's own latched values were still right.

The PMOS half of the input switch is now two series PMOS gated by CLK and WLR directly, so it opens with the pin, and only the NMOS half waits for the NOR. The closing time dropped to 62 ps at ss_cold and 45 ps at tt.
