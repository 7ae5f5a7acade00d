# phekey read path

The read path of revision 2 compares each cell with a replica of itself. Every column holds 16 puc_cell on its bitline BL and one ref_cell on its reference bitline BLR. The ref_cell is a copy of puc_cell whose middle node XR is sampled from VREF while SMP is high. SMP falls half a cycle before the read, the row supply VDDR[r] and the reference supply VDDRF rise at the next rising edge, and X and XR take the same power-up kick. Both bitlines are held at VSS by their precharges until GD, about 1.5 ns after that edge. The word lines WL[r] and WLR then open for about 2 ns, and each inverter's pull-up charges its bitline through an NMOS pass gate. A cell whose X lies above XR pulls more weakly than the replica, so BL stays below BLR. SAE fires as the word lines close, and a PMOS-input StrongARM sense amplifier sets Q = 1 when BL < BLR. A set-reset latch holds Q until the next evaluation, and the sequencer loads it at the rising edge that ends the cycle.

Every figure in this note is from schematic simulation in ngspice 45 with the kit's combined SKY130 models and the wire estimates of section 3. Nothing here is from an extracted layout, except the precharge and sense amplifier in the runs of the readout testbench (sections 5 and 6.3), which signoff simulates as extracted. Each figure names the run that made it. The block figures come from `python3 sizing/readpath.py --figure NAME`, which writes its decks, logs and a CSV table to build/readpath/.

## 1. Blocks

The blocks and their ports are listed in the next table, each port list in subcircuit order.

| block | ports | function |
|---|---|---|
| puc_cell | VDD VDDA VDDR VSS WL BL | leaker pair, island junction, start-level MIM pair on X, read inverter on VDDR, NMOS pass gate to BL |
| ref_cell | VDD VDDA VDDR VSS WL SMP SMPB VREF BL | puc_cell's devices in the same order, with a transmission gate from VREF to XR while SMP is high |
| precharge | VSS BL PCH | NMOS from BL to VSS while PCH is high |
| sense_amp | VDD VSS IDLE SAE INP INN Q | PMOS-input StrongARM, evaluating while SAE is high, NAND set-reset latch, Q = 1 when INP < INN, Q held low by an NMOS while IDLE is high |
| column | VDD VDDA VDDP IDLE VDDR0..VDDR15 VDDRF VSS WL0..WL15 WLR PCH SAE SMP SMPB VREF Q | 16 puc_cell on BL, one ref_cell and 15 dummy pass gates on BLR, a precharge on each bitline, sense_amp on VDDP (netlist level) |

## 2. Devices

The main device sizes are given in the next table. The reason for each size is given beside the device in its netlist.

| block | device | W / L (um) |
|---|---|---|
| puc_cell | MIM from X to VDDA, cap_mim_m3_1 | 1.1 / 3.22 |
| puc_cell | MIM from X to VSS, cap_mim_m3_1 | 1.0 / 1.0 |
| puc_cell | inverter pull-up, pfet_01v8_lvt | 0.42 / 0.42 |
| puc_cell | inverter pull-down, nfet_01v8 | 0.42 / 0.15 |
| puc_cell | pull-down current limit, nfet_01v8, gate on VDD | 0.42 / 4.0 |
| puc_cell | pass gate, nfet_01v8_lvt | 0.42 / 0.15 |
| ref_cell | sampling gate, nfet_01v8 and pfet_01v8_lvt | 0.42 / 0.15 and 0.42 / 0.35 |
| column | BLR dummy pass gates, nfet_01v8_lvt, gate on VSS | 15 x 0.42 / 0.15 |
| precharge | nfet_01v8 | 0.42 / 0.15 |
| sense_amp | tail, pfet_01v8 | 4.0 / 0.15 |
| sense_amp | input pair, pfet_01v8_lvt | 4.0 / 0.5 |
| sense_amp | latch pfets, pfet_01v8_lvt | 2.0 / 0.7 |
| sense_amp | latch nfets, nfet_01v8 | 1.5 / 0.5 |
| sense_amp | reset nfets, IDLE clamp | 0.42 / 0.15 |

The cell inverter's pull-down runs through a long nfet whose gate sits on VDD. It holds the crowbar current with X at VREF to about 3 uA at tt without adding gate area to X, where every 0.1 fF moves the start level by about 8 mV. The pass gate is an lvt device, because a 01v8 pass gate held BL near 0.65 V at fs, 85 C, 1.62 V and squeezed the difference between cells at VREF ± 20 mV to 10 mV.

