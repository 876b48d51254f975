# Read too slow with the drawn control in the macro

With the first drawn control extracted in the macro, the read bench at tt gave 1.991 to 2.093 ns of access against the 2.0 ns limit, and a margin ratio of 56.2% against its 35% to 55% window. A probe of the read at 35 ns showed where the time went.

| node at 50% | after CLK |
| --- | --- |
| wlenb falls | 78 ps |
| WLEN rises | 194 ps |
| WLR rises | 697 ps |
| TAP rises | 1172 ps |
| saen falls | 1249 ps |
| SAE rises | 1312 ps |
| KILLN falls | 1280 ps |

The tap logic (tapsel, kill, saen) sat in the kill row left of the chain, far from TAP and TAPW, which enter at the chain's top right, and from the SAE driver on the other side of the chain. saen carried 19.0 fF of wire, TAP 20.0 fF, TAPW 26.1 fF and KILLN 23.0 fF. The WLEN driver (1.2u/2.4u) took 116 ps to drive WLEN's 41 fF of wire and 9 predecode gates. TAP to SAE is common to both read modes, so its 140 ps raised the margin ratio as well as the access.

We moved the sense enable into its own row right above the lane feet, directly under the SAE driver, so that saen is one short column (8.4 fF). The tap selects moved to the right end of the kill row, and the precharge and write-enable drivers went to the right end of the timing row to make room. wlenb now runs on Metal1 through the WLEN driver to the write-enable gate (9.2 fF). Only the timed edges were sized up:

| device | before | after |
| --- | --- | --- |
| xwlenb NMOS | 1.2u | 2.4u |
| xwlen | 1.2u/2.4u | 2.4u/7.2u |
| xsaen A1 and B NMOS | 3.0u | 6.0u |
| xsae PMOS | 12.0u | 19.2u |
| xkill TAP branch | 4.0u | 8.0u |

The SAE driver's NMOS stays at 6.0u, because a slower SAE fall only costs read energy (doc/failures/sense-amp-reset-slow-sae.md). The kill had to follow, because with SAE faster the 4.0u kill fell 27 ps after SAE in a trial, and the wordline would have stayed open longer after SAE. The same probe now gives 118 ps from CLK to WLEN, 78 ps from TAP to SAE and 63 ps from TAP to KILLN, and the read at tt gives 1.826 to 1.934 ns and a margin ratio of 52.7% to 52.9%.

TAP, TAPW and KILLN kept most of their wire (20.3, 24.6 and 19.4 fF), because kill and tapsel did not fit in the right part beside the chain and still reach their lanes through the zone under it. Moving them next to the chain's tap pins would also need read, write, done and setn brought up there.
