# Wider data-line pull-ups broke the slice's DRC twice

The data-line pull-ups went from 0.15 um to 2 um to hold the data lines at
VDD against the sense amplifier's reset (doc/sense_amp.md). Drawn as one finger
on each side of the equalizer in the symmetric slice, the stack grew wider than
the gap between PRE_N's spines, and `signoff run signoff/column_slice.toml`
reported V1.c1, Gat.b and Cnt.b violations where its contacts met the spines.
Folding each pull-up into three 0.7 um fingers (2.1 um) between VDD and
data-line rows kept the stack narrow.

Folded, the stack's spines stood 0.16 um from the bitline precharges' spines
and their bare-poly twins, and PRE_N's 0.13 um bar between them left a notch at
each end of every spine: 14 Gat.b violations (0.18 um) in the same run. Drawing
the bar as tall as the spines' pads (0.3 um) fills the notches, with the same
net on both sides, and the run then ended SIGNOFF PASS with its planted fault
caught.