## 3. Loads

BL and BLR run side by side over 16 cell pitches of about 6 um. Each carries an estimated 19 fF of wire to VSS, and 5 fF couple one to the other. With 16 pass-gate drains, the precharge drain and the amplifier's input gate each bitline holds about 45 fF. BLR carries 15 dummy pass gates, gate and cell side on VSS, so that both bitlines see the same drains and the same leakage.

The readout testbench loads every shared net with the other 15 columns, built by benches/make_readout.py from the device lines of the drawn blocks, each 15 wide. Each row's VDDR carries 15 copies of the cell inverter with the input at VDD/2, where it draws its largest current, and each WL carries 15 pass gates into one lumped bitline of 15 x 35 fF with 15 precharges. VDDRF, WLR, SMP, SMPB and VREF carry 15 copies of the replica's inverter, pass gate and sampling gate, with 15 x 19.1 fF on the lumped XR node. SAE carries 15 copies of the amplifier's enable inverter. Each row, control and supply wire is estimated at 26 fF across 16 column pitches of about 8 um. VREF comes from a mid-supply source through 1 kohm with 1 pF to VSS.

## 4. Block figures

### 4.1 Cell

The start level is X 50 ns after VDDA has ramped from VSS to VDD in 1 us, with X released from VSS before the ramp, against VDD/2. C_X is the total capacitance of X, taken from the slope of X with 1 nA into it after the ramp. The crowbar current is the supply current of one cell inverter with X held at VDD/2. The figures at each corner are given in the next table (run `--figure start --figure crowbar`).

| figure | tt 27 C 1.8 V | ss 0 C 1.62 V | ff 85 C 1.98 V | sf 85 C 1.62 V | fs 85 C 1.62 V | bound |
|---|---|---|---|---|---|---|
| start level of X against VDD/2 (mV) | +1.7 | −22.0 | +32.0 | +33.0 | −35.4 | ±30 |
| C_X (fF) | 19.1 | 19.7 | 18.5 | 18.3 | 20.1 | 8 |
| inverter current, X at VDD/2 (uA) | 3.10 | 0.83 | 5.88 | 2.94 | 0.92 | 4 at tt |

The island junction carries the drawn island's area and perimeter (2.8067 um2 and 6.96 um), and the deep n-well junction to the substrate carries each cell's share of the column's deep n-well (30.744 um2 and 9.261 um). X to the fixed rails then carries about 3.6 fF of devices at tt before any MIM, about 2.6 fF of it island junction, against 0.3 fF from X to VDDA. The drawn cell adds 3.0 fF of wiring to the fixed rails and 0.7 fF to VDDA, which the cell's netlist carries as wire estimates. The rules allow no MIM smaller than 1 x 1 um, so a pair of MIMs that balances the divider gives about 19 fF at tt. The island junction's capacitance changes by about a factor of two between sf and fs, which sets the spread of the start level over the corners, now about 70 mV. The VDDA MIM of 1.1 x 3.22 um places the start level of the extracted cell at VDD/2 at tt. Without the VSS MIM, a VDDA MIM that centres tt gives about 14 fF but a spread of about 105 mV. Before the wiring was counted, with a VDDA MIM of 1 x 2.5 um, the spread was 100 mV, and a single MIM from X to VDDA (1 x 1 um) gave 150 mV.

The island's reverse current flows into X and is taken out again by a lower leaker whose drain is 0.17 um longer than the upper one's. The first cut balanced 85 fA with 0.12 um, and the length is scaled to the drawn island's 121 fA. The balance run (`--figure balance --corner tt`) holds X of one cell at VDD/2 at 85 C with VDDA at VDD and the inverter unpowered, and takes the net current that the cell's own devices put into X. The results are given in the next table.

| figure at tt, 85 C, 1.8 V | value |
|---|---|
| island junction current into X (fA) | 121 |
| net current into X from the cell's devices (fA) | −0.91 |

### 4.2 Sampling gate

The injection is XR less VREF 3 ns after SMP falls, with VREF fed through 1 kohm and 1 pF and SMP and SMPB switching in 150 ps from 100 ohm. It was run at 0, 27 and 85 C and 1.62, 1.8 and 1.98 V at each process corner (run `--figure inject`). The next table gives the injection at each corner's own temperature and supply and its span over the nine points, made with the first sizing of revision 2 (section 4.3).

