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

RESULTS

## 4. Cells whose delivered bit changes

TRACE

## 5. Run cost

COST
