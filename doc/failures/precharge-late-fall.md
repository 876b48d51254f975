# A later precharge made the reset push worse

With the normal tap moved to stage 8 behind a 0.3 um NAND, the read bench gave
49.3 mV of line over VDD at ff_hot against the 50 mV limit. The highest level
was on the low data line about 0.56 ns after CLK fell, while the sense
amplifier's resets were still pushing charge out of the pair and precharge was
coming on. We tried to turn the precharge on later, so that the reset would
first refill the low line from below VDD: PRE_N fell through a NAND of clkn and
clkn delayed by two long-channel inverters.

Read bench, extracted slice, `signoff sim signoff/sram32x8.toml read --corner C`,
on copies of the tree kept outside the repository:

| delay inverters | line over VDD, tt (mV) | line over VDD, ff_hot (mV) | read energy, tt (pJ) |
| --- | --- | --- | --- |
| none (0.4 um PRE_N NMOS) | 36.9 | 49.3 | 2.478 |
| L = 0.5 um | 36.7 | 63.0 | 2.493 |
| L = 1.0 um | 50.9 | 234.2 | 2.502 |

The cause is that the push is not only a refill. Once the low line has come
back near VDD, the charge still leaving the pair has nowhere to go but above
it, and without the pull-ups on there is nothing to hold it. At ff_hot the
resets are fastest, so the later the precharge, the higher the line.

We dropped the delayed fall and went the other way: a wider PRE_N driver NMOS
turns the precharge on sooner (doc/sense_amp.md, Reset).