| figure | tt | ss | ff | sf | fs | bound |
|---|---|---|---|---|---|---|
| injection at the corner's point (mV) | −1.5 | −8.2 | +8.7 | −9.9 | +13.0 | 2 |
| span over temperature and supply (mV) | 7.7 | 6.9 | 7.9 | 6.0 | 8.1 | 1 |

The nfet's and pfet's channel charges cancel only where their thresholds are alike, so the injection follows the process corner and moves by about 7 mV over 0 to 85 C. Half-length dummies of each switch on the opposite edge cut the move to 2.2 mV at tt, but their channels added 2.5 fF to XR, and X then took 10 mV more kick than XR. Without the dummies XR takes the kick of X within 2.4 mV at every corner (section 4.3).

### 4.3 Bitline difference

Four columns are read at once, with cell 0 of each held at VREF − 100, − 20, + 20 and + 100 mV until 5 ns after SMP falls and then released. The replicas sample VREF through the sampling gates, the supplies rise 10 ns later and the word lines open 1.5 ns after that for 2 ns, all from ideal sources with 100 ps edges. BL − BLR is taken where SAE crosses half supply, and the kick is the move of X and of XR from before the supplies rise to the word lines' opening, for the cell at VREF + 20 mV. The figures are given in the next table (run `--figure read`). They were made with the first sizing of revision 2, a pull-up of 0.42 / 0.35 um and an island of 1.69 um2, and were not repeated after the changes of section 4.1 and section 5.

| figure | tt | ss | ff | sf | fs | bound |
|---|---|---|---|---|---|---|
| BL − BLR, X = VREF − 100 mV (mV) | +202 | +118 | +171 | +138 | +50 | at least +50 |
| BL − BLR, X = VREF − 20 mV (mV) | +34.6 | +13.8 | +57.5 | +12.7 | +19.3 | at least +15 |
| BL − BLR, X = VREF + 20 mV (mV) | −46.8 | −36.3 | −31.4 | −42.8 | −7.1 | at most −15 |
| BL − BLR, X = VREF + 100 mV (mV) | −197 | −138 | −210 | −125 | −106 | at most −50 |
| Q of the four cells, −100 to +100 mV | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 |
| BLR at SAE (V) | 0.671 | 0.338 | 1.083 | 0.345 | 0.742 | |
| pass gate ceiling, VDD − Vtn (V) | 1.168 | 0.904 | 1.463 | 1.145 | 0.947 | at least BLR + 0.1 |
| kick of X and of XR (mV) | 52.5, 52.1 | 29.4, 30.1 | 86.7, 84.3 | 38.7, 39.9 | 67.7, 65.5 | |

The differences are not symmetric about VREF, because the sampling gate leaves XR off VREF by its injection (section 4.2), and the read gain of 1.25 to 2.2 mV of bitline per mV of X (0.7 at fs) carries that offset to the bitlines. The cells at VREF − 20 mV miss 15 mV at ss and sf, where the injection pulls XR down by 8 to 10 mV. At fs the replica's bitline reaches 0.74 V against a ceiling of 0.95 V, the two bitlines converge at the ceiling, and the cells at VREF − 100 and + 20 mV miss their bounds.

### 4.4 Precharge and sense amplifier

The precharge returns a 40 fF bitline from 0.5 V. The resolve time runs from SAE at half supply to Q at half supply for 15 mV across the inputs, each a 35 fF bitline fed through 10 kohm. The figures are given in the next table (runs `--figure precharge` and `--figure resolve`).

| figure | tt | ss | ff | sf | fs | bound |
|---|---|---|---|---|---|---|
| precharge, 0.5 V to 5 mV (ns) | 0.49 | 0.65 | 0.44 | 0.54 | 0.73 | 20 |
| resolve, inputs at 0.05 V (ns) | 0.86 | 1.41 | 0.67 | 1.05 | 1.10 | 2 |
| resolve, inputs at 0.3 V (ns) | 0.83 | 1.35 | 0.65 | 1.02 | 1.07 | 2 |
| resolve, inputs at 0.5 V (ns) | 0.82 | 1.34 | 0.64 | 1.02 | 1.07 | 2 |

