# phekey sample read through the array

The sample read takes the settled 256-cell sample of the sample testbench through the array's own read path at every temperature and supply point: row drivers, cell inverters, pass gates, bitlines, replicas, precharges and sense amplifiers, with the read timing of the sequencer. It gives the bits that the macro delivers, where the flips row in CI takes each settled node against VREF. It runs outside CI, through the configuration runs/sample_read.toml, which includes signoff/phekey.toml and adds the bench sample_read.

```
make sample-read SAMPLE_READ_CORNER=sf
```

Every figure here is from schematic simulation in ngspice 45 with the kit's combined SKY130 models and the wire estimates of the netlists, with the precharge and the sense amplifier extracted by Magic (C only), as phekey.toml simulates them. Each figure names the run that made it.

## 1. Testbench

One run of the bench is one fixed-seed mismatch sample at one corner. It runs two decks in its run folder, both on the header and netlist that signoff gives it.

1. The sample testbench's own deck (benches/sample.sp with benches/cells256.spice) settles the loose sample. At each point it solves I0 with X held at VDD/2 and each cell's settled node, as in CI.
2. The read deck (benches/sample_read.sp) holds the whole 16 x 16 array and its periphery from design/array.spice. It runs once for each point, each in its own ngspice process with one thread, with the run's header edited for the point's temperature and supply. The seed and the netlist are the same in every process, so every point reads the same die.

The loose cell xg<g>.x<c> gives its settled level to the array cell of column g, row c. The array's own leakers do not set X in the read. Each X is held through 1 uS at its settled level in the operating point and released 15 ns before READ rises for its row, so every cell takes its own power-up kick as in the product, and the transient is only the 730 ns read of the 16 rows. The loose sample's mismatch therefore sets each settled level, and the array's mismatch sets the read path's offsets (inverters, pass gates, replicas and amplifiers). The holds are written by benches/sample_read_generate.py.

The controls are those of the sequencer's read (benches/read_rows.spice): 1.8 V steps into 100 ohm with 0.1 ns edges, then kit buffers on VDD, at 50 MHz, with EN_ARRAY high from the start and EN_READ rising at 10 ns. VREF comes from mid-supply through 1 kohm with 1 pF. Q is taken at the rising edge that loads the shift register (110 + 40 r ns for row r), and BL, BLR and the row supply where SAE crosses mid-supply.

The seven points are given in the next table, in the order of the sample testbench. Point 0 is the reference that flips are counted against.

| point | temperature (C) | VDD (V) |
|---|---|---|
| 0 | 27 | 1.80 |
| 1 | 0 | 1.62 |
| 2 | 0 | 1.80 |
| 3 | 0 | 1.98 |
| 4 | 85 | 1.62 |
| 5 | 85 | 1.80 |
| 6 | 85 | 1.98 |

Each read prints the threshold shifts (delvto) of 32 read-path devices, each column's replica pull-up and one pass gate, and the run fails unless they are equal at every point. A short run of points 0 and 4 (fs, seed 1, two rows) gave the same 32 values in both processes.

## 2. Figures

benches/sample_read_post.py turns the records into the figures of the next table and writes each cell that changed to trace.txt in the run folder. A point whose read did not finish, a measure that found nothing, a Q between 10 and 90 % of VDD or draws that differ between points fail the run, and no figure is printed.

| figure | meaning |
|---|---|
| delivered_flips, delivered_flips_pct | cells whose delivered bit differs from the reading at 27 C, 1.8 V at any point (count and % of 256) |
| settled_flips, settled_flips_pct | cells whose settled node lies on the other side of VREF than at 27 C, 1.8 V at any point |
| ones_share | share of ones among the delivered bits at the corner's own point |
| against_settled | delivered bits that differ from their settled side (X against VREF), summed over the seven points |
| against_settled_least_mv | least abs(X - VREF) of such a bit |
| least_bitline_gap_mv | least abs(BL - BLR) at SAE over all reads |
| sign_errors, bits_against_sign | settled nodes against the sign of I0 at every point, and delivered bits against it at the own point |
| delivered_flips_pN, settled_flips_pN, ones_share_pN, against_settled_pN | the same at point N |

## 3. Results

The runs are `signoff sim runs/sample_read.toml sample_read --corner C --samples 2 -j 2 -D read_jobs=6 -D read_slots=build/sample_read/slots --out build/sample_read/C` for C = sf, tt and fs, two fixed-seed samples each (seeds 1 and 2), which is `make sample-read` with a shared slot folder. The three corners shared six ngspice processes. At sf both samples ran with a first post that refused bitline values a few mV below VSS (section 6), so signoff printed no figures for them, and their figures come from `python3 benches/sample_read_post.py` run on each run's records. At tt and fs the figures are signoff's own. Two ss runs were queued behind them and ended with their driver before any point had been read, so ss and ff have not been read through the array.

