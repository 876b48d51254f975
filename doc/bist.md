# March C- self-test controller

The controller (rtl/sram32x8_bist.sv) runs March C- over the 32 words of the macro in margin mode, so that every read is sensed from the early tap of the sense-enable chain. It sits between the functional port and the macro. While it is idle, the functional inputs pass straight through to the macro, and while a run is active the controller drives ADDR, DIN, WE and TM itself. It reports whether any read differed from its expected word, and the address of the first one that did.

The algorithm is {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)}, which is 320 operations. Data 0 and 1 are the words 0x00 and 0xFF. The sequencer holds the element (0 to 5), the address and, in the four two-operation elements, whether the read or the write is next. It presents one operation a cycle, and the macro captures it at the following rising edge.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| clk | in | the macro's CLK |
| rst_n | in | asynchronous reset, active low |
| start | in | sampled at a rising edge while idle, begins a run |
| done | out | set when a run has ended, cleared by the next start |
| fail | out | a read of the last run differed from its expected word |
| fail_addr[4:0] | out | the address of the first failing read, 0 while fail is low |
| addr[4:0], din[7:0], we, tm | in | functional inputs, passed to the macro while no run is active |
| mem_addr[4:0], mem_din[7:0], mem_we, mem_tm | out | to the macro's ADDR, DIN, WE and TM |
| mem_dout[7:0] | in | from the macro's DOUT |

## Timing of a run

Let S be the rising edge at which start is seen. Operation i (0 to 319) is driven after edge S + i and captured by the macro at edge S + i + 1. DOUT is valid well inside the cycle (2.74 ns at ss_cold), so a read captured at edge E is compared at edge E + 1. The read's address and expected word wait one cycle in a small register for this, and the first mismatch latches fail and fail_addr. The last read is compared at edge S + 321, where done rises and the macro's inputs return to the functional port. A run therefore takes 321 cycles, 3.21 us at 100 MHz.

The compare is written with `!==`, so in simulation an unknown DOUT bit counts as a failure instead of passing silently. Synthesis treats it as `!=`. A start while a run is active is ignored. Note that the macro has no chip enable, so the one cycle after the last operation is a margin-mode read of word 31, which changes nothing.

## Use on a tester

1. Hold rst_n low for at least one cycle and release it. done, fail and fail_addr are 0, and the functional inputs reach the macro.
2. Pulse start high for one clock cycle.
3. Wait for done, or for 321 cycles.
4. Read fail and fail_addr. fail = 0 passes the part.

Every March read of the controller uses the margin mode (TM = 1), where the sense amplifiers fire at about 45% of the normal bitline differential. A failing part can then be read through the functional port with TM = 0 to tell a weak column, which passes normal reads, from a hard fault, which fails both. fail_addr names the first failing word but not its bit. A read of that word in margin mode shows the bit b, and the column is 2b + ADDR[0] on row ADDR[4:1]. For example, a weak cell at word 9, bit 0 gives fail = 1 and fail_addr = 9, and sits in column 1 of row 4.

## Testbench around the model

The testbench (tb/bist_tb.sv) runs six cases side by side, each with its own controller and its own instance of the macro model at its typed-in tt parameters, with a 100 MHz clock. The controller's outputs reach the model 1 ns after the clock edge, as a routed block's clock-to-output would, to avoid a zero-delay race with the model's capture. In every case the testbench checks:

- each of the 320 operations as the macro captures it (address, WE, TM = 1 and the written word) against its own list of March C- operations,
- that done stays low through the run and rises exactly one cycle after the last operation, with no write in that cycle,
- fail and fail_addr against the first failing read that the testbench predicts by walking the March order over the weaknesses it planted,
- that the macro's inputs follow the functional inputs while the controller is idle, before and after the run.

