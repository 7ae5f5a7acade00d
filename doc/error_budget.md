# phekey error budget

A bit of phekey changes between two readings when its read threshold, referred to the middle node X, moves across the cell's equilibrium, or when the equilibrium itself moves across the threshold. About 0.045 % of the cells rest within each millivolt of VDD/2 at every temperature and supply point, so each millivolt that a cell's threshold moves between two readings changes about 0.045 % of the bits. This note sets every contributor against the delivered flips of the sample read through the array. Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout.

## 1. Flips

### 1.1 Contributors

The contributors to the flips are given in the next table, each referred to X. A span is the movement over 0 to 85 C and 1.62 to 1.98 V at one process corner, which changes bits. A fixed offset moves every reading of the cell alike, so it shifts the ones share but changes no bit.

| contributor | kind | figure, referred to X (mV) | source and run |
|---|---|---|---|
| equilibrium against VDD/2 (island balance, junctions) | span | net −0.91 fA into X at 85 C, under 1 mV | schematic, `python3 sizing/readpath.py --figure balance` |
| sampling gate's injection on XR | span | 6.0 to 8.1 (first sizing), 3.8 to 5.5 at the crossings | schematic, `--figure inject`, phekey read path, sections 4.2 and 6.1 |
| kick difference between X and XR | span | within 2.4 | schematic, `--figure read`, phekey read path, section 4.3 |
| row supply's droop against the reference row's | data | −8.0 to −12.0 with every input of the row at VSS, −0.9 to −3.5 with every input at VDD | schematic, `signoff sim signoff/phekey.toml read_timing`, phekey read timing |
| cell-to-replica offset (pull-up mismatch, injection, kick) | fixed | 15.8 to 24.4 one sigma | model bench's read decks, four pairs a sample |
| amplifier offset | fixed | 15.0 to 33.0 one sigma at the amplifier's input (14.1 to 21.1 from 64 amplifiers), divided by a read gain of 0.70 to 1.94 | model bench; schematic with the amplifier extracted, `--figure offset`, phekey read path, section 4.4 |
| noise of X | per reading | 2.3 to 7.8 one sigma from .noise, shot noise estimated at 2.4 to 4.0 | model bench, .noise without KLU |

The plan's budget gave 18 mV of span for about 1 % of flips. The injection's span and the droop difference alone exceed their shares of 1 and 4 mV, and both the fixed offsets and the noise are larger than the plan assumed. The droop difference depends on the data of the row, so it acts as a fixed offset for a given die, and the readout testbench's mixed pattern shows at most 3.5 mV of it.

### 1.2 Flips from each source

The flips of the same sample, counted three ways, are given in the next table. The settled flips count each settled node against VREF, the model counts its modelled dies, and the delivered flips are the bits read through the array at all seven points.

| corner | settled nodes against VREF (%) | model, cells alone (%) | model, read path (%) | model, read path and noise (%) | delivered through the array (%) |
|---|---|---|---|---|---|
| tt | 0, 0 | 0.34, 0.28 | 0.56, 0.86 | 1.07, 1.07 | 0.39, 0.39 |
| ss | 0, 0 | 0.50, 0.48 | 0.75, 1.22 | 1.18, 1.38 | not run |
| ff | 0, 0 | 0.31, 0.27 | 0.56, 0.92 | 1.09, 1.14 | not run |
| sf | 0, 0 | 0.32, 0.26 | 0.74, 1.34 | 1.19, 1.51 | 0.78, 1.56 |
| fs | 0.78, 0 | 0.43, 0.47 | 0.51, 0.82 | 0.97, 1.01 | 0.39, 0.78 |

The settled flips are from the CI run of commit ba9c6cf (sample bench, schematic). The model figures are from `signoff sim signoff/phekey.toml model --corner C` (model, parameters from schematic blocks with the amplifier and precharge extracted). The delivered flips are from `make sample-read` (schematic with the amplifier and precharge extracted), two fixed-seed samples a corner.

### 1.3 Delivered against settled

Reading through the array adds flips that the settled nodes do not show. In the six samples every delivered flip is a cell within 71 mV of VREF that keeps its settled side, nine of the eleven below VREF, where the cell-to-replica offset and the amplifier's offset decide the bit and move by a few millivolts between points. In sf sample 2 the amplifiers of three columns read 1 with BL 48 to 56 mV above BLR at 27 C and 0 at 85 C. The model, which draws the same offsets, predicts the same order of flips: 0.5 to 1.3 % without noise, against 0.39 to 1.56 % delivered. Noise adds about 0.3 to 0.5 % more on silicon, which no transistor transient shows.

## 2. Ones share

The ones share follows the mean of the fixed offsets. A mean offset of the threshold shifts the share by about 0.045 % per millivolt. The shares are given in the next table.

| source | ones share |
|---|---|
| settled nodes against VREF, every corner (CI run of commit ba9c6cf, schematic) | 0.520 |
| delivered bits at the corner's own point, sf, tt and fs (`make sample-read`, schematic) | 0.520 to 0.539 |
| model, at each corner's own point (model bench) | 0.485 to 0.537 |

The model draws only four cell-and-replica pairs a sample, so the mean of its read offset moves by about 20 mV between samples, which gives its spread of the ones share.

## 3. Readout margin

The margin of a read is the bitline difference at SAE for a cell 100 mV from VREF. It falls with the read gain, which is least at sf and fs where the inverter's pull-down or the pass gate's ceiling holds the bitlines, and with the cell-to-replica offset. The least margins are given in the next table.

| case | least margin for ±100 mV (mV) | source and run |
|---|---|---|
| tt, ss, sf, fs, ff | 46.4 at ss, 45.5 at sf, 34.4 at fs, more at tt and ff | schematic, readout testbench, CI run of commit ba9c6cf |
| fs, extracted column | 21.6 and 31.6 | extracted column, `signoff sim signoff/column.toml readout --corner fs` |
| passives crossings | 50.8 and 59.3 at ss_low_rc, 79.2 and 106.9 at ff_high_rc | schematic, `make crossing-passives` |

Every read of these runs is correct. The margin of the cells at VREF ± 20 mV is −46 to +27 mV with mismatch, so those cells are decided by the offsets, as section 1 counts them.

## 4. Settle time

The settle time at ss, 0 C, 1.62 V grows as τ times the start offset over the band that holds the slowest 5 % of the cells. Its contributors are given in the next table.

| contributor | figure at ss | source and run |
|---|---|---|
| leakage of one leaker, I_leak | 8.9 and 9.3 fA | model bench at ss (schematic cells) |
| C_X | 22.3 fF (19.7 fF from the cell deck) | model bench at ss; `--figure start` |
| relaxation time τ | 2.07 s | model bench at ss |
| start level against VREF, X released from VSS with VDD long up | −22.0 mV at ss, −73 mV at ss devices with low R and C | schematic, `--figure start`; `make crossing-passives` |
| t95 | 526 and 714 ms (schematic), 474 and 795 ms (extracted cell), 1154 and 1248 ms at the passives crossing | settle testbench; CI run of commit ba9c6cf; `make crossing-passives` |

The limit of 20 ms would need every cell to start within about a millivolt of its threshold, or about a hundred times the leaker's width, which would raise the flips about tenfold (phekey design notes, section 2.1). The row stays unmet with its best figure.