The figures of every sample are given in the next table. Flips are counted against the delivered reading at 27 C, 1.8 V of the same sample, over all seven points.

| corner, sample | delivered flips (bits, %) | settled flips (bits, %) | ones share, own point | ones share, 27 C 1.8 V | bits against settled side, 27 C 1.8 V | same, all points | least abs(X - VREF) of such a bit (mV) | sign errors | least abs(BL - BLR) at SAE (mV) |
|---|---|---|---|---|---|---|---|---|---|
| sf sample 1 | 2, 0.78 | 0, 0.00 | 0.523 | 0.527 | 2 | 13 | 12.2 | 0 | 0.12 |
| sf sample 2 | 4, 1.56 | 0, 0.00 | 0.539 | 0.555 | 9 | 50 | 7.2 | 0 | 0.26 |
| tt sample 1 | 1, 0.39 | 0, 0.00 | 0.523 | 0.523 | 1 | 10 | 5.7 | 0 | 1.99 |
| tt sample 2 | 1, 0.39 | 0, 0.00 | 0.527 | 0.527 | 2 | 16 | 7.2 | 0 | 0.37 |
| fs sample 1 | 1, 0.39 | 2, 0.78 | 0.520 | 0.516 | 1 | 12 | 0.3 | 0 | 0.43 |
| fs sample 2 | 2, 0.78 | 0, 0.00 | 0.520 | 0.520 | 2 | 16 | 7.9 | 0 | 0.77 |

The settled side of a node changed only in fs sample 1, where cells (8, 6) and (11, 2) rest 0.3 and 2.4 mV below VREF at 27 C, 1.8 V and 4.6 to 6.0 mV above it at the other six points. The settled flips equal those of the CI run in the README, section 1 (0.78 % in fs sample 1, 0 elsewhere), because the loose sample is the same deck with the same seeds. The settled ones share is 0.520 at every corner's own point in both samples. The delivered flips of each point against 27 C, 1.8 V are given in the next table.

| corner, sample | point 1 | point 2 | point 3 | point 4 | point 5 | point 6 |
|---|---|---|---|---|---|---|
| sf sample 1 | 0 | 1 | 1 | 1 | 1 | 1 |
| sf sample 2 | 1 | 0 | 0 | 4 | 4 | 4 |
| tt sample 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| tt sample 2 | 0 | 1 | 1 | 0 | 0 | 0 |
| fs sample 1 | 0 | 1 | 1 | 1 | 1 | 1 |
| fs sample 2 | 1 | 2 | 2 | 0 | 1 | 2 |

The ones share of the delivered bits at each point is given in the next table.

| corner, sample | point 0 | point 1 | point 2 | point 3 | point 4 | point 5 | point 6 |
|---|---|---|---|---|---|---|---|
| sf sample 1 | 0.527 | 0.527 | 0.531 | 0.531 | 0.523 | 0.523 | 0.523 |
| sf sample 2 | 0.555 | 0.551 | 0.555 | 0.555 | 0.539 | 0.539 | 0.539 |
| tt sample 1 | 0.523 | 0.520 | 0.523 | 0.523 | 0.520 | 0.520 | 0.523 |
| tt sample 2 | 0.527 | 0.527 | 0.531 | 0.531 | 0.527 | 0.527 | 0.527 |
| fs sample 1 | 0.516 | 0.516 | 0.520 | 0.520 | 0.520 | 0.520 | 0.520 |
| fs sample 2 | 0.520 | 0.523 | 0.527 | 0.527 | 0.520 | 0.523 | 0.527 |

The number of delivered bits that differ from their cell's settled side at each point is given in the next table.

| corner, sample | point 0 | point 1 | point 2 | point 3 | point 4 | point 5 | point 6 |
|---|---|---|---|---|---|---|---|
| sf sample 1 | 2 | 2 | 3 | 3 | 1 | 1 | 1 |
| sf sample 2 | 9 | 8 | 9 | 9 | 5 | 5 | 5 |
| tt sample 1 | 1 | 2 | 1 | 1 | 2 | 2 | 1 |
| tt sample 2 | 2 | 2 | 3 | 3 | 2 | 2 | 2 |
| fs sample 1 | 1 | 1 | 2 | 2 | 2 | 2 | 2 |
| fs sample 2 | 2 | 3 | 2 | 2 | 2 | 3 | 2 |

