# Setup and hold

Every input of sram32x8 (ADDR, DIN, WE, TM) is captured by a latch in control that is transparent while CLK is low and the replica wordline is low, and closes at the rising edge. We measure how close to that edge an input may change on the whole macro, on transistors, with the extracted column slice in all 8 columns. The figures below are from one run of `make setup-hold` on commit 105fe3a (the circuits of 3954dd3, with the normal tap on stage 8 and the 0.15 um resets), which runs

    signoff sim signoff/sram32x8.toml setup_hold --corner ss_cold,fs_cold --out build/setup_hold/run -j 2

and leaves each corner's log and a table of every test in build/setup_hold/run.

## On the drawn periphery

`make setup-hold` on commit 08f682c, with the decoder, chain and control drawn and extracted, did not finish cleanly: at ss_cold the row-address inputs A1 to A4 failed their setup test on a read at every skew of the search, up to 0.78 ns, so the run exits with "no setup skew of addr passed within 0.78 ns" and no worst setup is known there (1321 s of CPU). At fs_cold every test saw a pass and a fail (1319 s). No untested cycle failed at either corner (plain_cycle_errors = 0).

| case | ss_cold setup | fs_cold setup | ss_cold hold | fs_cold hold |
| --- | --- | --- | --- | --- |
| ADDR on a read | A0 0.46 ns; A1 to A4 above 0.78 ns (no pass seen) | 0.46 ns | -0.06 ns | -0.06 ns |
| ADDR on a write | 0.62 ns | 0.30 ns | -0.20 ns | -0.08 ns |
| DIN | 0.22 ns | 0.10 ns | -0.12 ns | -0.04 ns |
| WE, read to write | 0.20 ns | 0.08 ns | | |
| WE, write to read | 0.42 ns | 0.22 ns | | |
| WE, write then read | | | -0.24 ns | -0.10 ns |
| WE, read then write | | | -0.18 ns | -0.06 ns |
| TM to margin mode | 0.14 ns | 0.06 ns | | |
| TM to normal mode | 0.20 ns | 0.10 ns | | |
| TM held, margin read | | | -0.18 ns | -0.08 ns |
| TM held, normal read | | | -0.12 ns | -0.04 ns |

The row-address and write-enable setups grew against the schematic periphery below, while data and test mode stayed where they were. A trace of the ss_cold deck by hand showed why the row address fails: the complement address line (RA2B) is kicked 0.4 V over VDD by its true line rising beside it and is still high when CLK rises, so the latch closes on a wrong level, goes metastable for more than 2 ns and opens four rows at once (doc/failures/setup-hold-drawn-periphery.md). The case is open and listed on signoff/pending. Until it is closed, the figures below are not those of the drawn macro, and the self-test controller's flow still assumes 0.22 ns of setup.

## Results with the schematic periphery

Setup is the time from the input's 50% crossing to the CLK 50% crossing, and hold the time from the CLK 50% crossing to the input's 50% crossing when it changes after the edge. Both are taken at the sources, ahead of the 1 kOhm (inputs) and 200 Ohm (CLK) source resistances, with 50 ps edges and 10 fF on each DOUT. A negative hold means the input may already change that long before the edge. Each figure is the worst over the bits of the input and over the cases listed further down, and is the smallest skew that passed, so the true value lies up to 20 ps below it.

| input | setup, ss_cold | setup, fs_cold | hold, ss_cold | hold, fs_cold |
| --- | --- | --- | --- | --- |
| ADDR[4:0] | 0.22 ns | 0.10 ns | -0.14 ns | -0.04 ns |
| DIN[7:0] | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| WE | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| TM | 0.18 ns | 0.10 ns | -0.12 ns | -0.04 ns |
| worst | 0.22 ns | 0.12 ns | -0.12 ns | -0.04 ns |

Over both corners the worst setup is 0.22 ns (ss_cold) and the worst hold is -0.04 ns (fs_cold). A controller that drives the macro should therefore set up its outputs at least 0.22 ns before CLK and hold them past the edge; hold is met with any positive clock-to-output delay. Each corner took about 18 CPU-minutes (1079 s at ss_cold, 1026 s at fs_cold, six simulations of 171 ns each), and no untested cycle of the sequence failed (plain_cycle_errors = 0). Every figure is the same as on commit 9b16c27, before the taps and resets moved: the latches and the clock path in control did not change, and the taps act only after the edge.

