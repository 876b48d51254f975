# Model differential from the ramp capacitance

The first cut of the model built the differential at SAE from the cell current with both bitlines at VDD (18.3 uA), the capacitance of BL0 and DL under a known current (40.6 fF, slope of the discharged line alone) and the wordline's turn-on lag from the far cell's charge (79 ps). At tt it gave 179 mV in normal mode against 141.5 to 145.3 mV on the transistors, and its margin-mode differential missed the transistors' by 38% (model bench, tt, extracted slice). Access still agreed within 0.2%, because the sense delay changes little between 140 and 180 mV.

Cause: three effects that a single discharged line does not show. The data line follows its bitline through the mux about 65 ps late. The cell of the unselected column on the same row discharges its own bitline, which couples into the data line on that side, and with the checkerboard that is the line that should stay high, so it sags during the window. And PRE_N's rising edge couples unequally into DL and DLB in the extracted slice, so the data lines start each read 3.4 mV (column 0 selected) or 3.8 mV (column 1) apart, always of the same sign for a given column.

Fix: a column deck (four extracted slices with both columns of 16 cells, the far row's wordline and PRE_N copied from the path deck's waveforms) measures the differential at the normal and margin windows. t0 is where the line through the two points starts, after the start-up differential is taken off, and each side's capacitance is the cell current over the slope once the unselected column's pull (1/809 fF of its current, from a known current into the unselected bitline) is added back. The start-up differential of each column and the unselected column's pull are model parameters. The model then agrees with the transistors within 4.3% in normal mode and 3.9% in margin mode at tt.
