# Narrow output equalizer broke Metal1 spacing

When the output equalizer was narrowed to 0.15/0.3 um, layout/column_slice.py drew
its Activ only as tall as a contact row (0.3 um), so the contacts' Metal1 moved up
to within 0.11 um of the gate pad's Metal1, and `signoff run
signoff/column_slice.toml` reported four M1.b violations (0.18 um) at the
equalizer. Keeping the drawn device 0.5 um tall, with the channel notched to its
width between the contact pads, cleared them. That equalizer was later returned
to 0.5/0.13 um (failure note Slow resets failed the offset testbench), so the
script draws it as before.
