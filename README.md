# sram32x8

sram32x8 is a 32-word by 8-bit single-port 6T SRAM macro for the register files of an inference accelerator, built on IHP SG13G2 with sg13_lv devices only. It runs from 1.08 V to 1.32 V over -40 C to 105 C. The array is 16 rows by 16 columns with a 2:1 column mux, and everything that acts during an access is transistors: our own 6T bitcell, a predecoded NAND row decoder with a replica row, PMOS precharge, transmission-gate column mux, cross-coupled write driver, StrongARM sense amplifier and a sense-enable chain that starts at the replica wordline.

Its mark is a production margin-test mode. With TM = 1 the sense amplifiers fire from an early tap of the chain, at about 45% of the normal bitline differential, so a tester that reads the array once in each mode can screen out a column with a weak cell or a poor sense amplifier.

```
      CLK ADDR[4:0] DIN[7:0] WE TM
                |
         +------v-------+  PRE_N, WDEN, SEL0/1, SAE, D[7:0]
         |   control    |-------------------------------------+
         | (done latch) |<-- TAP, TAPW from the SAE chain     |
         +--+--------+--+                                     |
       A[4:1]      WLEN                                       |
            v        v                                        |
   +--------------+  WL[15:0]  +---------------+              |
   | row decoder  |----------->| array 16 x 16 |              |
   | + replica row|            +-------+-------+              |
   +------+-------+                    | BL/BLB[15:0]         |
          | WLR                        v                      |
   +------v-------+            +--------------------------+   |
   |  SAE chain   |            | 8 column slices          |<--+
   | normal/early |            | precharge, mux, write    |
   | TM selects   |--> TAP     | driver, StrongARM, latch |
   +--------------+            +------------+-------------+
                                            v DOUT[7:0]
```

## Results

Every block of the core is drawn: the bitcell, the column slice, the row
decoder with its replica row, the SAE chain and control, and an assembly
script places them into the whole macro with its abstract for placement. In
every macro run the extracted slice stands in all 8 columns and the extracted
decoder, chain and control (capacitance only) stand in their places, while the
array stays a transistor schematic, as the specification describes it, with
its bitline and wordline wire taken from the extracted assembled macro and
lumped to ground. The assembled macro's own configuration simulates the whole
extracted macro, drawn array included, and reads its differentials and margin
ratio under the checkerboard and under solid rows. Simulated in ngspice 45
with the kit's models. Unless the source says otherwise, each figure is from
`signoff sim signoff/sram32x8.toml` of the read, model, screen and pattern
benches and `signoff run signoff/sram32x8_assembled.toml` on commit d63d50d,
and the offset, leakage, self-test and flow figures from the CI run of commit
984b82e (`bash .ci/run` on a clean clone, doc/cpu.md), whose circuits for them
are the same. CI runs every row below at its corners, but reads the drawn
macro's solid rows at ss_cold only. The model, the self-test controller and
its flow are described in doc/model.md, doc/bist.md and doc/flow.md.