The input offset was measured with the kit's mismatch section of each corner (the `_mm` sections of the combined library, such as tt_mm, loaded by the sizing deck with seeds 2101 and 2102). Each run holds 32 amplifiers with INN at 0.25 V, steps INP from INN + 80 mV down to INN − 80 mV in 4 mV steps, one decision each 10 ns, and takes each amplifier's offset from the step at which its Q first rises (run `--figure offset`). The results are given in the next table, from 64 amplifiers a corner.

| figure | tt | ss | ff | sf | fs | bound |
|---|---|---|---|---|---|---|
| offset, mean (mV) | −2.4 | −1.9 | −3.4 | −3.9 | −1.7 | |
| offset, sigma (mV) | 16.8 | 18.2 | 21.1 | 18.8 | 14.1 | 10 |

The first amplifier had a 01v8 input pair of 2 x 0.5 um and 01v8 latch devices, and gave 14.5 mV of offset sigma at tt. A 4 x 0.5 um pair gave 13.1 mV, so the input pair was not the main source. With 01v8 latch pfets the latch loop had too little gain at ss, 0 C, 1.62 V and hung near 0.6 V, so the latch pfets are lvt. A 01v8 input pair of 4 x 0.5 um with lvt latch pfets gave 7.9 mV, but it turned off with its inputs near 1 V at ff and near 0.75 V at fs and decided those reads wrongly, and at ss it inverted its decision with both inputs at 0.5 V. The lvt input pair decides correctly at every corner over the bitline levels of the readout, and gives 16.8 mV at tt with either 4 or 6 um of width. Its large overdrive makes the pair's current mismatch count as much as its threshold mismatch.

## 5. Readout

The readout testbench (benches/readout.sp, written by benches/make_readout.py) reads one column at 50 MHz with the product's timing. The sequencer's outputs enter as 100-ohm sources behind kit buffers: EN_READ rises first, ROW[r], ROWREF and READ rise and fall on falling edges of CLK_READ, and ROWPWR[r] and ROWPWRREF rise and fall on rising edges, 0.3 ns after their edge. read_power, read_ctrl, 16 row drivers and the reference row driver are the periphery's own blocks, loaded as section 3 gives. A fixture of 1 mS holds X of the cell to be read at its level and lets it go 2 ns before READ rises, so X takes the row supply's kick as XR does. Each row is read in turn every two cycles, first with a pattern of levels at the rails, at VDD/2 ± 100 mV and at VDD/2 ± 20 mV, then with its complement. The testbench includes every subcircuit file it uses.

Its figures are listed in the next table.

| figure | meaning |
|---|---|
| bit_errors | reads of cells at the rails or at VDD/2 ± 100 mV whose Q differs from the side of X, plus reads that could not be measured |
| margin_100_mv | least BL − BLR at SAE, on the correct side, for cells at VDD/2 ± 100 mV |
| margin_20_mv | the same for cells at VDD/2 ± 20 mV |
| weak_errors | reads of cells at VDD/2 ± 20 mV whose Q differs from the side of X |
| blr_max_v, blr_headroom_mv | highest BLR at SAE, and the pass gate's ceiling less 0.1 V less that BLR |
| droop_vddr_mv, droop_vddrf_mv | VDD less the lowest row and reference supply while the word lines are open |
| droop_gap_mv | largest difference between the row supply and the reference supply at the same time |
| failures | reads whose measurements failed |

The pass gate's ceiling is taken from a copy of the pass gate with its gate and drain at the word line's high level and 100 nA out of its source. The results are given in the next table, each cell giving the two mismatch samples of `signoff sim signoff/phekey.toml readout --corner C`.