The worst setup at ss_cold comes from three cases at once: ADDR and DIN on a write, and WE falling into a read. A hold below zero means that a change at the pin takes longer to reach the latch's storage node (through the 1 kOhm, the pin's input inverter and the switch) than CLK takes to close the switch. We have not traced which node sets each figure.

| case | ss_cold setup | fs_cold setup | ss_cold hold | fs_cold hold |
| --- | --- | --- | --- | --- |
| ADDR on a read | 0.18 ns | 0.08 ns | -0.14 ns | -0.06 ns |
| ADDR on a write | 0.22 ns | 0.10 ns | -0.14 ns | -0.04 ns |
| DIN | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| WE, read to write | 0.18 ns | 0.08 ns | | |
| WE, write to read | 0.22 ns | 0.12 ns | | |
| WE, write then read | | | -0.18 ns | -0.10 ns |
| WE, read then write | | | -0.16 ns | -0.06 ns |
| TM to margin mode | 0.14 ns | 0.06 ns | | |
| TM to normal mode | 0.18 ns | 0.10 ns | | |
| TM held, margin read | | | -0.16 ns | -0.08 ns |
| TM held, normal read | | | -0.12 ns | -0.04 ns |

## The testbench

The testbench is benches/search/setup_hold.py, a command bench of signoff/parts/screen.toml. signoff supplies the corner's models and the cells, with the extracted slice, and the script runs ngspice on the whole macro (cells/array.sp and cells/sram32x8.sp, with the wire estimates of benches/array_wire.inc and benches/top_wire.inc) with the inputs driven as in the read testbench. The array starts from .ic with a different value in each of the 32 words, so a read that returns another word names the address that was captured.

One simulation is a fixed sequence of 17 cycles at 10 ns. Each test moves one transition towards one edge, and no input is moved twice in one cycle. Every input that a cycle does not test changes 2.5 ns before its edge.

| cycle | access | tested |
| --- | --- | --- |
| 0 | read word 0, normal mode | reference for the normal tap |
| 1 | read word 31 | ADDR setup: all 5 bits flip, each at its own skew |
| 2 | read word 12, margin mode | reference for the early tap; ADDR hold into cycle 3 |
| 3 | write word 19 | WE setup, read to write |
| 4 | write word 12 | ADDR setup |
| 5 | write word 19 | ADDR hold into cycle 6 |
| 6 | write word 12 | DIN setup: all 8 bits flip, each at its own skew |
| 7 | write word 12 | DIN hold into cycle 8 |
| 8 | read word 12 | WE setup, write to read |
| 9 | write word 12 | WE hold into a read |
| 10 | read word 12 | WE hold into a write |
| 11 | write word 19 | none |
| 12, 13 | reads, margin then normal mode | TM setup, both directions |
| 14, 15 | reads, margin then normal mode | TM hold, both directions |
| 16 | read, margin mode | none |

After every cycle all 256 cell nodes and DOUT are sampled 50 ps before the next edge, and SAE's rises are counted. A test fails when its cycle does any of the following:

- a write changes any word but the addressed one, writes a wrong value, or fires SAE;
- a read returns a wrong word (each bit must be within 10% of its rail), changes any word, or does not fire SAE exactly once;
- a read in which TM was moved fires SAE nearer the other mode's reference time than its own, which means the wrong tap fired;
- a cell node rests between 20% and 80% of VDD.

A read that returns another word's value fails only the ADDR bits in which the two addresses differ, and a write that lands in exactly one wrong word fails the bits in which its address differs. Any other failure of an ADDR or DIN cycle fails every bit of that test, which can only make a figure larger.

Each test and bit is bisected at once between -0.50 ns (taken to fail) and 0.78 ns (taken to pass) in six steps, which leaves 20 ps. Every test saw both a pass and a fail at both corners. The testbench `setup_hold_late` in the same part file runs the sequence once with every tested transition 0.3 ns on the wrong side of its edge, to show that each test can fail. `signoff sim signoff/sram32x8.toml setup_hold_late --corner tt` failed all 44 tested inputs of the 14 tests and no untested cycle (tests_failed = 44, plain_cycle_errors = 0, 173 s CPU, run build/setup_hold/late).
