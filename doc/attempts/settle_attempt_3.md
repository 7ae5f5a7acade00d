# Settle attempt 3: start level near VREF with wide leakers

This is the record of the third of three attempts on the settle row (t95 at most 20 ms at ss, 0 C, 1.62 V). The analysis of the row is in the phekey design notes, section 2.1.

## 1. Change

The cell of attempt 2 with both leakers 4 um wide. The wide leakers' junctions change the MIM divider, so the start level moved to −12 mV from VREF.

## 2. Run

`signoff sim signoff/phekey.toml settle --corner ss`, two fixed-seed samples of 256 cells, in a copy of the project with the changed cell (schematic). The settle deck holds every X at VSS, then raises VDDA with VDD long up.

## 3. Figures

t95 was 47 and 64 ms in the two samples.

The row stays unmet. t95 grows as C_X δ / √W, and one leaker gives only 4 to 10 fA at ss, 0 C at every length from 0.15 to 4 um. Scaled from attempt 2, 20 ms needs every cell within about 1 mV of its threshold at the start, or about a hundred times the leaker width, which would raise the flips about tenfold.