| figure | tt | ss | ff | sf | fs | bound |
|---|---|---|---|---|---|---|
| bit_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| margin_100_mv | 60.0, 120.7 | 46.4, 88.2 | 56.4, 113.6 | 45.5, 82.2 | 48.9, 34.4 | at least 50 |
| margin_20_mv | −37.3, +2.3 | −18.5, −22.4 | −46.3, −14.5 | −18.6, −11.3 | −17.5, −5.4 | at least 15 |
| weak_errors | 1, 0 | 1, 1 | 2, 0 | 1, 0 | 2, 0 | |
| blr_max_v | 0.506, 0.550 | 0.331, 0.341 | 0.738, 0.768 | 0.299, 0.337 | 0.733, 0.753 | |
| blr_headroom_mv | 507, 480 | 422, 430 | 562, 548 | 693, 671 | 66.2, 62.5 | at least 0 |
| droop_vddr_mv | 21.2, 21.2 | 13.6, 12.8 | 32.4, 32.2 | 16.5, 16.6 | 22.4, 22.0 | |
| droop_vddrf_mv | 18.5, 19.2 | 11.6, 12.2 | 29.1, 29.2 | 15.3, 15.8 | 19.7, 20.0 | |
| droop_gap_mv | 2.7, 2.2 | 1.9, 1.3 | 3.3, 3.5 | 1.5, 1.2 | 2.8, 2.7 | 4 |
| failures | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |

Each cell gives sample 1, then sample 2. The readout is error-free at every corner in both samples. The cells 100 mV from VDD/2 keep at least 34 mV, short of 50 mV at ss, sf and fs. At fs the replica still takes BLR to within 66 mV of the pass gate's ceiling less 0.1 V, and the two bitlines are compressed there. With mismatch the cells at VDD/2 ± 20 mV fall short of 15 mV at every corner and some read wrongly, because the mismatch between a cell's pull-up and its column's replica, referred to X, is of the same size as 20 mV.

The testbench uses ngspice's KLU solver and prints its analysis time at the end. Sample 1 at tt took 96.4 s with KLU, and the same deck with the default solver, run directly with ngspice on one thread, took 122.4 s and gave the same figures. On the first sizing at fs both samples also gave the same figures with either solver.

### 5.1 Pull-up length

The pull-up's length sets BLR at fs against the signal at ss and sf. The runs of the readout testbench at each length are listed in the next table, as the least margin_100_mv of the two samples with the bit errors of both.

| pull-up W / L (um) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0.42 / 0.35 | 69.5, 0 errors | 58.3, 0 errors | 61.9, 0 errors | 67.2, 0 errors | 0.3, 1 error |
| 0.42 / 0.42 | 60.0, 0 errors | 46.4, 0 errors | 56.4, 0 errors | 45.5, 0 errors | 34.4, 0 errors |

At 0.35 um the fs corner's BLR headroom was 8.8 to 12.2 mV, and at 0.42 um it is 62.5 to 66.2 mV. The 0.35 um row was made with the island of the first estimate, and the 0.42 um row with the drawn island and the VDDA MIM of 1 x 2.5 um.

## 6. Crossing runs

The block decks of the read path and the periphery and the readout and settle testbenches were run once, outside CI, at four crossings of the corners, with the sizes of sections 2 and 4.1 (VDDA MIM 1.1 x 3.22 um, wire estimates on X). The crossings are listed in the next table. The first two keep the passives of signoff's ss and ff corners (high R and C at ss, low at ff), and the last two swap them, so that slow devices meet small resistors and MIMs and fast devices large ones. `make -k crossing` repeats every run of this section.

| crossing | devices | resistors and capacitors | temperature | supply |
|---|---|---|---|---|
| ss_cold_high | ss | high | 0 C | 1.98 V |
| ff_hot_low | ff | low | 85 C | 1.62 V |
| ss_low_rc | ss | low | 0 C | 1.62 V |
| ff_high_rc | ff | high | 85 C | 1.98 V |

The readout and settle testbenches run the first two through signoff's `--at`, and the last two through runs/crossing.toml, a configuration outside signoff/ that includes signoff/phekey.toml and adds the two corners (`make crossing-passives`). CI runs neither.

### 6.1 Block decks

The block figures at the crossings are given in the next table, from `python3 sizing/readpath.py --figure F --corner C` (schematic with wire estimates, no mismatch except the offset). The balance figure is taken at 85 C at every crossing.

