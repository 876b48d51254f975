# SAE shorted to VSS in the first slice layout

The first complete column slice passed the kit's DRC, but LVS in `signoff run signoff/column_slice.toml` reported that the ports SAE and VSS were shorted. The tail device's gate pad dropped to its SAE line on a Metal2 stub at x = 1.83 um, and the tail's VSS rows were collected on a Metal2 line at x = 1.72 um. The two overlapped, so they merged into one shape and no spacing rule could see them.

We moved the tail's VSS collectors to the x = 2.25 um and 3.35 um tracks, which the xdl and xdlb lines leave free below the input pair, and lowered the tail by 0.1 um so the collinear lines keep 0.25 um apart. LVS then matched. Every Metal2 track of the slice is now assigned by name in layout/column_slice.py, so two nets can only share a track in different bands.
