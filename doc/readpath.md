# phekey read path

The read path turns the level of each middle node X into a bit on Q. A row's cell inverters are powered through the row driver's header one cycle before the read. In the read cycle the precharge releases the bitline, the word line connects each inverter to its bitline for the high half of CLK_READ, and a cell holding a 1 discharges its bitline. At the falling edge the StrongARM sense amplifier compares the bitline with VREF and a set-reset latch holds Q until the next decision. Every figure in this note is from schematic simulation in ngspice 45 with the kit's combined SKY130 models and the estimated wire loads given in section 2. Nothing here is from an extracted layout.

## 1. Blocks

The blocks and their ports are listed in the next table, each port list in subcircuit order.

| block | ports | function |
|---|---|---|
| precharge | VDD BL PCHB | PMOS from VDD to BL while PCHB is low |
| sense_amp | VDD VSS SAE INP INN Q | StrongARM latch with kickback cancellers, output buffers and a NAND set-reset latch. Q = 1 when INP < INN |
| read_ctrl | VDD VSS CLK READ PCHB SAE | PCHB = READ, SAE = READ and not CLK, one per array |
| row_driver | VDD VSS CLK ROW ROWPWR WL VDDR | WL = ROW and CLK, VDDR follows ROWPWR through a PMOS header and is pulled to VSS while ROWPWR is low |
| array_enable | VDD VSS EN VDDA | stack of two high-threshold PMOS from VDD to VDDA, pull-down to VSS while EN is low |
| column | VDD VDDA VDDR0..VDDR15 VSS WL0..WL15 PCHB SAE VREF Q | 16 puc_cell on one bitline with one precharge and one sense_amp (netlist level) |

The main device sizes are given in the next table. The reason for each size is given beside the device in its netlist.

| block | device | W / L (um) |
|---|---|---|
| precharge | pfet_01v8 | 0.84 / 0.15 |
| sense_amp | tail nfet_01v8 | 2.0 / 0.15 |
| sense_amp | input pair, nfet_01v8 | 1.0 / 0.45 |
| sense_amp | kickback cancellers, nfet_01v8 | 0.5 / 0.45 |
| sense_amp | cross-coupled latch, nfet and pfet | 1.0 / 0.3 |
| read_ctrl | SAE final stage, pfet / nfet | 8.0 / 4.0 at L = 0.15 |
| row_driver | WL inverter, pfet / nfet | 2.0 / 1.0 at L = 0.15 |
| row_driver | VDDR header, pfet_01v8 | 8.0 / 0.15 |
| array_enable | VDDA header, two pfet_01v8_hvt in series | 0.42 / 1.0 each |

## 2. Loads

The bitline carries an estimated 20 fF of metal (16 cell pitches of about 6 um at 0.2 fF/um) besides the 16 pass-gate drains, the precharge drain and the amplifier gate, about 30 fF in all. Each word line, each VDDR and the PCHB, SAE and VREF nets are estimated at 26 fF of wire across 16 column pitches of about 8 um. The readout bench loads every row and control net with the other 15 columns as kit transistors with m = 15 (pass-gate gates on WL, copies of the cell inverter on VDDR with their inputs 150 mV above mid-supply, precharge gates on PCHB, and a copy of the amplifier core on SAE and VREF). VDDA carries 100 fF for the other 240 cells and its wire. VREF comes from a mid-supply source through 1 kohm with 1 pF to VSS.

## 3. Figures

