# Latch-only mismatch runs did not add up

We first measured the latch's share of the offset by turning mismatch off on every
other device with the kit's instance switch (mm_ok=0) and running the offset testbench
with 40 samples. For the first-cut cell this gave 9.2 mV (12 samples, held inputs),
while the same cell with mismatch everywhere gave 3.0 mV (12 samples), which can't
be if the draws were the same. They are not: over seeds 1 to 40 the threshold
difference of the two latch NMOS is 6.2 mV (sigma) with mm_ok=0 elsewhere and 3.7 mV
with mismatch everywhere, because the switched-off devices change which random numbers
the others draw. We now measure how much a threshold step on one latch device moves
the input-referred offset (nominal, 10 mV steps, `python -m sizing.sense_point`) and
take the pair's share from the A_VT fit. Only runs with mismatch on every device are
taken as offset figures.
