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

## Sizing of the sense amplifier

The design sigma is 5.0 mV for the whole sense amplifier, below the
specification's 6 mV because a sigma of 40 samples scatters by about 11%. The
tail (3/0.13 um) carries 0.98 mA at tt with 0.4 V across it, so each pair device
starts its evaluation near i_f = 45 with the specific current of a 16/0.25 um
device. There the fit gives 2.56 mV for 4 um2 a device. The offset bench put the
latch's share at about 3.8 mV, so the fit asks for at least 2.5 um2 a device
(`--sigma-mv 3.25 --inversion 45`), and we use 4 um2 (W = 16 um, L = 0.25 um) to
keep margin against the sample scatter. We took L = 0.25 um over 0.5 um because
the fit shows no length penalty and the wider device has a higher gm/ID at the
same current. A first sizing with 3 um2 at L = 0.5 um and 0.36 um2 latch devices
gave 7.8 mV on the offset bench.

| bench | corner | result |
| --- | --- | --- |
| offset, 40 samples | tt | sigma 4.57 mV, mean +0.06 mV, 6.3 s of CPU a sample |

The pair was later narrowed to 12/0.25 um (3 um2 a device, still above the
2.5 um2 that the fit asks for) to save read energy, which moved the offset
sigma to 4.99 mV over 40 samples at tt (doc/energy.md). The sense amplifier's
comments give the present sizes.