The block figures at each corner are given in the next table. Resolve time runs from SAE at half supply to Q at half supply for 50 mV on either side, with each input a floating 35 fF bitline. Kickback is the largest excursion of VREF from mid-supply, either way, with 16 amplifiers on it, within 2.5 ns of the evaluating edge and of the reset edge, for all 16 bitlines at VDD or all at VDD/2 - 300 mV. The VDDR figures are for 16 cell inverters with their inputs 150 mV above mid-supply. The VDDA ramp runs from EN to 90 % of VDD into 150 fF. The VDDA ramp figures were taken with a thick-oxide header, which was replaced by the stack of 1.8 V high-threshold devices because the IP is built on the 1.8 V devices, and they have not been run again for the stack.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| resolve time, +-50 mV (ns) | 0.64 | 1.72 | 0.38 | 0.78 | 1.24 |
| SAE rise, 10 to 90 % (ns) | 0.20 | 0.26 | 0.17 | 0.24 | 0.21 |
| kickback at evaluation (mV) | 11.7 | 9.0 | 14.6 | 11.5 | 9.9 |
| kickback at reset (mV) | 10.0 | 7.0 | 14.4 | 9.1 | 8.6 |
| precharge, 0 V to VDD - 50 mV (ns) | 0.95 | 1.33 | 0.75 | 1.15 | 0.93 |
| WL rise, 10 to 90 % (ns) | 0.22 | 0.31 | 0.19 | 0.28 | 0.23 |
| VDDR, ROWPWR to 90 % of VDD (ns) | 0.13 | 0.17 | 0.11 | 0.15 | 0.16 |
| VDDR peak current (mA) | 1.08 | 0.67 | 1.40 | 0.76 | 0.85 |
| VDDR droop in steady state (mV) | 42 | 15 | 61 | 24 | 28 |
| VDDA ramp (ns) | 48 | 77 | 35 | 73 | 50 |
| VDDA header leakage while off (fA) | 0.27 | 0.004 | 105 | 11 | 236 |
| same, share of 256 leakers' current (%) | 0.0004 | 0.0002 | 0.003 | 0.0002 | 0.05 |

The input offset of the sense amplifier was measured at tt, 27 C, 1.8 V with the kit's tt_mm models. Two runs (seeds 11 and 12) of 48 amplifiers each took BL - VREF down from +60 mV to -60 mV in 1 mV steps, one decision each 10 ns, and each amplifier's offset is the input at which its Q last rose. The 96 offsets have a mean of -1.1 mV and a sigma of 10.3 mV. These runs had full-width cancellers. The cancellers are gate capacitors on the inputs and take no part in the decision, so the half-width ones were not run again. The first latch drove the NAND inputs directly, and the state of the NAND latch then loaded OUTP and OUTN unequally. It showed 14 mV of hysteresis without mismatch, which the output buffers removed (0.6 mV, one ramp step).

Without the cancellers the evaluating edge pulled VREF down by 23 mV at ff. Full-width cancellers overshot to +26 mV, because the pair already conducts weakly before the edge, and half-width ones leave 14.6 mV.

## 4. Readout

The readout bench (benches/readout.sp) forces a pattern of 16 levels on the middle nodes of one column, half at a rail and half at VDD/2 +- 150 mV, reads the 16 rows at 50 MHz with the product's timing, then forces the complement and reads them again. It prints bit_errors (reads whose Q differs from the forced side, plus reads that could not be measured), bl_swing_min_mv (the least BL - VREF margin at SAE, positive on the correct side), bl_fall_ns (the longest time from the rising edge for a 1 to take BL below VREF - 200 mV, 20 ns if it never does in its cycle), sense_errors (decisions that disagree with the sign of BL - VREF where that is 50 mV or more) and kicked (reads whose X lies on the other side of VDD/2 one nanosecond after the word line opens). Each corner was run by `signoff sim signoff/phekey.toml readout --corner C` with its two fixed-seed mismatch samples, and the results are given in the next table.

| corner | bit_errors | bl_swing_min_mv | bl_fall_ns | sense_errors | wall time (s) |
|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 0 | 706 to 721 | 4.9 to 5.2 | 0 | 68 |
| ss, 0 C, 1.62 V | 0 | 545 to 597 | 7.0 to 7.4 | 0 | 68 |
| ff, 85 C, 1.98 V | 0 | 651 to 663 | 4.2 to 4.4 | 0 | 66 |
| sf, 85 C, 1.62 V | 0 | 700 to 713 | 4.4 to 4.5 | 0 | 67 |
| fs, 85 C, 1.62 V | 8 | -803 to -758 | 20 | 0 | 63 |

The readout fails at fs. The eight errors are the cells forced to VDD/2 + 150 mV, which should read 1. Powering the row lifts their X to about 1.08 V, but the cell inverter then holds Y at only 0.48 to 0.62 V, and in the 10 ns of the word line the bitline falls only to 1.29 to 1.62 V, well above VREF. The amplifier decides every such read correctly for the bitline it sees (sense_errors = 0). The cells at the rails take the bitline below 10 mV at fs. The fault lies in the cell's pull-down at that corner and is not closed in the read path.

The bench runs two transients of 690 ns at one corner in 63 to 68 s of wall time, the two samples running side by side on one thread each.