| figure | ss_cold_high | ff_hot_low | ss_low_rc | ff_high_rc | bound |
|---|---|---|---|---|---|
| start level of X against VDD/2 (mV) | +31.8 | −25.2 | −73.1 | +81.8 | ±30 |
| C_X (fF) | 22.5 | 16.1 | 17.3 | 21.3 | 8 |
| inverter current, X at VDD/2 (uA) | 3.24 | 2.78 | 0.83 | 5.88 | 4 at tt |
| net current into X at VDD/2, 85 C (fA) | −0.91 | −0.92 | −0.92 | −0.90 | |
| BL − BLR, X = VREF − 100 / − 20 mV (mV) | +177 / +26.2 | +184 / +39.5 | +99.5 / +14.2 | +241 / +52.9 | +50 / +15 |
| BL − BLR, X = VREF + 20 / + 100 mV (mV) | −42.7 / −138 | −28.5 / −149 | −32.6 / −99.6 | −37.3 / −201 | −15 / −50 |
| Q of the four cells | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 | 0 0 1 1 |
| BLR at SAE, ceiling (V) | 0.323, 1.245 | 0.552, 1.118 | 0.182, 0.904 | 0.842, 1.463 | BLR + 0.1 below ceiling |
| kick of X and of XR (mV) | 52.1, 52.9 | 78.1, 77.0 | 47.2, 48.8 | 77.4, 76.7 | |
| injection at the crossing's point (mV) | −3.7 | +5.0 | −5.7 | +4.8 | 2 |
| injection span, 0 to 85 C, 1.62 to 1.98 V (mV) | 3.8 | 5.5 | 4.8 | 4.3 | 1 |
| precharge, 0.5 V to 5 mV (ns) | 0.51 | 0.52 | 0.65 | 0.44 | 20 |
| resolve, inputs at 0.05 / 0.5 V (ns) | 0.86 / 0.81 | 0.88 / 0.85 | 1.41 / 1.34 | 0.67 / 0.64 | 2 |
| offset, mean and sigma (mV) | −2.5, 22.1 | −3.4, 17.0 | −1.9, 18.2 | −3.4, 21.1 | sigma 10 |

Every crossing decides the four cells correctly and keeps BLR well below the pass gate's ceiling. The same read deck at ss and ff with nominal passives gave +100.8, +15.0, −31.4 and −102.5 mV at ss and +239, +52.4, −36.1 and −195 mV at ff, so the cell at VREF − 20 mV at ss_low_rc misses 15 mV by 0.8 mV where the ss corner sits at the bound. The offset runs at the two passives crossings first stopped at a wall-clock limit of 300 s a deck that the sizing script then had. Without it (`python3 sizing/readpath.py --figure offset --corner ss_low_rc --corner ff_high_rc`, 15.5 CPU minutes) they gave −1.9 and 18.2 mV and −3.4 and 21.1 mV, the figures of the ss and ff corners in section 4.4 within 0.1 mV, because the amplifier's netlist holds no kit resistor or capacitor.

The start level misses its bound at the passives crossings by 43 and 52 mV. The MIMs follow the capacitor corner while the island junction and the gates on X follow the device corner, so swapping them moves the divider's ratio where matched corners leave it. The start level also follows the supply: at ss, 0 C it is −22.0 mV at 1.62 V (section 4.1) and +31.8 mV at 1.98 V.

### 6.2 Periphery

The periphery deck (`python3 sizing/periphery.py --corner C`) holds read_power, read_ctrl, the selected, reference and all-VSS row drivers with 16 cell inverters each, and the 14 idle row drivers. Its figures at the crossings are given in the next table (schematic).

| figure | ss_cold_high | ff_hot_low | ss_low_rc | ff_high_rc | bound |
|---|---|---|---|---|---|
| gated leakage from VDD (nA) | 0.032 | 0.92 | 0.0023 | 1.26 | 0.1 at tt |
| VDDP to 99 % after EN_READ (ns) | 8.1 | 9.9 | 12.3 | 7.2 | |
| IDLE released after EN_READ (ns) | 18.0 | 22.9 | 25.2 | 17.6 | |
| VDDR glitch during wake-up (mV) | 61.8 | 41.8 | 45.9 | 52.4 | |
| word line opens after CLK (ns) | 1.75 | 2.25 | 2.88 | 1.55 | |
| word line pulse (ns) | 1.93 | 2.45 | 2.91 | 1.77 | |
| word line rise, 10 to 90 % (ps) | 194 | 210 | 269 | 171 | 1000 |
| SAE after the word line closes (ns) | 0.37 | 0.68 | 0.76 | 0.40 | |
| droop difference, inputs at VDD (mV) | +1.6 | +2.7 | +0.9 | +3.7 | 4 |
| droop difference, inputs at VSS (mV) | −9.8 | −9.9 | −8.7 | −12.0 | 4 |

