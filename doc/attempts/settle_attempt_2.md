# Settle attempt 2: start level near VREF

This is the record of the second of three attempts on the settle row (t95 at most 20 ms at ss, 0 C, 1.62 V). The analysis of the row is in the phekey design notes, section 2.1.

## 1. Change

A MIM from X to VDDA and one from X to VSS place X within 16 mV of VREF at enable, with both leakers 0.42 um wide. This is the cell of revision 2 as it stood while the read path was being sized.

## 2. Run

`signoff sim signoff/phekey.toml settle --corner ss`, two fixed-seed samples of 256 cells (schematic). The settle deck of revision 2 holds every X at VSS, then raises VDDA with VDD long up, and takes the final bit against VREF.

## 3. Figures

The figures of the run are given in the next table.

| figure | sample 1 | sample 2 |
|---|---|---|
| t95 (ms) | 229 | 204 |
| start offset against VREF (mV) | 11.6 | 11.4 |
| median of the 10 % band (s) | 2.86 | 2.84 |

The row stays unmet. With a start within δ of the threshold, t95 is about τ δ / a, so 20 ms would need a start offset near 1 mV on every cell, below the spread of the divider over the corners.
