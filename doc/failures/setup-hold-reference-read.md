# Setup and hold testbench stopped on its own reference read

The first run of the setup and hold testbench at ss_cold and fs_cold passed its first bisection step, and the testbench run with every skew 0.3 ns late stopped with "a reference read returned a wrong word" (setup_hold_fail, tt). Cycle 2 is both the margin-mode reference for the SAE time and the read whose ADDR hold is tested, so a hold skew below zero made it read another word, as it should, and the reference check refused it. Every bisection would have stopped at its second step.

Fix: the references take only the SAE time and its single rise, which the address does not move. Whether cycle 2 read the right word is judged only by the ADDR hold test.
