# Early tap of the sense-enable chain too late

The first chain selected its taps with a transmission-gate mux between two odd stages and drove TAP through one inverter. The sae_chain testbench at tt put the early tap 133 ps after WLR, and the normal tap 133 ps after its own stage. With about 80 ps of done latch and SAE driver after the tap, an early window that late cannot reach 45% of a normal window near 0.2 ns.

The cause was the mux itself. The gates' junctions load the selected stage, and the path from WLR to TAP had three small stages driving the 5 fF done-latch input.

We replaced it with a NAND-NAND mux whose early input is WLR itself, so the early path is two gates. The early NAND has a 1u stack and the output NAND 1.2u PMOS. The same testbench at tt now gives 69 ps for the early tap and 213 ps for the normal one.
