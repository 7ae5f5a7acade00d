# phekey datasheet

phekey is a 256-bit physically unclonable constant for an optical-link transceiver, built in SKY130 with the 1.8 V devices and sky130_fd_sc_hd. At power-up it gives every die an identity word, read from 256 single-equilibrium leakage cells. Each cell holds two nominally equal nfet_01v8_lvt leakers in series between VDDA and VSS, each held off with its gate on its source. The difference of their leakage, I0, drives the middle node X until it rests near the rail that the sign of I0 names. The upper leaker sits in its own p-well island with its body on X, so neither leaker sees body effect. A MIM pair places X near mid-supply when the array is enabled with X at VSS. The array settles once with its read periphery unpowered, and is then read row by row against a replica cell in each column whose middle node is sampled from VREF.

Figures in this datasheet are from ngspice 45 with the kit's combined SKY130 models. Each names the run that made it and says whether it comes from the model, the schematic (with wire estimates) or an extracted layout.

## 1. Features

- 256 bits in 16 x 16 cells, untrimmed, with no enrolment
- one settle after enable, 100 kHz settle clock with a programmable window of 10 us to about 1300 s
- serial readout at 50 MHz in 264 cycles, row 0 and column 0 first
- read periphery behind its own header, powered only for the readout
- 0.69 to 0.74 pJ per bit for the array, precharges and sense amplifiers at tt
- at most 0.11 nA from VREF while idle

## 2. Block diagram

The blocks are shown in the next figure. The sequencer is the only logic, and it runs from VDD in three clock domains (START, CLK_SETTLE and CLK_READ).

```
 RST_N START CLK_SETTLE SETTLE_COUNT/SCALE  CLK_READ
   |     |       |            |                |
 +-v-----v-------v------------v----------------v-+
 | phekey_seq (SystemVerilog, sky130_fd_sc_hd)   |---> SDO, SDO_VALID, READY, DONE
 +--+------+------------+---------------+--------+
    |EN_   |EN_READ     |ROW, ROWPWR,   |READ   ^ Q[15:0]
    |ARRAY |            |ROWREF         |       |
 +--v----+ +v---------+ +v-------------+v------+|      VREF (mid-supply, from outside)
 |array_ | |read_power| |row_driver x16,       ||        |
 |enable | |  VDDP    | |reference row driver, ||        |
 +--+----+ +-+--------+ |read_ctrl (on VDDP)   ||        |
    |VDDA    |VDDP      +-+------+------+------+|        |
 +--v--------v------------v------v------v-------+--------v--+
 | column x16: 16 puc_cell on BL, ref_cell on BLR (XR        |
 |  sampled from VREF), precharge to VSS on each bitline,    |
 |  PMOS-input sense_amp -> Q[c]                             |
 +-----------------------------------------------------------+
```

## 3. Pins

The macro's pins are given in the next table. Logic levels are 1.8 V CMOS.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| VREF | analog in | mid-supply reference, sampled onto the replicas' middle nodes while the array is enabled |
| RST_N | in | asynchronous reset, active low, released synchronously in each clock domain; every output low at once |
| START | in | rising edge begins a run; accepted 2 to 3 CLK_SETTLE periods later; a START during a run restarts it; STARTs less than 4 CLK_SETTLE periods apart may merge into one run |
| CLK_SETTLE | in | 100 kHz settle clock, running while a run is under way |
| SETTLE_COUNT[11:0], SETTLE_SCALE[3:0] | in | settle window of SETTLE_COUNT x 2^SETTLE_SCALE periods of CLK_SETTLE, sampled at the rising edge of START; a window of 0 or 1 gives READY one period after acceptance; the window must cover the settle from a START at power-up at the coldest temperature of use (section 4) |
| READY | out | high from the end of the window until the next START is accepted |
| CLK_READ | in | 50 MHz read clock, needed only while READY is high; it may stop during a readout, which resumes at the next rising edge |
| SDO, SDO_VALID | out | serial bit and its valid flag, both changing on the rising edge of CLK_READ |
| DONE | out | high after the 256th bit until the next START, which drops it without CLK_READ |

Bit 1 means that the upper leaker leaks more, so X rests high.

## 4. Operation and timing

