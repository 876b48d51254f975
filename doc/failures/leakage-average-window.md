# Leakage average ending on the last time point

The leakage bench averaged the supply currents from 20 ns to 30 ns and stopped the transient at 30 ns. At ff_hot both measures failed with "out of interval" and the bench gave no figure (leakage bench, ff_hot).

Cause: ngspice's last time point need not land exactly on the stop time, so a window that ends there can fall outside the data.

Fix: the transient runs to 31 ns. benches/gen_stimulus.py now also fails if a hand-written macro deck stops at another time than its stimulus needs.
