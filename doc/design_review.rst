Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it,
working concrete cases through it. Each finding below names the test or run
that covers it in this project. Rows R1 to R10 come from the first review,
rows S1 and S2 from a second reading of the architecture, in which nothing was
simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - SAE ended WLEN with no state, so the wordline and SAE oscillated about
       four times in the 5 ns high phase.
     - serious
     - Done latch set by the selected tap and cleared only while CLK is low.
       WLEN = CLK and not done. The tap reaches the SAE driver directly and
       done holds SAE once the tap falls.
     - Read bench rows one_wordline_pulse (all 16 wordlines counted in every
       cycle), one_sae_rise_read and no_sae_write, at every corner.
   * - R2
     - The margin ratio is not the ratio of tap delays, since both windows
       share the wordline's lag and the delay after the tap mux.
     - serious
     - The normal tap was placed from the simulated differential at the
       sense-amplifier inputs (stage 8 of the chain), with the early tap on
       the replica wordline itself.
     - Read bench, dv_margin_ratio row at every corner, printed bit by bit for
       all 8 bits and both polarities. In one CI run: 42.5% at tt, 44.5% to
       44.8% at ss_cold and 40.4% to 40.5% at sf_hot.
   * - R3
     - Input latches reopened while the written row was still open, so a word
       could take the next word's data.
     - serious
     - Latches transparent only while CLK and the replica wordline are both
       low. WDEN falls with WLEN.
     - Read and pattern benches change every input 0.1 ns after the CLK
       edge, at every corner. The control bench reports the latch closing time
       (47 ps at tt, 65 ps at ss_cold).
   * - R4
     - The offset budget had no margin for the 40-sample scatter or the
       current-factor and length terms.
     - serious
     - Design for 5.0 mV. Three-term A_VT fit from our own pair benches; pair
       of 4 um2 a device at L = 0.25 um.
     - pytest tests of the fit (known answer, factor of 2, both orders,
       missing and garbled data); offset_sigma row on the schematic slice,
       40 samples at tt.
   * - R5
     - The read energy budget left out the replica wordline, the SAE and
       PRE_N nets and the full discharge of the unselected columns.
     - serious
     - Every net is simulated. The energy is integrated over one whole 10 ns
       read cycle.
     - read_energy row at tt (2.62 pJ, not met, on the pending list); the
       split by block is in doc/energy.md.
   * - R6
     - CI does not fit in 30 minutes with the pattern bench at 10 to 26
       minutes a corner.
     - serious
     - The benches let the time step grow to 200 ps and skip the operating
       point. See doc/cpu.md for the measured time and the proposal.
     - Pattern bench CPU time in doc/cpu.md: 15.5 to 17 minutes a corner, and
       19 minutes of wall time for the whole CI run on 8 cores.
   * - R7
     - Unwritten cells started from 0 V rest near their trip point and draw
       current.
     - moderate
     - Every bench sets every cell by .ic from the array generator.
     - Rows read_cells_midrail, pattern_cells_midrail and
       leakage_cells_midrail: no cell node between 20% and 80% of VDD at the
       sample times.
   * - R8
     - DOUT holds between reads, so a read that never fired could pass on the
       old value.
     - moderate
     - Physical checkerboard (each word 0x00 or 0xFF), read in an order where
       every word expects the complement of the one before, across the phase
       boundary too.
     - Pattern bench read order; the generator asserts the alternation.
   * - R9
     - Data lines without precharge float low after a write through the other
       column and give a wrong-way differential.
     - moderate
     - Precharge and equalizer on DL/DLB in each slice.
     - Read bench writes through the even column and reads the odd one with
       the opposite data, and the reverse, at every corner (read_bench_errors).
   * - R10
     - Nothing checks the drawn slice while the configuration is of kind
       models.
     - moderate
     - A configuration of kind analog for the drawn slice.
     - Not built yet: the slice is not drawn. Listed in signoff/pending.
   * - S1
     - Only the sense amplifier had mismatch runs. With about 28 mV of
       threshold sigma on a cell device, a cell with a thin nominal margin
       passes every corner and still fails in silicon, and the worst read and
       write corners were not in the table.
     - serious
     - One-cell margin bench with the kit's mismatch. Read noise margin and
       write margin must keep mean minus 5 sigma above zero, at tt, fs at
       1.32 V and 105 C, and sf at 1.08 V and -40 C.
     - Rows bitcell_read_margin_tt, bitcell_write_margin_tt,
       bitcell_read_margin_fs_hot and bitcell_write_margin_sf_cold on
       benches/bitcell_mismatch.sp (40 cells a run, two runs). In one CI run
       the tightest was the write margin at sf, -40 C, 124 mV.
   * - S2
     - The pattern bench could start with the checkerboard already in the
       cells, so writes that never happen would still read back.
     - serious
     - The pattern bench sets every cell to the complement of the first value
       written to it.
     - Row pattern_start_state: every cell checked at 1 ns against the
       complement of its first write.

