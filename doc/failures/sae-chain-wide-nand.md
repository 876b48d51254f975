# Chain NANDs too wide for the chain's column

The first retune of the drawn chain used 0.9u NAND stacks and a 2.4u stage-2 PMOS, which gave 44.0% and 155 mV at tt on a trial netlist that LVS accepted. `signoff run signoff/sae_chain.toml` then failed DRC (Act.b, Act.c, pSD.d, pSD.i, pSD.j, Cnt.d, Cnt.f, Cnt.j): the NMOS column ends 0.21 um from the substrate tie at its left, and a wider stack runs into the tie's diffusion and implant, while the wide PMOS reached the well tie on the right.

The widest stacks that pass are 0.6u for the NAND NMOS and 1.8u for the stage PMOS (checked with `signoff run signoff/sae_chain.toml --only drc,lvs` on 0.65u, 0.7u, 0.75u and 0.8u, which all failed). The chain now uses those, and the ratio is set by the faster shared stages instead of a wider early NAND.
