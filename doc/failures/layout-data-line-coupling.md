# Wiring offset in the drawn sense amplifier

In the first complete slice, DL and DLB ran in Metal2 at x = 0.87 um and 4.73 um down to the input pair, 0.43 um from the StrongARM outputs (outdl, outdlb) that run beside them to the SR latch. The extracted netlist held 2.74 fF from outdl to DL, a path from the latch's output back to its own input.

Moving DL and DLB to Metal4 for that stretch cut this to 0.22 fF, but the extracted slice then decided wrongly with 50 mV on the pair. The data lines carry about 15 fF each, so 0.1 fF more from SAE to one of them is a kick of about 8 mV on that side when SAE rises. Every remaining difference of that size showed up. Stepping the input of benches/slice_sense.sp at tt, the extracted slice turned over near +8 mV while the schematic turned over near 0. The differences, and what we did about each:

| coupling to one side only | fix |
| --- | --- |
| SAE link in Metal4 at x = 1.72 um, beside DL | two mirrored links, in Metal5, with a VSS shield in Metal4 inside each data line |
| SAE links passing over the pair's gates | the tail moved above the pair, so the links stop at the tail |
| tail gate spine on the left, next to input A's gate pad | a spine on each side, and 1.4 um between the tail and the pair |
| xdl line longer than xdlb over the pair's tail rows | both run to the pair's lower pad |
| output equalizer drawn as outdl row over outdlb row, its gate bar beside outdl | drawn across the centre line, gate up the middle |
| keeper jumper of DL 0.55 um nearer the SAE line than that of DLB | a VDD line in Metal3 between them |

After these, with the sense amplifier's present sizes, the extracted slice turns over between +2 mV and +3 mV at tt and the schematic between 0 and +1 mV (same sweep, outside CI).
