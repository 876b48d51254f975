# Margin ratio too high with SAE behind the done latch

With the first control block, SAE came from the tap through the tap-select gate, the done latch and a NAND before its driver, four stages and 241 ps at tt. That delay adds to both the normal and the margin window, so the margin differential was 64% of the normal one at tt (read bench, tt), above the 55% limit, with the early tap already on the replica wordline itself.

Cause: the ratio is (t_e + d - t0) / (t_n + d - t0), and a long shared delay d pulls it towards 1 however early the early tap is.

Fix: the tap drives the SAE driver directly through one OAI gate (SAE = read and (TAP or done)), so done only holds SAE after the tap falls, and the SAE driver was enlarged for its 80 fF. That cut TAP to SAE to 124 ps at tt. The normal tap then moved from stage 4 to stage 8, which gave 42.5% at tt and 38.8% to 44.8% over the five corners in the CI run.