Weaknesses are planted with the model's set_cell_current and set_offset. Their level is not typed in. For each one the testbench searches, in 20 bisection steps, for the level at which a normal read starts to fail and the level at which a margin-mode read does, through the functional port. It plants the weakness midway (on a log scale for current), then checks that both values still read correctly in normal mode and records which values fail in margin mode. That record feeds the prediction. The search uses a word without weak cells for an offset, since one sense amplifier serves both columns of a bit.

| case | planted | found on the model | first failing read (predicted) | reported |
| --- | --- | --- | --- | --- |
| 0 | nothing, plus functional writes and reads of words 13 and 30 | | none | fail = 0 |
| 1 | weak cells at word 21 bit 3, word 9 bit 0, word 14 bit 7 | 0.086 uA for the cells that hold 0 (normal fails below 0.058 uA, margin below 0.127 uA) and 0.007 uA for word 14 bit 7, which holds 1 (0.005 and 0.011 uA) | word 9 | fail_addr = 9 |
| 2 | offset +132.3 mV on bit 5 | normal fails beyond 181.6 mV, margin beyond 83.0 mV, margin fails reading 1 | word 0 (first r1) | fail_addr = 0 |
| 3 | weak cells at word 6 bit 1 and word 27 bit 4, offset +132.3 mV on bit 6 | as cases 1 and 2 | word 27 | fail_addr = 27 |
| 4 | weak cells at word 11 bit 0 and word 25 bit 5, offset -131.8 mV on bit 3 | offset band 82.7 to 180.9 mV, margin fails reading 0 | word 0 (first r0) | fail_addr = 0 |
| 5 | weak cell at word 31 bit 2 | as case 1 | word 31, the last of an ascending element | fail_addr = 31 |

The table is from `make bist` on commit 55a019f, whose model carries the tt parameters of the model bench on commit 4f9e60b (log build/bist/run/bist_tb.log). The model's band for a weak cell is narrow, 0.3% to 0.7% of the nominal 18.3 uA for a cell that holds 0, because its differential is linear in the cell current and the column's systematic offset is only -0.08 mV. By the model's equation at those parameters, a cell at a third of the nominal current still gives about 60 mV in normal mode and 27 mV in margin mode, and passes both (see doc/failures/bist-weak-cell-level.md).

The reset test (tb/reset_tb.sv) puts the controller and the model together with known functional inputs and DOUT unknown, as on silicon before the first read. It asserts rst_n with the clock stopped, runs the clock in reset, releases rst_n between edges, starts a run, and asserts rst_n again in the middle of it. The 22 output bits are sampled 55 times over this sequence, and any bit that is ever X or Z counts once.

## Results

`python3 tb/run_bist.py` (or `make bist`) compiles both testbenches with Icarus 13 (`iverilog -g2012`), runs them, and prints `failures = N` and `unknown_outputs = N`. It exits non-zero if a compilation or simulation fails, and prints no figure for a testbench whose log does not reach its last line, or whose count disagrees with the failed checks it printed. signoff runs it as the command bench bist, with no_corners, since the model runs on its own tt values without +sram_params.

| figure | limit | result |
| --- | --- | --- |
| bist.failures, failed checks over the six cases | at most 0 | 0 |
| bist.unknown_outputs, output bits unknown after reset | at most 0 | 0 |

From `signoff sim signoff/sram32x8.toml bist --corner tt --out build/bist/final -j 1` on the revision that added the controller, about 2 s of wall time and 2.6 s of CPU. The planted fault tests/faults/bist_last_address.patch ends every ascending element at word 30. On a patched copy the testbench counts 13 failed checks (the operation sequence and the early done in every case, and a fail at word 31 on the healthy macro, because word 31 is never written), so the row bist_bench catches it.

The flow bench runs both testbenches again on the routed netlist of the controller, with the kit's Verilog cell models and no delays, so the synthesised logic meets the same cases (own rows bist_gate_bench and bist_gate_reset, both 0 in the flow run named in doc/flow.md).
