# Wordline late after WLEN with every block drawn

With decoder, chain and control drawn and extracted, the macro's read access at tt came to 1.99 to 2.09 ns against its 2.0 ns limit. WLEN to the replica wordline took 492 to 503 ps of it. On the decoder testbench at tt (benches/row_decoder.sp, extracted decoder) WLEN at 50% to WL5 at 50% was 397 ps, in four stages of about equal weight:

| stage | delay at tt |
| --- | --- |
| predecode NAND3 output falls after WLEN | 59 ps |
| predecode line (low1, 17 fF of wire) rises through the 0.6/1.2 um predriver | 85 ps |
| row gate output falls, three 0.6 um NMOS in series into 5.4 um of driver gate | 126 ps |
| wordline rises through the 2.4 um PMOS into its wire and 16 cells | 128 ps |

The row gate was the slowest stage. Its NMOS could not be wider than 0.6 um, because the gate tracks sat at 1.665, 2.065 and 2.465 um from the row's VSS edge, just above the NMOS. The decoder had been sized on estimated wire, and the drawn predecode lines carry almost three times the 6.4 fF estimate.

## Fix

We moved the gate tracks up to 2.895, 2.525 and 2.155 um, as high as the PMOS and the link allow, and drew each stack with one width per gate. That made the following changes possible, in the schematic and the layout together:

| device | old | new | reason |
| --- | --- | --- | --- |
| row gate, high and low NMOS (XMN1, XMN2) | 0.6 um | 1.2 um | the stack's fall was the largest stage |
| row gate, kill NMOS (XMNK) | 0.6 um | 0.6 um | at 1.2 um its drain on the output slowed the kill by 4 ps |
| predriver (rowdec_predrive) | 0.6/1.2 um | 1.2/2.4 um | predecode line rise |
| predecode NAND3, address NMOS | 0.6 um | 1.2 um | the predriver's gate doubled |
| predecode NAND3, WLEN | NMOS 0.6 um at the VSS end, PMOS 0.3 um | NMOS 0.6 um at the output end, PMOS 0.6 um | see below |
| half row gate, high and low NMOS | 0.3 um | 0.6 um | the replica stays a half copy |

With WLEN at the VSS end, its stack had to discharge the two internal nodes as well as the output when WLEN rose. At the output end those nodes are already low, since the address settles first. The 0.3 um PMOS on WLEN, charging the doubled predriver, put the wordline's fall after WLEN 52 ps later than before, so it went to 0.6 um. The wider WLEN PMOS costs WLEN about 2.7 um more gate.

The wordline driver was left at 2.4 um. With the device widths scaled in the extracted netlist of the old decoder, a 3.6 um PMOS gained 12 ps at tt on its own and slowed the kill by 5 ps, since the row gate output then carries more gate. The 4 ps of the wider kill NMOS were found the same way.

## Result

`signoff run signoff/row_decoder.toml -j 2` at commit e787ef5 passes with the wordline_rise limit tightened from 700 ps to 530 ps. Kill and lag are from `signoff sim` on the same decoder.

| corner | wordline_rise, old | new | kill_to_wl_fall_ps, old | new | wlr_lag_ps, old | new |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 397 ps | 302 ps | 92.1 ps | 91.0 ps | 12.0 ps | 12.5 ps |
| ss_cold | 635 ps | 473 ps | 138.6 ps | 137.1 ps | 24.7 ps | 22.4 ps |
| ff_hot | 294 ps | 227 ps | 67.1 ps | 66.3 ps | 10.7 ps | 10.9 ps |

At tt the four stages are now 50, 62, 82 and 108 ps. The macro's read access was not rerun with this decoder.