START enables the array. The enable switch raises VDDA to within 35 mV of VDD 2 us after enable at ss, 0 C, 1.62 V (phekey design notes, 1.34), and the MIM pair places each X near mid-supply when X starts from VSS, as it does with VDD long up. A START soon after power-up does not meet that condition. The supply ramp lifts X through its island junction and its wiring to VDD, and only VDDA is pulled to VSS, so X starts well above mid-supply and the cells that end low settle several times slower. The replicas' sampling gates hold each XR at VREF, and the cells relax toward their equilibria with the read periphery unpowered. At the end of the settle window READY rises, and the read domain starts at the next edges of CLK_READ. EN_READ powers the read periphery through its header, and after four cycles of wake-up the rows are read in turn. Row r is read in two cycles: its supply and the reference row's rise, the word lines open for a self-timed pulse of about 2 ns while both bitlines charge from VSS, and SAE fires the 16 sense amplifiers as the word lines close. The next row is read while the previous one shifts out, so DONE rises 264 cycles after the first CLK_READ edge, and drops EN_ARRAY.

The window must cover the settle from a START at power-up at the coldest temperature of use. A shorter window fails, a window at the typical 95 % time among them. Cells that have not settled are read from their start level, above VREF after power-up, and cells still near VREF are decided by the read path's offsets.

The read timing of the periphery is given in the next table, from `signoff sim signoff/phekey.toml read_timing` at each corner (schematic, amplifier and precharge extracted).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| word line opens after CLK (ns) | 1.91 | 2.84 | 1.52 | 2.56 | 2.40 |
| word-line pulse (ns) | 2.13 | 2.91 | 1.77 | 2.90 | 2.70 |
| word line rise, 10 to 90 % (ns) | 0.231 | 0.316 | 0.193 | 0.288 | 0.235 |
| SAE after the word line closes (ns) | 0.428 | 0.654 | 0.341 | 0.666 | 0.595 |
| VDDP wake-up (ns) | 8.71 | 12.87 | 7.19 | 11.89 | 12.10 |

The timing of every pin against its clock is given in the phekey read sequencer, section 2. The sequencer closes timing at 50 MHz in the stock OpenROAD flow at the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners with a 5 % derate: setup slack 3.56 and 4.95 ns, hold slack 0.286 and 0.091 ns, no routing or antenna violation (routed layout, `signoff sim signoff/phekey.toml flow`).

## 5. Electrical characteristics

The corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V, high R and C), ff (85 C, 1.98 V, low R and C), sf and fs (85 C, 1.62 V). The rows of the specification and the project's own rows are given in the next table, with the two fixed-seed mismatch samples of each corner.

| row | limit | tt | ss | ff | sf | fs | source | status |
|---|---|---|---|---|---|---|---|---|
| readout, extracted column (bit errors) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted column | met |
| readout, macro (bit errors) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, amplifier and precharge extracted | met |
| function (bit errors of the whole circuit) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, sequencer as RTL | met |
| sign (bits) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic | met |
| flips, settled nodes (%) | at most 3 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0.78, 0 | schematic | met |
| ones share | 0.40 to 0.60 | 0.520 | 0.520 | 0.520 | 0.520 | 0.520 | schematic | met |
| startup (bits) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic | met |
| settle, t95 (ms), X released from VSS with VDD long up | at most 20 at ss | | 525, 713; 474, 791 extracted | | | | schematic and extracted cell | unmet, out of reach |
| energy (pJ per bit) | at most 2 at tt | 0.738, 0.695 | | | | | schematic | met |
| model_hd, mean inter-die distance | 0.48 to 0.52 | 0.4997, 0.4980 | 0.4997, 0.4971 | 0.4995, 0.4987 | 0.4996, 0.4987 | 0.4994, 0.4988 | model | met |
| model_settle, model over transistors | 0.75 to 1.25 at tt | 1.073, 1.099 | | | | | model against schematic | met |
| idle current from VREF, before START and after DONE (nA) | ±1 | 0.0002, 0.0001 | 0.0000, 0.0000 | 0.073, 0.052 | 0.102, 0.113 | 0.004, 0.004 | schematic, whole array | met |
| SAE after the word line closes (ns) | at least 0.1 | 0.428 | 0.654 | 0.341 | 0.666 | 0.595 | schematic | met |
| word line rise (ns) | at most 1 | 0.231 | 0.316 | 0.193 | 0.288 | 0.235 | schematic | met |
| seq_bench, seq_reset | 0 | 0, 0 | | | | | RTL | met |
| flow_route, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | 0, 3.56 ns, 0.091 ns | | | | | routed layout | met |

