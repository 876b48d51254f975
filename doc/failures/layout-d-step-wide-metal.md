# D's step to the inverter beside a wide VDD rail

To keep D's Metal3 step away from the upper keeper jumper (DLB), we moved it up to 0.21 um under the VDD rail of the keeper band. The kit's DRC passed, but `make layout` stopped on our own rule check:

```
M3.e: Metal3 space under 0.24 um beside a line wider than 0.39 um at 3.125,39.57
```

The rails are 0.4 um wide, so the space beside them is 0.24 um over any run above 1 um, and the step's pad runs 1 um along the rail. The step now keeps 0.24 um from the rail. It is still 0.58 um from the jumper, against 0.25 um before, and D's coupling to DLB in the extracted slice dropped from 0.93 fF to 0.81 fF (0.70 fF to DL).