The deck's loads are lumped capacitors, not the kit's, so the passives crossings give exactly the figures of its ss and ff runs (the same command without `--corner` gave −8.69 and −12.03 mV of droop difference and 0.0023 and 1.26 nA of leakage there). The row with every input at VSS droops 8.7 to 12.0 mV more than the reference row, within the 8.1 to 12.0 mV that the same command gives at the five corners. The gated leakage of 0.92 to 1.26 nA at ff is hot leakage, against a budget that holds at tt (0.015 nA there). The VDDR glitch reaches 61.8 mV at ss_cold_high, above the 45 to 53 mV of the corners.

### 6.3 Readout and settle testbenches

The readout testbench ran at ff, 85 C, 1.62 V (`signoff sim signoff/phekey.toml readout --corner ff --at vdd=1.62`) and at ss, 0 C, 1.98 V (`--corner ss --at vdd=1.98`), each with its two mismatch samples, with the corner's own passives (schematic cells and periphery, extracted precharge and sense amplifier). Its figures are given in the next table, each cell giving sample 1, then sample 2.

| figure | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | bound |
|---|---|---|---|
| bit_errors | 0, 0 | 0, 0 | 0 |
| margin_100_mv | 110.5, 56.3 | 93.2, 16.6 | at least 50 |
| margin_20_mv | +14.4, −32.7 | +18.1, −50.4 | at least 15 |
| weak_errors | 0, 2 | 0, 2 | |
| blr_max_v | 0.618, 0.712 | 0.399, 0.474 | |
| blr_headroom_mv | 363, 262 | 708, 625 | at least 0 |
| droop_vddr_mv | 20.1, 20.1 | 15.4, 16.2 | |
| droop_vddrf_mv | 19.1, 19.2 | 16.3, 16.2 | |
| droop_gap_mv | 1.04, 0.96 | 1.49, 0.61 | 4 |
| failures | 0, 0 | 0, 0 | 0 |

At ss, 0 C, 1.98 V the operating point of sample 2 failed through gmin and source stepping with the middle nodes free, and its transient operating point had not finished after 20 minutes. Holding X of each cell at VDD/2 at the operating point made it converge by dynamic gmin stepping in seconds, so the readout testbench now holds X there until the transient starts. Its cells relax over seconds, so the hold leaves the reads alone: sample 1 gave the same margins within 1 uV with either deck, and a row droop 0.09 mV lower. Both columns above are from the mended deck. The ff point was run with both decks, and its figures agree within 0.01 mV. CI's runs at the five corners have not been repeated with the mended deck.

The readout is error-free at both crossings. In sample 2 at ss, 0 C, 1.98 V the cell of row 2 at VREF − 100 mV read BL 0.371 V against BLR 0.355 V, only 16.6 mV apart, against the least of 46 mV at the signoff corners. This case was not traced further. The cell-to-replica pull-up mismatch of section 7 is the suspected cause.

The settle testbench ran at the same two points (`signoff sim signoff/phekey.toml settle --corner ff --at vdd=1.62` and `--corner ss --at vdd=1.98`, schematic with wire estimates). Its figures are given in the next table, sample 1, then sample 2.

| figure | ff, 85 C, 1.62 V | ss, 0 C, 1.98 V | bound |
|---|---|---|---|
| t95 (ms) | 0.462, 0.437 | 641, 856 | 20 |
| median of the 10 % band (ms) | 3.59, 3.54 | 4513, 4534 | |
| unsettled | 0, 0 | 0, 0 | |
| ones share | 0.520, 0.520 | 0.520, 0.520 | 0.40 to 0.60 |
| start level against VREF, mean and largest (mV) | −25.4, 29.2 and −25.4, 30.7 | +31.9, 35.2 and +31.7, 35.6 | |

At ff, 1.62 V the settle row is not judged by signoff, which takes a t95 of 0.46 ms against a limit of 20 ms for a figure printed without its prefix. At ss, 0 C, 1.98 V the start level lies 32 mV above VREF, and t95 is three to four times the 204 to 229 ms of the ss corner at 1.62 V. The whole, sample, start-up and energy testbenches were not run at the crossings.

The same two testbenches ran at the passives crossings through runs/crossing.toml (`signoff sim runs/crossing.toml readout settle --corner ss_low_rc,ff_high_rc -j 2`, schematic cells and periphery, extracted precharge and sense amplifier, read_ctrl with SMP gated by EN_ARRAY). Their figures are given in the next table, sample 1, then sample 2.

