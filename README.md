# phekey

phekey is a 256-bit physically unclonable constant for an optical-link transceiver, built in SKY130 with the 1.8 V devices and sky130_fd_sc_hd. At power-up it gives every die an identity word. Each bit is a single-equilibrium leakage cell: two nominally equal nfet_01v8_lvt leakers, each held off with its gate on its source, sit in series between the rails, and their difference I0 drives the middle node X until it rests near the rail that the sign of I0 names. The upper leaker sits in its own p-well island with its body on X, so that neither leaker sees body effect. Two MIM capacitors, X to VDDA and X to VSS, place X near mid-supply when the array is enabled with X at VSS. The array of 16 x 16 cells settles once after enable with its read periphery unpowered. It is then read row by row: each column compares its cells' inverters with a replica cell whose middle node is sampled from VREF, both bitlines charged from VSS through NMOS pass gates, in a PMOS-input StrongARM sense amplifier, and the bits leave as a serial word.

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

## 1. Results

The figures come from one run of `bash .ci/run` on a clean clone of commit dce8c23 with an empty HOME (`signoff run` on signoff/column.toml, phekey.toml and puc_cell.toml, two fixed-seed mismatch samples a corner). column.toml ended SIGNOFF PASS, and phekey.toml and puc_cell.toml SIGNOFF OPEN on the settle row alone, which stands in signoff/pending with its three recorded attempts. In column.toml the column is extracted layout (Magic, C only). In phekey.toml the leaves precharge and sense_amp are extracted, and everything else is schematic with wire estimates. The corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V), ff (85 C, 1.98 V), sf and fs (85 C, 1.62 V). The next table gives each row with its two samples at each corner. The datasheet (doc/datasheet.md) gives the same rows with the delivered bits, the model and the supply currents.

| row | limit | tt | ss | ff | sf | fs | source | status |
|---|---|---|---|---|---|---|---|---|
| readout, column.toml (bit errors) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted column | met |
| readout, phekey.toml (bit errors) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, amplifier and precharge extracted | met |
| function_typical, function (bit errors) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, sequencer as RTL | met |
| sign (bits) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic | met |
| flips (%) | at most 3 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0.78, 0 | schematic, settled nodes against VREF | met |
| ones (share) | 0.40 to 0.60 | 0.520 | 0.520 | 0.520 | 0.520 | 0.520 | schematic | met |
| startup (bits) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic | met |
| settle, t95 (ms), X released from VSS with VDD long up | at most 20, at ss | | 525, 713 (schematic); 474, 791 (extracted cell, puc_cell.toml) | | | | schematic and extracted | unmet, out of reach |
| energy (pJ per bit) | at most 2, at tt | 0.738, 0.695 | | | | | schematic | met |
| model_hd | 0.48 to 0.52 | 0.4997, 0.4980 | 0.4997, 0.4971 | 0.4995, 0.4987 | 0.4996, 0.4987 | 0.4994, 0.4988 | model | met |
| model_settle | 0.75 to 1.25, at tt | 1.073, 1.099 | | | | | model against schematic | met |
| idle_vref_before, idle_vref_after (nA) | −1 to 1 | 0.0002, 0.0001 | 0.0000, 0.0000 | 0.073, 0.052 | 0.102, 0.113 | 0.004, 0.004 | schematic, whole array | met |
| sae_after_wordline (ns) | at least 0.1 | 0.428 | 0.654 | 0.341 | 0.666 | 0.595 | schematic | met |
| wordline_rise (ns) | at most 1 | 0.231 | 0.316 | 0.193 | 0.288 | 0.235 | schematic | met |
| seq_bench, seq_reset | 0 | 0, 0 | | | | | RTL | met |
| flow_route, flow_setup, flow_hold | 0, at least 0, at least 0 | 0, 3.56 ns, 0.091 ns | | | | | routed layout | met |

The settle row takes X released from VSS with VDD long up. From a START soon after power-up X starts far higher, and t95 is several times longer.

The four planted faults were caught: the SAE taken from the start of the word-line pulse (read_timing), the reference bitline without its dummies (LVS), unequal leaker widths (model_hd) and a settle counter one period short (seq_bench). The sequencer's energy over one run at tt is 2753 pJ, 10.75 pJ per bit, from the routed netlist's power analysis with the run's activity (flow bench), against 0.74 and 0.69 pJ per bit for the array, precharges and sense amplifiers. Read through the array outside CI (`make sample-read`), the sample's delivered bits change by 0.78 and 1.56 % at sf, 0.39 and 0.39 % at tt and 0.39 and 0.78 % at fs (phekey sample read through the array).

The CI run took 1852 s of wall time on 8 cores. Its benches used 9119 CPU s (2.5 h): the whole bench 3084 s, the readout benches 1664 s extracted and 1408 s in phekey.toml, the sample bench 956 s, the model bench 928 s (counted by wall time), the energy bench 541 s and the idle bench 193 s. The faults' reruns took 468 s of wall time in phekey.toml, and .ci/run used 173 CPU minutes in all. No run was made on a 2-core machine.

