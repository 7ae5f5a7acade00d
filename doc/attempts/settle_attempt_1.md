# Settle attempt 1: wide leakers

This is the record of the first of three attempts on the settle row (t95 at most 20 ms at ss, 0 C, 1.62 V). The analysis of the row is in the phekey design notes, section 2.1.

## 1. Change

Both leakers of the cell were widened from 0.42 to 4 um, about ten times the leakage, at L = 0.5 um. The cell had no MIM, and X started from VSS.

## 2. Run

`signoff sim signoff/phekey.toml settle --corner ss`, two fixed-seed samples of 256 cells, in a copy of the project with the changed cell (schematic).

## 3. Figures

The figures of the run are given in the next table, against the same cell with 0.42 um leakers.

| cell | t95, two samples (ms) | ones share |
|---|---|---|
| leakers 0.42 um (reference) | 1729 and 2302 | |
| leakers 4 um (attempt 1) | 209 and 222 | 0.34 and 0.41 |

The row stays unmet. The wide leakers took the ones share of one sample below its limit of 0.40.