Review of the first cut
-----------------------

The first cut was read block by block against its own results, and the plan
was read once more against the specification and the sign-off tool. Rows R11
to R17 come from the first of these readings and R18 to R22 from the second.
R16, R17 and R22 belong to the model and the self-test controller, and were
added to this table when those were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R11
     - Read energy was 2.62 pJ at tt against 1.2 pJ, with the sense
       amplifiers at 1.13 pJ and control at 0.77 pJ.
     - serious
     - Wordline kill at SAE, lower cell current and a shorter window,
       column selects that follow A0, every control and decoder stage sized
       to its load, a current-limited sense amplifier. The row is still
       missed, because the sense amplifiers' latch NMOS could not shrink.
     - read_energy at tt on the extracted slice (on the pending list with
       its figure); `make energy-split` and the thirteen attempts in
       doc/energy.md.
   * - R12
     - The pair sat near inversion level 45 with a switch tail, so the
       latch set most of the offset.
     - serious
     - A long tail that limits the current. The latch's share was measured at
       four levels: the PMOS share falls with the gain, the NMOS share barely
       does, because the pair leaves saturation before the latch NMOS
       conduct. The NMOS were made larger and the PMOS smaller.
     - offset_sigma (40 samples, tt) on the extracted slice; the level table
       and the chosen point with its neighbours in doc/sense_amp.md.
   * - R13
     - The wordline stayed open about 0.5 ns after SAE, the unselected
       column ran to 0 V and the kickback reached the bitlines.
     - moderate
     - A kill input on every row gate, three stages from the tap. The
       wordline now falls 0.04 to 0.11 ns after SAE.
     - Rows wordline_open_after_sae, read_cell_dip, read_cell_rise and
       read_data_line_dip at every corner; wordline_kill_tt on the row
       decoder testbench, with its planted fault.
   * - R14
     - The differential at SAE was five to eight times what sensing needs.
     - moderate
     - Cell current lowered from 48 to 18 uA (1.0 um access device, 0.5 um
       pull-up), normal tap at stage 6, early tap through a 0.8 um NAND on
       the replica wordline, both placed from the simulated differential.
       Both taps have moved since (R31).
     - dv_normal and dv_margin_ratio bit by bit at every corner on the
       extracted slice; dv_normal_window_tt, which is missed with the
       extracted slice and on the pending list; the read at ss 1.08 V 105 C
       in doc/crossings.md.
   * - R15
     - The offset testbench held its inputs through 1 kOhm during the
       decision.
     - moderate
     - The bitlines are precharged and discharged through the mux by current
       sources that stop before SAE, so the data lines float at the decision.
     - offset_sigma from the floating testbench. On the same 12 seeds the
       floating version read 13% higher than the held one (doc/sense_amp.md).
   * - R18
     - The energy lines were smaller than the loads they must switch.
     - serious
     - The split is measured block by block and stage by stage on a
       diagnostic copy of the top, written by benches/energy_split.py.
     - `make energy-split` at each attempt, in doc/energy.md.
   * - R19
     - The wordline could not fall within 50 ps of SAE through WLEN.
     - serious
     - The kill reaches every row gate directly (tap, kill gate, row gate,
       wordline driver).
     - wordline_open_after_sae at every corner.
   * - R20
     - The top level's estimated wire on PRE_N, SAE, WDEN, the selects and
       the data lines would count the drawn slice's metal twice.
     - serious
     - Those capacitors left cells/sram32x8.sp and cells/column_slice.sp
       when the slice's layout key went in.
     - read_energy, access, dv_normal and dv_margin_ratio on the extracted
       slice in every column.
   * - R21
     - CI would pass 30 minutes, and could not fit 120 minutes on two cores.
     - serious
     - The pattern bench takes trapezoidal steps with a 1 ns ceiling and
       KLU, 25% fewer iterations. The drawn-cell configurations run beside
       the macro's. Every bench has a time-out.
     - doc/cpu.md, with the counts of each macro bench and the CI run.
   * - R16
     - Setup time was not characterised, so neither users nor the self-test
       controller's flow had the macro's setup and hold.
     - moderate
     - A testbench moves ADDR, DIN, WE and TM towards the clock edge from
       both sides until a write or a read fails, at ss_cold and fs_cold, on
       the macro with the extracted slice.
     - `make setup-hold` (doc/setup_hold.md): worst setup 0.22 ns, worst
       hold -0.04 ns. Both are in the datasheet and in flow/constraint.sdc.
   * - R17
     - Nothing showed a column that reads in normal mode and fails in
       margin mode, so the mode could be wired wrong and still give a 45%
       ratio.
     - moderate
     - A screen testbench weakens cells of the far row by a resistance in
       their pull-down path, in a copy of the array, and searches the
       resistance at which each mode fails.
     - screen_normal_threshold_tt, screen_margin_threshold_tt,
       screen_order_tt (0.56) and screen_nominal_bits_tt (0) in CI;
       `make screen-corners` at ss_cold and ff_hot (ratios 0.69 and 0.66),
       doc/margin_screen.md. On the model the self-test testbench plants
       weak cells and offsets and checks the first failing address.
   * - R22
     - A fault that moves a model figure moves the transistors with it, so
       the agreement row can't catch it, and a command run has no mismatch.
     - serious
     - The row model_margin_window_tt holds the model's margin ratio at tt
       to the early tap's designed 40% to 50%. The offset sigma at each
       corner is predicted from our A_VT fit and the input weights of every
       sense-amplifier device, simulated at that corner.
     - The planted fault tests/faults/early_nand_width.patch, since
       replaced (R35), moved the model's ratio from 45.7% to 50.4% with
       model_agreement at 1.5%, and model_margin_window_tt caught it by
       0.4 points (model bench at tt,
       commit 55a019f, on a patched copy). model_offset_prediction_tt:
       5.82 mV predicted against 4.90 mV from 40 samples (commit 4f9e60b,
       window 4.15 to 6.51 mV).