## 2. Getting started

On a fresh machine of the project's kind, the first command installs what the project uses and runs the main job, the whole circuit at the typical corner, which prints the column's word and its figures. The second runs the tests, which is what CI calls.

```
bash .ci/install && make whole
make test
```

`bash .ci/run` runs all of CI: the build (the sequencer, its benches, the layout GDS and its LVS netlists, the generated bench fixtures), `signoff run` whole on each configuration in signoff/ (phekey.toml, column.toml and puc_cell.toml, with the model bench and the sequencer's OpenROAD flow among phekey.toml's benches), the CPU and wall time of every bench, the pending list and the tests.

Some targets run outside CI because of their time, through the configurations in runs/, which CI does not run. `make sample-read SAMPLE_READ_CORNER=sf` reads the 256-cell sample through the array's read path at the seven temperature and supply points, two samples at the corner (phekey sample read). `make -k crossing` runs each block's shortest bench at the crossings of device corner, passives, temperature and supply, `make crossing-passives` among them (phekey read path, section 6). `make sample-large` runs ten fixed-seed samples of the sample bench at tt and at ss, and `make whole-cut` runs the whole bench at ss with its settle window cut to two settle periods. `make model` and `make flow` run the model bench at tt and the sequencer's flow alone, and `make plots` draws the datasheet's curves from the runs that they name.

## 3. Tools

The project needs ngspice 45 with XSPICE d_cosim and KLU, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD and OpenSTA, Python 3 with NumPy, pytest, gdstk 1.0.2 and matplotlib, Magic, netgen and KLayout (which signoff calls for the drawn blocks), the SKY130 kit in $PDK_ROOT, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 4. Pins

The macro's pins are given in the next table. Logic levels are 1.8 V CMOS.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| VREF | analog in | mid-supply reference for the sense amplifiers |
| RST_N | in | Asynchronous reset, active low, released synchronously in each clock domain. Every output goes idle at once (READY, DONE, EN_ARRAY, EN_READ, SDO_VALID, SDO, ROW, ROWPWR, ROWREF, ROWPWRREF and READ low). |
| START | in | Rising edge begins a run. START clocks its own capture flop, so one 20 ns host cycle is enough. START is accepted 2 to 3 CLK_SETTLE periods later. A START during a run restarts it. STARTs less than 4 CLK_SETTLE periods apart may merge into one run, so give them the same SETTLE_COUNT and SETTLE_SCALE. Two STARTs between two settle edges give one run. |
| CLK_SETTLE | in | 100 kHz settle clock, which must run while a run is under way |
| SETTLE_COUNT[11:0], SETTLE_SCALE[3:0] | in | Settle window of SETTLE_COUNT x 2^SETTLE_SCALE periods of CLK_SETTLE, counted from acceptance and sampled at the rising edge of START. A window of 0 or 1 gives READY one period after acceptance. The window must cover the settle from a START at power-up at the coldest temperature of use. A shorter window fails, a window at the typical 95 % time among them. Cells that have not settled are read from their start level, above VREF after power-up, and cells still near VREF are decided by the read path's offsets. |
| READY | out | High from the end of the window until the next START is accepted |
| CLK_READ | in | 50 MHz read clock, needed only while READY is high. While READY is low the read domain is held in reset and nothing shifts out. It may stop during a readout, which resumes at the next rising edge with no bit lost. A row powered when it stopped stays powered until then. |
| SDO, SDO_VALID | out | Serial bit and its valid flag, both changing on the rising edge of CLK_READ. Row 0 leaves first, and within a row column 0 leaves first. |
| DONE | out | High after the 256th bit until the next START. It falls at the START edge without CLK_READ. |

A readout takes 264 CLK_READ cycles from the first edge after READY to DONE, four of them the wake-up of the read periphery after EN_READ rises. A new START makes READY fall, which resets the read domain without CLK_READ, so each rise of READY starts exactly one readout, even when CLK_READ was stopped between runs. Bit 1 means that the upper leaker leaks more, so that X rests high.

## 5. Files

| folder | contents |
|---|---|
| design/ | one hand-written SPICE subcircuit a block, and the levels column.spice and array.spice |
| layout/ | the gdstk script that draws the column and its cells, and the script of its picture |
| rtl/ | the sequencer phekey_seq and its d_cosim wrapper |
| flow/ | the sequencer's stock OpenROAD flow (flow.py, config.mk, SDC, timing and power scripts) |
| model/ | the Python model and its characterisation decks |
| runs/ | configurations outside CI: the delivered-bit read of the sample and the passives crossings |
| benches/ | ngspice decks, one a row group, their generated fixtures with their generators (generate.py, make_readout.py and make_whole_circuit.py, which share kit_devices.py), phekey_post.py, which turns their records into figures, and run_times.py, which logs the benches' CPU time |
| sizing/ | the sizing sweeps (`make sizing`), which write tables to build/sizing/ |
| tb/ | the sequencer's Icarus benches |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest cases of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | sizing tables, read path, layout, design notes, design review, and the records of the three settle attempts in doc/attempts/ |
