# Bitcell PMOS end caps and VDD contact spacing

The first bitcell layout failed two kit rules. The 0.5 um pull-up gates were drawn only from the cross-coupling tracks up, so below the PMOS row the poly narrowed to the 0.13 um NMOS gate width 0.14 um from the diffusion, and Gat.c (0.18 um end cap) flagged all four corners. The VDD contact of the PMOS row also had its Metal1 end cap pointing down, 0.16 um from the track that carries Q (M1.b).

Each gate is now drawn as its own NMOS and PMOS box, each with a full end cap, joined by poly of the narrower length, and the VDD contact takes its end cap sideways. `signoff run signoff/bitcell.toml` then passed DRC.
