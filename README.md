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

Every figure below is from the transistor schematic (no layout is drawn yet), with estimated wire loads, simulated in ngspice 45 with the kit's models.

| figure | limit | result | bench, corner | source |
| --- | --- | --- | --- | --- |
| read access, CLK to DOUT, 10 fF | at most 2.0 ns at tt | 1.25 ns | read, tt | schematic |
| read access, every corner | at most 3.5 ns | 2.00 ns | read, ss_cold (worst) | schematic |
| checkerboard and inverse, 100 MHz | 0 bit errors, 384 bits | 0 errors, 384 bits | pattern, all five corners | schematic |
| bitline differential at SAE, normal mode | at least 90 mV | 492 mV | read, sf_hot (worst) | schematic |
| margin-mode differential over normal | 35% to 55% | 38.8% to 44.8% | read, all five corners | schematic |
| sense offset sigma, 40 samples | at most 6 mV | 4.99 mV | offset, tt | schematic slice |
| read energy, one 10 ns cycle | at most 1.2 pJ | 2.62 pJ, not met | read, tt | schematic |
| array standby leakage (stretch) | at most 1 uA | 1.30 uA, not met | leakage, ff_hot | schematic |

The figures are from one `bash .ci/run` in a clean clone (SIGNOFF OPEN). doc/datasheet.md has them at every corner, and doc/energy.md the energy split.

Unmet rows and parts not built yet are listed in signoff/pending, which CI prints.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the kit's OSDI models, Python 3.11 and the sign-off tool `signoff`. signoff judges every row of the specification from the project's benches; its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that every failure is on the pending list). The Python packages are pinned in requirements.txt and go into a venv of the project's own, because the system Python shares its packages with signoff.

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make demo            # one read and write run of the whole macro at tt: access time, differentials, errors
make test PYTHON=.venv/bin/python    # the tests: generated files, pytest, signoff run on each configuration
```

`make demo CORNER=ss_cold` runs the demo at another corner. `bash .ci/run` is what CI runs: it installs what it uses and calls `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block; cells/array.sp is typed out by cells/gen_array.py |
| benches/ | ngspice decks; the stimulus, .ic and check includes are typed out by benches/gen_stimulus.py |
| sizing/ | pair mismatch benches and the A_VT fit that sized the sense amplifier's input pair |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases/ holds inputs written for them |
| doc/ | datasheet, design review, A_VT fit, CPU time and one note for each design failure |

## Make targets

| target | what it does |
| --- | --- |
| generate | types out cells/array.sp and the bench includes |
| demo | the read bench at one corner (CORNER=tt) |
| test | check-generated, pytest, signoff, pending |
| check-generated | regenerates and fails if a committed generated file differs |
| pytest | the Python tests |
| signoff | `signoff run` on each configuration in signoff/ |
| pending | prints signoff/pending |
| avt | the pair mismatch benches and the A_VT fit (results in doc/avt_fit.md) |
| pattern-cpu | the pattern bench alone at one corner, for its CPU time |
| bitcell-margins | the bitcell margin benches with mismatch at their three conditions |
| clean | removes build/ |
