# Chain testbench caught TAP settling from its initial state

After the tap output NAND was widened to 3.6u PMOS, the sae_chain testbench (tt) stopped with "normal tap measure failed". TAP crossed 50% falling about 1 ps into the run, while it settled from the .ic state, so the first fall it measured came before the first WLR pulse and every later edge was paired with the wrong one.

The two TAP fall measures now start at 0.1 ns, after the settling and well before the first WLR edge at 0.5 ns. The bench gives 56 ps for the early tap and 224 ps for the normal tap at tt.
