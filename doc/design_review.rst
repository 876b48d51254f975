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