## 4. Cells whose delivered bit changes

No sample changes more than 3 % of its delivered bits. The delivered flips are 0.39 to 1.56 % against the specification's 3 %, and the settled flips 0 to 0.78 %. Every cell whose delivered bit changes rests within 71 mV of VREF and keeps its settled side at every point, so each of these flips comes from the read path. The cells are given in the next table, with BL - BLR at SAE, where a positive value means that the cell's pull-up charged BL more than the replica charged BLR, which reads as 0 without offsets.

| corner, sample | column | row | X - VREF at 27 C, 1.8 V (mV) | bit at 27 C, 1.8 V | points where it differs | BL - BLR at 27 C, 1.8 V (mV) | BL - BLR where it differs (mV) |
|---|---|---|---|---|---|---|---|
| sf sample 1 | 5 | 2 | -31.6 | 1 | 4, 5, 6 | +19.8 | +20.2 to +26.7 |
| sf sample 1 | 12 | 4 | -27.3 | 0 | 2, 3 | +22.0 | +19.3 to +21.3 |
| sf sample 2 | 0 | 7 | -18.7 | 1 | 1, 4, 5, 6 | +55.6 | +58.6 to +75.2 |
| sf sample 2 | 2 | 10 | -70.3 | 1 | 4, 5, 6 | +47.7 | +57.0 to +59.4 |
| sf sample 2 | 12 | 13 | -24.6 | 1 | 4, 5, 6 | +13.4 | +19.3 to +20.2 |
| sf sample 2 | 14 | 13 | -30.4 | 1 | 4, 5, 6 | +50.3 | +62.7 to +68.4 |
| tt sample 1 | 11 | 2 | +4.9 | 1 | 1, 4, 5 | +7.6 | +2.9 to +10.0 |
| tt sample 2 | 3 | 7 | -17.4 | 0 | 2, 3 | +30.1 | +27.0 to +28.0 |
| fs sample 1 | 1 | 13 | -19.3 | 0 | 2, 3, 4, 5, 6 | +11.5 | -7.7 to +8.9 |
| fs sample 2 | 4 | 5 | -17.4 | 0 | 1, 2, 3, 5, 6 | +3.1 | -8.8 to +0.8 |
| fs sample 2 | 10 | 9 | +33.9 | 0 | 2, 3, 6 | +17.2 | +1.9 to +11.4 |

Nine of the eleven cells rest below VREF, and five of them, all at sf, are read as 1 at 27 C, 1.8 V. The bits against their settled side lean the same way: in sf sample 2 nine cells 7.8 to 70.3 mV below VREF are read as 1 at 27 C, 1.8 V, so the delivered ones share there (0.555) lies above the settled one (0.520). In sf sample 2 the amplifiers of columns 0, 2 and 14 read 1 with BL 47.7 to 55.6 mV above BLR at 27 C, 1.8 V, and 0 at 85 C with BL 57.0 to 75.2 mV above BLR. These columns therefore decide tens of mV of BL - BLR away from zero, and the flipped cell's BL - BLR grows by 3 to 20 mV from 27 to 85 C across that point. At sf every flip at 85 C appears at 1.62, 1.8 and 1.98 V alike, so temperature, not supply, moves these reads. At tt and fs the flipped cells lie within 20 mV of VREF (except fs sample 2, column 10, row 9 at +33.9 mV), with BL - BLR within 31 mV of zero.

BL - BLR is taken where SAE crosses mid-supply, just after the word lines close, and the amplifier's own offset and its kickback are not taken apart here. The cell-to-replica pull-up mismatch and the amplifier offset stand in signoff/pending as unmet block budgets (read_margins, amplifier_offset).

## 5. Run cost

A sample's settling deck took 146 to 172 s. Each read took 644 to 797 s of CPU time at tt and fs (from the processes' CPU time, sampled every 20 s) and 2.02 GB, 11 to 13 minutes of wall time with one thread. At sf the reads shared the machine with other simulations, eleven processes on eight cores, and took 1060 to 1331 s of wall time. Their CPU time was not logged. A sample therefore costs about 1.4 to 1.5 CPU hours. The three corners took about 1 h 50 min of wall time on six shared processes, with tt and fs restarted once.

## 6. Failures met while building the testbench

A command bench takes no post script in signoff, so benches/sample_read.py calls the post itself and prints its figures. The first post took a negative bitline or Q as the measure's sentinel and failed every run at sf, where BL was 5.5 mV below VSS at SAE. Only the sentinel's exact value (-1) now marks a missing measure, and Q must lie within 10 % of a rail.