Review of the extracted core
----------------------------

The landing with the extracted slice in every column was read once more
against its measured figures. Rows R23 to R27 come from that reading, and R28
to R32 from a reading of the next revision's first draft, which hunted budgets
that can't close and contradictions between the parts. The figures below are
from the read bench at the five corners and the model bench at tt on commit
4f9e60b (`signoff sim signoff/sram32x8.toml read` and `model`), the offset
testbench with 40 samples at tt on the same commit, and the runs that each row
names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R23
     - Read energy was 2.46 pJ at tt after fourteen attempts, and the
       specification's StrongARM, sized for its offset, can't reach 1.2 pJ.
     - serious
     - The row is held out of reach in the locked limits file with three
       attempts as its records, and still runs and is printed with its best
       figure. The energy note gives the floor block by block, about 1.9 pJ.
     - read_energy at tt, 2.50 pJ on the extracted slice, on
       signoff/pending; the floor, the amplifier's charge split and the
       offset-limited areas in doc/energy.md.
   * - R24
     - The sense amplifier's reset pushed the data lines and bitlines up to
       165 mV above VDD at tt and 210 mV at ff_hot on every read.
     - serious
     - Resets XM7 to XM10 from 0.5 to 0.15 um, data-line pull-ups from
       0.15 to 2.1 um, and a 0.5 um PRE_N driver NMOS that turns the
       precharge on more slowly. A later precharge was tried and made it
       worse (failure note A later precharge made the reset push worse).
     - Own row read_line_over_vdd at every corner: at most 43.0 mV (ff_hot),
       36.9 mV at tt. read_data_line_dip stays, at most 30.9% (fs_cold).
       The trials are in doc/sense_amp.md, Reset.
   * - R25
     - The inner-node resets cost charge that seemed to buy little offset.
     - moderate
     - Measured without them: 13 of 40 offset samples fell outside the
       testbench's 25 mV range (commit a5785d1), and 2 of 40 with 0.5 um
       output resets (commit 0cb8cbe). The resets stay, at 0.15 um.
     - offset_sigma, 40 samples at tt: 4.90 mV; both trials and the weights
       in doc/sense_amp.md, Reset.
   * - R26
     - The drawn slice was not symmetric about DL and DLB: each read started
       3.4 to 3.8 mV apart and the nominal offset was -2.1 to -2.95 mV.
     - moderate
     - The slice was redrawn symmetric about its centre line (commit
       82c4e10): PRE_N mirrored within each column, every crossing net
       mirrored or on the centre line.
     - Own row model_slice_offset_tt: -0.08 mV. The start-up differential of
       both columns, -0.1 to +0.5 mV, in doc/layout.md. column_slice.toml
       with its planted fault in CI.
   * - R27
     - GDS inputs of the rule script's tests were committed.
     - moderate
     - tests/cases/rules/make_cases.py writes them into a temporary folder
       for each test run (commit 254680a).
     - tests/test_own_rules.py on every case in CI; git ls-files lists no
       GDS.
   * - R28
     - The draft's sense-amplifier line was smaller than its own loads.
     - serious
     - The line is taken at its floor, and read energy is held out of reach
       (R23).
     - The amplifier's charge split for three tails and for inner nodes left
       unreset (`make sense-amp-split`, commit dd4cbe9) in doc/energy.md.
   * - R29
     - The draft's control, decoder and chain lines were below what they
       switch.
     - serious
     - The floor table is rebuilt block by block from the split.
     - The floor table in doc/energy.md, with `make energy-split` at tt on
       commit 4f9e60b.
   * - R30
     - Opening the mux at SAE would cost more than it saves and put the
       push on the data lines alone.
     - serious
     - Dropped. The mux stays open and the push is limited at the reset
       (R24).
     - read_line_over_vdd at every corner.
   * - R31
     - The draft spent the faster regeneration on a smaller differential,
       137 mV at tt against the designed 150 to 250 mV.
     - serious
     - Normal tap on stage 8 behind a 0.3 um NAND, early tap on stage 2
       behind a 0.6 um NAND. This gives 164 mV at tt, not the 180 mV asked
       for: with the reset repairs the access at tt is 1.885 ns, and the
       stage-10 tap that gave 188 mV took it to 1.954 ns with 35.3% of ratio
       at ff_hot.
     - dv_normal_window_tt: 164.1 to 165.4 mV. dv_margin_ratio at every
       corner: 40.9% (ff_hot) to 48.0% (ss_cold). model_margin_window_tt:
       45.5% to 45.7%, and model_agreement 1.5% at tt.
   * - R32
     - CI would not fit a slower 2-core machine with the whole core
       extracted in every run.
     - serious
     - The decoder, chain and control are drawn and extracted in every
       macro bench, while the array stays a schematic with its wire taken
       from the extracted assembly. The whole extracted macro, drawn array
       included, is read once at tt in its own configuration.
     - CI run of commit 984b82e: 109.4 min of CPU, about 104 minutes on a
       2-core machine 1.9 times slower (doc/cpu.md).