| figure | limit | result | bench, corner | source |
| --- | --- | --- | --- | --- |
| read access, CLK to DOUT, 10 fF | at most 2.0 ns at tt | 1.903 ns | read, tt | extracted slices, decoder, chain and control |
| the same, whole extracted macro with the drawn array | at most 2.0 ns at tt | 1.897 ns | read, tt (signoff/sram32x8_assembled.toml) | whole extracted macro |
| read access, every corner | at most 3.5 ns | 2.935 ns | read, ss_cold (worst) | extracted slices, decoder, chain and control |
| the same, whole extracted macro | at most 3.5 ns | 2.949 ns | read_solid, ss_cold (worst; signoff/sram32x8_assembled.toml) | whole extracted macro |
| checkerboard and inverse, 100 MHz | 0 bit errors, 384 bits | 0 errors, 384 bits at each corner | pattern, all five corners | extracted slices, decoder, chain and control |
| bitline differential at SAE, normal mode | at least 90 mV | 156 mV | read, sf_hot (worst) | extracted slices, decoder, chain and control |
| the same, whole extracted macro | at least 90 mV | 154 mV | read_solid, ff_hot (worst) | whole extracted macro |
| the same, designed window at tt (own row) | 150 to 250 mV | 201 to 202 mV | read, tt | extracted slices, decoder, chain and control |
| margin-mode differential over normal, whole extracted macro | 35% to 55% | 41.4% to 52.4% (46.2% to 47.8% at tt); checkerboard 41.4% to 52.4%, solid rows 42.2% to 51.9% | read and read_solid, tt, ss_cold and ff_hot (signoff/sram32x8_assembled.toml) | whole extracted macro |
| the same, read bench | 35% to 55% | 41.1% to 49.5% (45.7% to 45.8% at tt) | read, all five corners, checkerboard | extracted slices, decoder, chain and control |
| wordline open after SAE (own row) | at most 0.15 ns | 0.130 ns | read, ss_cold (worst) | extracted slices, decoder, chain and control |
| data lines and bitlines above VDD in a read cycle (own row) | at most 50 mV | 41.2 mV | read, fs_cold (worst) | extracted slices, decoder, chain and control |
| sense offset sigma, 40 samples | at most 6 mV | 4.90 mV | offset, tt | extracted slice |
| read energy, one 10 ns cycle | at most 1.2 pJ | 3.22 pJ, not met; out of reach with this sense amplifier, recorded as such (doc/energy.md) | read, tt | extracted slices, decoder, chain and control |
| array standby leakage (stretch) | at most 1 uA | 3.11 uA, not met | leakage, ff_hot | schematic array |
| offset sigma (stretch) | at most 4 mV | 4.90 mV, not met | offset, tt | extracted slice |
| model against transistors, access | within 10% | 0.69% to 2.78% | model, all five corners | model and extracted blocks |
| model against transistors, margin-mode differential (own row) | within 10% | 0.73% to 2.17% | model, all five corners | model and extracted blocks |
| offset sigma predicted against measured (own row) | 4.15 to 6.51 mV | 5.82 mV | model, tt | model (A_VT fit and simulated weights) |
| systematic offset of the nominal extracted slice (own row) | within 1 mV of zero | -0.08 mV | model, tt | extracted slice |
| margin ratio on the model, designed window (own row) | 40% to 50% | 45.8% to 45.9% | model, tt | model |
| margin screen: weakest cell read in normal mode fails in margin mode, 15 mV of offset (own rows) | threshold ratio at most 0.948, 0 nominal bits | 0.69, 0 bits | screen, tt | extracted slices, decoder, chain and control |
| March C- self-test around the model, reset test | 0 failures, 0 unknown outputs | 0, 0 | bist | model, Icarus |
| self-test controller, stock flow at 100 MHz, 5% derate | 0 violations, slack at least 0 | 0; setup 5.38 / 6.39 ns, hold 0.31 / 0.09 ns (slow / fast) | flow | OpenROAD |

Every drawn block passes the kit's DRC and LVS in its own configuration, with one row on the block alone at tt, ss_cold and ff_hot (`signoff run signoff/bitcell.toml`, column_slice, row_decoder, sae_chain and control, each SIGNOFF PASS), and so does the assembled macro (`signoff run signoff/sram32x8_assembled.toml`: DRC, LVS of the whole, its LEF, and the read on the whole extracted macro at tt, ss_cold and ff_hot). Our own check of LU.b and the wide-metal spacing rules (layout/own_rules.py) passes on every cell and on the assembly.

| area | figure | source |
| --- | --- | --- |
| bitcell | 2.80 x 3.965 um, 11.10 um2 | signoff, bitcell.area_um2 |
| array, 16 x 16 bitcells | 44.8 x 63.44 um, 2,842.1 um2 | layout/sram32x8.py |
| column slice (one bit, two columns) | 5.60 x 56.235 um, 314.9 um2 | signoff, column_slice.area_um2 |
| row decoder with replica row | 21.9 x 63.365 um, 1,387.7 um2 | signoff, row_decoder.area_um2 |
| SAE chain | 6.0 x 27.365 um, 164.2 um2 | signoff, sae_chain.area_um2 |
| control | 40.0 x 56.235 um, 2,249.4 um2 | signoff, control.area_um2 |
| macro | 84.8 x 120.475 um, 10,216 um2 | signoff, sram32x8.area_um2 (sram32x8_assembled) |

`make layout` writes the macro's GDS and its abstract for placement (build/layout/sram32x8.gds and sram32x8.lef); neither is committed. doc/layout.md describes the assembly and its pins.

Setup and hold on the drawn periphery are not settled: `make setup-hold` on commit 08f682c found no passing setup for the row address at ss_cold within 0.78 ns (doc/setup_hold.md, signoff/pending). With the periphery as schematics, setup was 0.22 ns and hold -0.04 ns at worst (commit 105fe3a).