Every figure of the table is from one run of `bash .ci/run` on a clean clone of commit dce8c23 (`signoff run` on signoff/column.toml, phekey.toml and puc_cell.toml). The extracted column's least margin for cells at VREF ± 100 mV is 171 and 173 mV at tt, 150 and 151 mV at ss, 157 and 167 mV at ff, 90 and 93 mV at sf and 21.6 and 31.6 mV at fs, where it misses the read path's own budget of 50 mV (section 11). The settle row takes X released from VSS with VDD long up. From a START soon after power-up X starts far higher, and t95 is several times longer.

## 6. Supply currents

Every state of the macro draws from VDD and VREF as given in the next table, at tt. The idle, settling and ready figures are from the idle bench (`signoff sim signoff/phekey.toml idle`, the whole 16 x 16 array, schematic), which holds each state for 10 to 30 us. The reading figures are the mean over the readout from the energy bench (`signoff sim signoff/phekey.toml energy --corner tt`, schematic, shared drivers and one full column with 15 columns as loads).

| state | from VDD | from VREF |
|---|---|---|
| idle before START | 0.017 nA | 0.0002 nA |
| settling (array enabled, periphery off) | 0.085 nA (idle bench), 2.5 to 4.0 nA mean from enable (energy bench) | 0.00002 nA (idle bench), 0.02 to 0.10 nA mean (energy bench) |
| ready with CLK_READ stopped (periphery powered) | 424 nA | 0.00002 nA |
| reading at 50 MHz | 17.3 to 17.7 uA mean | 4 to 24 pA mean |
| idle after DONE | −0.02 nA (X still discharging) | 0.0001 nA |

The idle currents at every corner are given in the next table, in nA, before START and after DONE.

| corner | VDD before | VDD after | VREF before | VREF after | VDD, ready with CLK_READ stopped |
|---|---|---|---|---|---|
| tt | 0.017 | −0.019 | 0.0002 | 0.0001 | 424 |
| ss | 0.0013 | 0.013 | 0.0000004 | 0.0000004 | 0.99 |
| ff | 3.99 | 4.04 | 0.073 | 0.052 | 164760 |
| sf | 2.91 | 2.86 | 0.102 | 0.113 | 2373 |
| fs | 3.63 | 3.67 | 0.004 | 0.004 | 23862 |

With the periphery powered and the clock stopped, the macro draws 165 uA at ff, 85 C. An operating point of the idle bench's ready state at ff shows where it goes: each of the 17 row drivers' supply headers (16 fingers of 14 um of standard-threshold pfet, off) leaks 9.5 uA into the pull-down that holds its row supply at VSS. In normal use the periphery is powered only for the 264 cycles of a readout, where this current would cost about 6.7 pJ per bit at ff, and no energy limit applies there.

## 7. Delivered-bit stability

The main figure of the macro is the share of bits that keep their value from 0 to 85 C and 1.62 to 1.98 V. The sample read takes a 256-cell sample through the array's own read path at seven points (27 C at 1.8 V, and 0 and 85 C at 1.62, 1.8 and 1.98 V), with each X held at its settled level from the sample bench (`make sample-read`, schematic with the amplifier and precharge extracted, outside CI). The figures of each sample are given in the next table. A flip is a bit that differs from the 27 C, 1.8 V reading at any point.

| corner, sample | delivered flips (%) | settled flips (%) | ones share, delivered | delivered bits against their settled side, over the seven points |
|---|---|---|---|---|
| sf, 1 | 0.78 | 0 | 0.523 | 13 |
| sf, 2 | 1.56 | 0 | 0.539 | 50 |
| tt, 1 | 0.39 | 0 | 0.523 | 10 |
| tt, 2 | 0.39 | 0 | 0.527 | 16 |
| fs, 1 | 0.39 | 0.78 | 0.520 | 12 |
| fs, 2 | 0.78 | 0 | 0.520 | 16 |

The delivered flips stay within the limit of 3 % in every sample, at 0.39 to 1.56 %. They hold for settled cells, with every X at its settled level when its row is read. Every delivered flip is a cell that rests within 71 mV of VREF and keeps its settled side, where the offset between the cell's pull-up and its replica's and the amplifier's offset decide the bit (phekey error budget, section 1). The model predicts 0.5 to 1.3 % of delivered flips without noise and 1.0 to 1.5 % with it at the five corners.

