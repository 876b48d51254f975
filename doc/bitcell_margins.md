# Bitcell margins under mismatch

The 6T cell must stay stable when it is read and must still flip when it is written, in every cell of the array. We judge both with the kit's mismatch model and require the mean minus 5 sigma of each margin to stay above zero. Read stability is checked at typical and at fs, 1.32 V, 105 C (fast NMOS access against the pull-down, high supply). Writing is checked at typical and at sf, 1.08 V, -40 C (slow NMOS access against a fast PMOS pull-up, low supply).

## Margins

The read margin is the static noise margin with both bitlines at VDD and the wordline high. Each half of the cell is simulated with its other storage node forced along the line y = x + c, and c is swept. The side of the largest square in a lobe is the distance between the two half-cell curves along x, and the margin is the smaller of the two lobes.

The write margin is the bitline level at which a cell holding 1 flips, with the wordline and BLB high while BL falls slowly (30 mV/ns at 1.2 V). A higher level means an easier write, and a cell that never flips has no margin.

The single-cell bench (benches/bitcell_margins.sp) prints both margins of one nominal cell. The mismatch bench (benches/bitcell_mismatch.sp) holds 40 read pairs and 40 write cells, each with its own mismatch draw, and computes the mean and sigma over its 40 cells in ngspice. It prints the mean, the sigma and the mean minus 5 sigma of each margin, in mV. Any cell that does not flip voids the write figures.

## Rows

signoff has no mean-minus-5-sigma statistic and refuses `samples = 1`, so every row takes `samples = 2`. Each of the two runs computes its own 40-cell figure, and each must hold. The two runs use seeds 1 and 2 at every condition, so the same draws are seen at each corner.

| row | figure | condition | min |
| --- | --- | --- | --- |
| bitcell_read_margin_tt | bitcell_mismatch.read_margin_5sigma_mv | tt | 0 mV |
| bitcell_write_margin_tt | bitcell_mismatch.write_margin_5sigma_mv | tt | 0 mV |
| bitcell_read_margin_fs_hot | bitcell_mismatch.read_margin_5sigma_mv | fs_cold at 105 C | 0 mV |
| bitcell_write_margin_sf_cold | bitcell_mismatch.write_margin_5sigma_mv | sf_hot at -40 C | 0 mV |

## Results

These were run with `signoff run --only spec` on the schematic cell, with two mismatch runs at each condition. A run takes about 30 s of CPU.

| condition | read mean | read sigma | read mean - 5 sigma | write mean | write sigma | write mean - 5 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 230 to 232 mV | 10.1 to 11.6 mV | 173 to 182 mV | 370 to 375 mV | 23.4 to 25.0 mV | 245 to 258 mV |
| fs, 1.32 V, 105 C | 204 to 205 mV | 9.6 to 12.4 mV | 142 to 157 mV | 500 to 504 mV | 23.4 to 24.4 mV | 378 to 387 mV |
| sf, 1.08 V, -40 C | 240 to 241 mV | 10.7 to 11.2 mV | 184 to 188 mV | 239 to 244 mV | 24.1 to 25.1 mV | 114 to 124 mV |

The tightest figure is the write margin at sf and -40 C, with about 114 mV left. A sigma taken from 40 cells scatters by about 11%, so the 5-sigma figure moves by about half a sigma from run to run, as the spread between the two runs shows. The figure also assumes a normal distribution of each margin, which 40 cells can't confirm in the tails.

Note that the bitlines are held by ideal sources, because both margins are defined at a fixed bitline level. The cell is the schematic, so no layout parasitics enter.