doc/datasheet.md has the figures at every corner, doc/energy.md the energy
split, doc/sense_amp.md the sense amplifier's sizing, doc/layout.md the drawn
cells, doc/crossings.md the runs at the crossings of the ranges and doc/cpu.md
the simulation cost.

Unmet rows and parts not built yet are listed in signoff/pending, which CI prints.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the kit's OSDI models, KLayout, Magic and Netgen, Icarus Verilog 13, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 and the sign-off tool `signoff`. signoff judges every row of the specification from the project's benches; its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that every failure is on the pending list). The Python packages are pinned in requirements.txt and go into a venv of the project's own, because the system Python shares its packages with signoff.

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make demo            # one read and write run of the whole macro at tt: access time, differentials, errors
make test PYTHON=.venv/bin/python    # the tests: generated files, pytest, layout, signoff run on each configuration
```

`make demo CORNER=ss_cold` runs the demo at another corner. `bash .ci/run` is what CI runs: it installs what it uses and calls `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block, devices and instances only; cells/array.sp is typed out by cells/gen_array.py |
| benches/ | ngspice decks; the stimulus, .ic and check includes are typed out by benches/gen_stimulus.py, the array's wire estimates (array_wire.inc, leakage_wire.inc) by cells/gen_array.py, and top_wire.inc holds those of the top's own nets; benches/search/ holds the setup and hold search and the margin-mode screen |
| layout/ | one klayout.db script a drawn cell (bitcell, column slice, row decoder, SAE chain, control), the assembly of the macro with its LEF (sram32x8.py), our own rule check and the kit-LVS wrapper |
| model/ | the real-number SystemVerilog model of the macro and its bench, which simulates the blocks at a corner and compares the model with a transistor read |
| rtl/ | the March C- self-test controller |
| tb/ | the controller's Icarus testbenches around the model and their runner |
| flow/ | the stock OpenROAD flow for the controller, its constraints and timing script |
| sizing/ | pair mismatch benches, the A_VT fit that sized the sense amplifier's input pair, and the inversion-level sweep |
| signoff/ | the sign-off configurations (the macro, the assembled macro, and each drawn cell: bitcell, column slice, row decoder, SAE chain, control), the locked limits and the pending list; signoff/parts/ holds the macro's model, self-test and screen benches, which signoff/sram32x8.toml includes; signoff/crossings/ holds a configuration that only `make slice-passives` uses |
| tests/ | pytest tests; tests/cases/ holds inputs written for them, tests/faults/ the planted faults |
| doc/ | datasheet, design review, A_VT fit, sense amplifier, energy, layout, crossings, model, self-test, flow, setup and hold, margin screen, CPU time and one note for each design failure |

## Make targets

| target | what it does |
| --- | --- |
| generate | types out cells/array.sp and the bench includes |
| demo | the read bench at one corner (CORNER=tt) |
| test | check-generated, pytest, layout, signoff, pending |
| check-generated | regenerates and fails if a committed generated file differs |
| pytest | the Python tests |
| signoff | `signoff run` on each configuration in signoff/, side by side |
| pending | prints signoff/pending |
| avt | the pair mismatch benches and the A_VT fit (results in doc/avt_fit.md) |
| pattern-cpu | the pattern bench alone at one corner, for its CPU time |
| bitcell-margins | the bitcell margin benches with mismatch at their three conditions |
| layout | draws build/layout/bitcell.gds and column_slice.gds and runs layout/own_rules.py on them |
| kit-lvs | the kit's KLayout LVS on both drawn cells |
| energy-split | read energy by block and stage on a diagnostic copy of the top (doc/energy.md) |
| crossings | each block bench at ss 1.08 V 105 C, ff 1.08 V 105 C and ss 1.32 V -40 C (doc/crossings.md) |
| slice-passives | the slice's row with the passives against the transistors (doc/crossings.md) |
| model-bench | the model bench at one corner (CORNER=tt) |
| bist | the self-test testbench and reset test in Icarus |
| flow | the controller through the stock flow into build/flow/ |
| setup-hold | setup and hold of every input at ss_cold and fs_cold (doc/setup_hold.md) |
| screen-corners | the margin-mode screen at ss_cold and ff_hot (doc/margin_screen.md) |
| clean | removes build/ |
