# Input-pair dummies loaded only one side of the StrongARM

The first common-centroid row of the input pair was A B B A with one finger for each letter, which puts A's drain (xdl) on both ends of the diffusion. The dummy fingers beyond the ends therefore sat on xdl. Signoff's LVS drops shorted dummies, so it matched, but the extracted netlist still carried both dummies (w = 3u, l = 0.25u) with every terminal on xsa_xdl. That is about two gate areas of capacitance and two extra junctions on xdl and none on xdlb, a systematic imbalance that the offset bench on the extracted slice would have read as offset.

We changed the row to A A B B B B A A: each device is split into two halves, and each half is two fingers around its own drain row. Both ends of the row are now tail rows, so the dummies load only the common-mode tail node, and xdl and xdlb each have two drain rows. The A and B centroids still coincide.