| figure | ss_low_rc | ff_high_rc | bound |
|---|---|---|---|
| readout bit_errors | 0, 0 | 0, 0 | 0 |
| margin_100_mv | 50.8, 59.3 | 79.2, 106.9 | at least 50 |
| margin_20_mv | −1.5, +4.3 | −5.3, +27.3 | at least 15 |
| weak_errors | 2, 1 | 2, 0 | |
| blr_headroom_mv | 479, 454 | 577, 556 | at least 0 |
| droop_vddr_mv | 15.0, 12.2 | 26.5, 26.3 | |
| droop_gap_mv | 2.56, 1.72 | 2.72, 2.75 | 4 |
| settle t95 (ms) | 1248, 1154 | 1.30, 1.56 | 20 |
| median of the 10 % band (ms) | 3540, 3546 | 4.90, 4.86 | |
| unsettled | 0, 0 | 0, 0 | |
| ones share | 0.520, 0.520 | 0.520, 0.520 | 0.40 to 0.60 |
| start level against VREF, mean (mV) | −73.1, −73.2 | +80.7, +81.2 | ±30 |

The readout is error-free at both passives crossings, and the margin of the cells at VREF ± 100 mV stays above 50 mV. The start level misses its bound by 43 and 51 mV, as the block deck of section 6.1 gave, and at ss_low_rc it doubles t95 against the 526 and 714 ms of the ss corner, because the cells start 73 mV from the threshold instead of 22 mV. At ff_high_rc t95 is 1.30 and 1.56 ms, within the limit, because the leakers there are fast and hot. The whole, sample, start-up and energy testbenches were not run at the crossings.

### 6.4 Run times

The CPU times of the runs are given in the next table, as the `time` of each command on a shared machine.

| run | CPU time |
|---|---|
| readpath.py, start, crowbar, balance, read, precharge and resolve at the four crossings | 71 s |
| readpath.py, inject and offset at the four crossings | 35.6 min |
| periphery.py at the four crossings | 4.8 min |
| readout, ff, 1.62 V, two samples (before the mend, then mended) | 7.1 min, 8.7 min |
| readout, ss, 1.98 V, two samples (before the mend, sample 2 stopped at 20 min, then mended) | 23.8 min, 9.6 min |
| settle, ff, 1.62 V, two samples | 1.8 min |
| settle, ss, 1.98 V, two samples | 7.2 min |
| readout and settle at ss_low_rc and ff_high_rc, two samples each | about 25 min of wall time on two cores of a shared machine |

## 7. Open items

The items below are not met by the read path. Each gives the figure that misses and its cause.

| item | figure | cause |
|---|---|---|
| C_X at most 8 fF | 18.3 to 20.1 fF | two MIMs against 3.6 fF of junctions and gates and 3.0 fF of wiring on X's fixed side (section 4.1) |
| start level within 30 mV of VDD/2 | −35 mV at fs, +32 and +33 mV at ff and sf, −73 and +82 mV at the passives crossings (section 6) | the island junction's capacitance changes by about a factor of two between sf and fs, and the MIMs follow the capacitor corner while the junction follows the devices |
| injection on XR at most 2 mV, moving at most 1 mV | −9.9 to +13 mV, moving 6 to 8 mV (first sizing) | the sampling gate's nfet and pfet charges follow their own process corners and temperatures |
| amplifier offset at most 10 mV, one sigma | 14.1 to 21.1 mV | the lvt pair's overdrive of about 1 V with inputs near VSS, while the 01v8 pair that met 7.9 mV turned off at ff and fs |
| cells at VDD/2 ± 100 mV at least 50 mV | 46.4 at ss, 45.5 at sf, 34.4 at fs | the pull-up mismatch between a cell and its replica, and at fs the pass gate's ceiling |
| cells at VDD/2 ± 20 mV at least 15 mV | −46 to +2.3 mV with mismatch | the pull-up mismatch between a cell and its replica, and the sampling gate's injection |

The fs readout and the ss and sf margins pull the pull-up's length in opposite directions (section 5.1). A longer pull-up takes fs further from the ceiling and costs ss and sf signal, so the remaining margin has to come from less mismatch between a cell's pull-up and its replica, which a larger pull-up gives at the cost of gate capacitance on X.
