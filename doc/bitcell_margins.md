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

The cell has a 0.15/1.0 um access device, a 0.30/0.13 um pull-down and a 0.15/0.5 um pull-up. The long access device sets the read current at 18 uA at tt and 11 uA at sf_hot (bitcell testbench), so that a sensing window of about 0.4 ns gives 200 mV. A long access device alone breaks the write: in a sweep of the nominal cell at sf and -40 C, a 0.8 um access device with a minimum-length pull-up did not flip at all, and a 1.0 um one with a 0.3 um pull-up flipped at 178 mV against 246 mV for the old cell. The pull-up is 0.5 um long, which gives 267 mV. The figures below were made with `signoff sim signoff/sram32x8.toml bitcell_mismatch --samples 2` at `--corner tt`, `--corner fs_cold --at temp=105` and `--corner sf_hot --at temp=-40`, on the schematic cell.

| condition | read mean | read sigma | read mean - 5 sigma | write mean | write sigma | write mean - 5 sigma |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 311 to 312 mV | 8.3 to 10.7 mV | 258 to 270 mV | 338 to 340 mV | 14.4 to 15.2 mV | 262 to 267 mV |
| fs, 1.32 V, 105 C | 298 to 299 mV | 9.1 to 11.1 mV | 243 to 252 mV | 357 to 358 mV | 16.8 to 17.6 mV | 269 to 274 mV |
| sf, 1.08 V, -40 C | 283 to 285 mV | 9.6 to 11.6 mV | 225 to 237 mV | 263 to 265 mV | 13.9 to 14.8 mV | 189 to 195 mV |

The 0.18 um cell before it gave 173 to 182 mV of read margin at tt, 142 to 157 mV at fs and 105 C, and 114 to 124 mV of write margin at sf and -40 C, so every figure gained. The longer devices have less mismatch, and the weaker access device loads the cell less in a read.

The tightest figure is still the write margin at sf and -40 C, now with about 190 mV left. A sigma taken from 40 cells scatters by about 11%, so the 5-sigma figure moves by about half a sigma from run to run, as the spread between the two runs shows. The figure also assumes a normal distribution of each margin, which 40 cells can't confirm in the tails.

Note that the bitlines are held by ideal sources, because both margins are defined at a fixed bitline level. The cell is the schematic, so no layout parasitics enter.