![Bit changes](stability.png)

Figure 1. Bits changed from the 27 C, 1.8 V reading at each point, delivered bits of each sample and settled nodes (dashed), at sf, tt and fs (`make sample-read`, schematic with the amplifier and precharge extracted), drawn by `make plots`.

## 8. Model

The Python model (phekey cell model) predicts the figures of 1000 dies from block simulations at each corner. Its figures are given in the next table, the two samples of each corner.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| mean inter-die distance | 0.4997, 0.4980 | 0.4997, 0.4971 | 0.4995, 0.4987 | 0.4996, 0.4987 | 0.4994, 0.4988 |
| delivered flips without noise (%) | 0.56, 0.86 | 0.75, 1.22 | 0.56, 0.92 | 0.74, 1.34 | 0.51, 0.82 |
| delivered flips with noise (%) | 1.07, 1.07 | 1.18, 1.38 | 1.09, 1.14 | 1.19, 1.51 | 0.97, 1.01 |
| ones share | 0.490, 0.531 | 0.490, 0.537 | 0.486, 0.525 | 0.488, 0.524 | 0.485, 0.523 |
| weak bits per die (within 100 mV) | 28.4, 28.8 | 39.7, 40.0 | 27.2, 27.6 | 28.8, 28.7 | 30.4, 31.1 |
| noise of X, one sigma (mV) | 5.7, 3.8 | 3.6, 2.3 | 7.8, 5.6 | 7.4, 5.3 | 6.0, 4.3 |

At tt the model's median settle time is 253.0 and 253.5 ms against the transistors' 235.7 and 230.6 ms for the same 256 cells (ratio 1.07 and 1.10).

![Settle](settle.png)

Figure 2. Share of the 256 cells that hold their final bit against time from enable, sample 1 at tt and at ss (`signoff sim signoff/phekey.toml settle --corner tt,ss`, schematic; t95 of 2.0 ms at tt and 525 ms at ss), drawn by `make plots`. X is released from VSS with VDD long up. From a START soon after power-up X starts far higher, and t95 is several times longer.

## 9. Read path

The bitline difference at SAE against X is shown in the next figure. A cell 100 mV from VREF must read with at least 50 mV, and every read of the readout testbench is correct at every corner.

![Readout](readout.png)

Figure 3. BL − BLR at SAE against X − VREF when the word line opens, at every corner, two samples (readout testbench on the extracted column, `signoff run signoff/column.toml` in the CI run of commit dce8c23), drawn by `make plots`.

## 10. Layout

The column is drawn by a gdstk script and measures 13.72 x 117.24 um. It is clean in Magic's and KLayout's DRC and matches its netlist in netgen (phekey column layout).

![Drawn column](column.png)

Figure 4. The drawn column (drawn layout, not extracted).

## 11. Rows not met

The rows that stay unmet are given in the next table, each with its best figure and its analysis.

| row | limit | best figure | analysis |
|---|---|---|---|
| settle, t95 at ss, 0 C, 1.62 V | 20 ms | 474 and 791 ms (extracted cell), with X released from VSS and VDD long up; 47 and 64 ms in attempt 3 with 4 um leakers | One leaker gives 4 to 10 fA at ss, 0 C at every length, so τ is about 2 s with C_X near 20 fF. t95 grows as C_X times the start offset over the square root of the width, so 20 ms needs every cell within about 1 mV of its threshold at the start or about a hundred times the width. Three attempts are recorded (phekey design notes, section 2.1). From a START soon after power-up X starts far higher, and t95 is several times longer. |
| settle stretch, 2 ms | 2 ms | as above | as above |
| flips stretch, under 1 % | 1 % | 0 to 0.78 % settled; 0.39 to 0.78 % delivered at tt and fs, 0.78 and 1.56 % at sf | The settled nodes meet it, and the delivered bits of one sf sample do not, because of the read path's fixed offsets and their drift (phekey error budget, section 1). |

The block budgets of the plan that are not met (start level, C_X, injection, amplifier offset, read margins, row droop) stand in the pending list with their figures, and their effect on the rows is counted in the phekey error budget.