Review of the repaired core
---------------------------

The repaired core (commit 3954dd3) was read once more on a clean clone after
its CI run. Rows R33 to R35 are repairs of that landing, R36 to R41 belong to
the standby mode and the margin screen on written cells, which come in a later
revision, R42 is the CPU budget of the drawn macro, and R43 the margin ratio
of the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R33
     - The locked read-energy row named its three out-of-reach records as
       sentences, and signoff reads each record as a file, so the row could
       never be recorded as out of reach. The pending row blamed the command.
     - serious
     - The locked limits now name three failure notes, one for each of
       attempts 3, 13 and 14, in doc/failures/ (energy-drivers-sized,
       energy-current-limited-tail, energy-extracted-slice). The pending
       row's 'tool:' reason is gone.
     - read_energy printed as unmet and recorded as out of reach in the CI
       run of commit 984b82e.
   * - R34
     - The crossings and setup and hold were not rerun after the taps and
       resets moved, and the slowest crossing read in 3.19 ns.
     - serious
     - `make crossings` rerun on commit 3954dd3 and `make setup-hold` on
       commit 105fe3a (the same circuits). The macro's read at ss 1.08 V
       105 C was rerun once the decoder, chain and control were drawn and
       extracted: 3.007 to 3.175 ns, no read error (commit 08f682c).
     - doc/crossings.md and doc/setup_hold.md with their commits. The case
       stays a recorded crossing, 0.33 ns inside the limit.
   * - R35
     - The planted fault on the early NAND's width was caught by 0.4 points.
     - moderate
     - Replaced by the early NAND wired to stage 4 of the chain for stage 2
       (tests/faults/early_tap_stage.patch). The row and the design are
       unchanged.
     - model_margin_window_tt reads 60.16% and 60.24% against its 50%
       maximum on the patched copy (model bench at tt, commit 3954dd3), so
       it is caught by about 10 points. The fault runs in every CI run and
       patches the drawn chain too: 62.58% and 62.65% in the CI run of
       commit 984b82e, 12.6 points over.
   * - R36
     - The stretch leakage row has no path to being met: 3.11 uA at ff_hot
       against 1 uA, mostly through the 1.0 um access devices.
     - moderate
     - Belongs to the standby mode with the array's sources biased, a later
       revision.
     - Not covered yet. leakage_stretch stays on signoff/pending.
   * - R37
     - The margin screen sets its weak cells by .ic, so it doesn't show that
       they can be written.
     - moderate
     - Belongs to the margin screen on written weak cells, a later revision.
     - Not covered yet.
   * - R38
     - A standby bench would never reach the clamp's level if it waited for
       the array's leakage to charge the rail.
     - serious
     - Belongs to the standby mode, a later revision.
     - Not covered yet.
   * - R39
     - A cell with a raised access-device threshold fails its write before
       either read threshold.
     - serious
     - Belongs to the margin screen on written weak cells, a later revision.
     - Not covered yet.
   * - R40
     - A diode clamp's level roughly follows absolute temperature.
     - moderate
     - Belongs to the standby mode, a later revision.
     - Not covered yet.
   * - R41
     - The mid-rail guard would flag every cell in standby.
     - moderate
     - Belongs to the standby mode, a later revision.
     - Not covered yet.
   * - R42
     - The CPU budget left out the runs of the drawn macro.
     - moderate
     - Every new run goes into doc/cpu.md's table with its time, and the
       total stays at or under about 110 core-minutes on this machine.
     - CI run of commit 984b82e: 109.4 min of CPU against about 110. Not
       held since commit d63d50d: R43's reads and the read bench at reltol
       1e-4 took 206 on a slower day, about 137 at that run's speed
       (doc/cpu.md), over 120 minutes on the slowest 2-core machine.
   * - R43
     - The drawn macro read 56.1% at ss_cold, over 55%.
     - moderate
     - KILLN shielded from BL0, early tap on WLR, normal NAND 0.15u
       (doc/failures/margin-ratio-drawn-macro.md).
     - dv_margin_ratio and dv_margin_ratio_solid, signoff/sram32x8_assembled.toml.
