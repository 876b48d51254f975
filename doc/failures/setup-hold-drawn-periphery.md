# Address setup on the drawn periphery

`make setup-hold` on commit 08f682c, the first run with the decoder, chain and control drawn and extracted, found no passing setup for the row-address inputs A1 to A4 on a read at ss_cold within the search's 0.78 ns, where the schematic periphery needed 0.18 ns. On a write they need 0.62 ns there, and at fs_cold 0.46 ns on a read against 0.08 ns. Data and test-mode setup did not move, and no untested cycle failed.

We traced it on copies of the search's last ss_cold deck (step 5, 20 ns, ngspice by hand). With A1 to A4 changing 0.76 ns before CLK, RA2 rises at 14.6 ns, but RA2B is first kicked up to 1.47 V, 0.4 V over VDD, and is still at 1.33 V when CLK rises at 15.04 ns. The latch closes on that, its weak hold path feeds the wrong level back, and RA2 and RA2B sit at 0.6 V to 0.7 V for more than 2 ns. Four wordlines then open together (WL9, WL11, WL13 and WL15), and bits 2 and 6 of word 31 read wrong with both data lines at 0.66 V. The row decoder gave the schematic figures no trouble, so the new load is the cause: each address line and its complement run side by side through control's lanes and the decoder's input tracks (about 15 fF between A1 and A1B in the decoder), and the predecoder's address devices are now 1.2u. The latch's 0.6u output NMOS and its 1.2u PMOS cannot move the coupled pair fast enough at ss_cold.

The search blames every address bit when a read returns a value that is no word, so A0, whose setup is 0.46 ns at ss_cold, was blamed in the same runs. With A0 moved 1.0 ns before CLK the read of word 31 still failed at 0.76 ns for A1 to A4, and at 0.30 ns and less the old row was read, so the row-address setup at ss_cold lies above 0.76 ns.

Not fixed yet. The case is on signoff/pending with these figures, and the self-test controller's flow (flow/constraint.sdc) still uses the 0.22 ns of the schematic periphery. The fix is in control and the decoder: stronger output inverters for the address latches, and each address line kept apart from its complement (or shielded) in the lanes and the decoder's input tracks. The pattern bench, whose inputs change 2.5 ns before the edge, reads all 384 bits at every corner.
