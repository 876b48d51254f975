# Threshold mismatch of sg13_lv_nmos and the sense-amplifier input pair

The input pair of the sense amplifier is sized from Pelgrom's area law, fitted to
our own mismatch benches of the kit's sg13_lv_nmos. We use the pair (difference)
convention throughout, so a coefficient is the sigma of the gate-voltage
difference of two devices, and the kit's per-device figures are smaller by the
square root of 2.

## Model

The fitted sigma of the input-referred offset of a pair is

    sigma^2 = A_VT^2 / (W L) + (A_beta^2 / (W L)) (I_D / g_m)^2 + sigma_floor^2 (I_D / g_m)^2

where the current-factor terms enter through I_D / g_m, which is taken from the
inversion level i_f = I_D / I_S with the all-region relation
g_m / I_D = 2 / (n U_T (1 + sqrt(1 + i_f))) (Schneider and Galup-Montoro, CMOS
Analog Design Using All-Region MOSFET Modeling, chapter 4). The floor stands for
the length and width spread that no area removes. The fit is a weighted linear
least-squares fit on sigma^2 with each coefficient held non-negative, and each
point is weighted by the scatter of a sample variance of N pairs.

## Pair benches

`.venv/bin/python -m sizing.pairs` runs everything and writes
build/avt/pairs.csv. It first runs one nominal device of each length, with its
gate and drain stepped through 1 kOhm, and fits n and the specific current to
gm/ID against I_D. It then builds one deck per geometry with 200
diode-connected pairs on the kit's mos_tt_mismatch section, each device fed by
its own current that steps through the three inversion levels (and 10% above
each, for the measured gm/ID). The offset is the gate-voltage difference at
equal drain current, read at the end of each 30 ns step. Seeds are fixed, 11 to
16 in geometry order. The pairs hold no state, so the transient may start from
its operating point.

| length | n | I_S per square |
| --- | --- | --- |
| 0.5 um | 1.173 | 174 nA |
| 0.25 um | 1.211 | 165 nA |

Geometries are areas of 0.5, 1.5 and 4.5 um2 at both lengths, at i_f = 0.2
(weak), 5 (moderate) and 150 (strong), 27 C, tt. The measured gm/ID agrees with
the all-region relation to within 2% in weak inversion and 7% at i_f = 150.
The whole sweep took 36 s of ngspice CPU (19 s of wall time on two processes).

| L (um) | W (um) | sigma at i_f = 0.2 (mV) | at 5 (mV) | at 150 (mV) |
| --- | --- | --- | --- | --- |
| 0.5 | 1 | 6.82 | 6.86 | 7.31 |
| 0.5 | 3 | 4.39 | 4.41 | 4.59 |
| 0.5 | 9 | 2.45 | 2.45 | 2.62 |
| 0.25 | 2 | 6.76 | 6.79 | 7.13 |
| 0.25 | 6 | 4.63 | 4.65 | 4.90 |
| 0.25 | 18 | 2.29 | 2.27 | 2.22 |

## Fit

`.venv/bin/python -m sizing.avt_fit build/avt/pairs.csv` gives:

| coefficient | value |
| --- | --- |
| A_VT | 5.05 +- 0.12 mV um |
| A_beta | 0.66 +- 0.54 % um |
| sigma_floor | 0.00 +- 0.47 % |
| chi2 per degree of freedom | 2.2 |

A_VT is 9% below the kit's nominal 3.9 mV um a device (5.5 mV um a pair).
The current-factor terms are small against the threshold term at every level
we ran, so they are poorly resolved. Note that the three levels of one geometry
share their devices, so their scatter is correlated and the quoted errors are
too small by up to the square root of 3.

## Short lengths

A pair shorter than 0.25 um would reach a given inversion level at a higher
current, which the sense amplifier's speed would welcome, so we also benched
L = 0.13 um and 0.18 um on the same areas and levels
(`.venv/bin/python -m sizing.pairs --short --out build/avt_short`, seeds 17 to
22, 126 s of ngspice CPU). Neither follows the area law:

| L (um) | W (um) | sigma at i_f = 0.2 (mV) | at 5 (mV) | at 150 (mV) |
| --- | --- | --- | --- | --- |
| 0.13 | 3.85 | 8.41 | 8.55 | 8.45 |
| 0.13 | 11.5 | 4.92 | 5.06 | 4.32 |
| 0.13 | 34.6 | 4.30 | 4.49 | 3.08 |
| 0.18 | 2.78 | 7.74 | 7.79 | 8.07 |
| 0.18 | 8.33 | 4.81 | 4.82 | 4.62 |
| 0.18 | 25.0 | 3.03 | 3.03 | 2.64 |

At 4.5 um2 the short pairs keep a threshold floor that no area removes, about
4 mV at L = 0.13 um and about 1.7 mV at 0.18 um. It comes from the kit's
length spread (2 nm a device) acting through the threshold roll-off, and the
fit's floor term, which scales with the overdrive, can't describe it. The sense
amplifier's pair therefore stays at L = 0.25 um, inside the fitted range. The
fit takes only the fitted lengths when the table holds the short ones too:

```
.venv/bin/python -m sizing.avt_fit build/avt_short/pairs.csv --lengths 0.25,0.5
```

which gives the same coefficients as the table above (A_VT 5.048 +- 0.115 mV um,
18 points).

## Sizing of the sense amplifier

The design sigma is 5.0 mV for the whole sense amplifier, below the
specification's 6 mV because a sigma of 40 samples scatters by about 11%.

The first cut had a 3/0.13 um switch tail and a 16/0.25 um pair, later 12/0.25 um
(3 um2 a device, 2.9 mV from the fit), and reached 4.57 mV and then 4.99 mV over
40 samples on the offset testbench of that time, whose inputs were held.

The present amplifier has a tail that limits the current, and the pair sits
near inversion level 11. We first sized the pair for a share of 4.5 mV
(1.27 um2 a device, `--sigma-mv 4.5 --inversion 8`), expecting the latch's share
to fall with the level. It did not, because the latch NMOS threshold difference
reaches the input almost undivided at every level (doc/sense_amp.md). With the
latch at 3 um2 (NMOS) and 0.6 um2 (PMOS) a device taking about 2.9 mV, the pair
got 2 um2 a device (W = 8 um, L = 0.25 um), for which the fit gives 3.58 mV at
i_f = 11 (`--sigma-mv 3.6 --inversion 11` asks for 1.98 um2). The two add to
4.62 mV expected, and the offset testbench gave 3.95 mV over 40 samples at tt.
