# SAE chain with the early NAND on WLR: WLR too close to early_n's via

The first drawing of the early NAND above stage 1 failed the kit's DRC in `signoff run signoff/sae_chain.toml -j 1` with one M2.b error (0.21 um Metal2 space) at (-21.21, 51.952) um. WLR still crossed from its left track to the gap on Metal2 level with the NAND's A pad, and now passed over early_n's track at x = -21.21 um, whose via on the NAND's drain row lies 0.44 um below the pad. The two Metal2 shapes were 0.195 um apart.

WLR now crosses 0.2 um above the pad (WLR_OVER_PAD in layout/sae_chain.py) and drops onto it down the gap, and the same gap line carries it on to stage 1's pad. The next run of the chain's configuration passed DRC and LVS, as did the assembled macro.
