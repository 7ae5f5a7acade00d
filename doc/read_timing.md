# phekey read timing

The read periphery times each row read from the rising edge of CLK_READ that powers the row. read_ctrl opens the word lines at GD, closes them at the end of its own delay chain and raises SAE from GDD, after the word lines have closed, so the sense amplifiers compare bitlines that the cells have charged for the whole pulse. The row driver powers VDDR[r] from ROWPWR[r] through its header, and the reference row driver does the same for VDDRF. The read timing testbench measures these edges and the row supply droop on the product's blocks at every corner, in a run short enough to be signed off with the other rows.

Every figure in this note is from schematic simulation in ngspice 45 with the kit's combined SKY130 models, with the precharge and the sense amplifier simulated as extracted by signoff.

## 1. Testbench

The testbench (benches/read_timing.sp, written by benches/make_read_timing.py) holds read_power, read_ctrl, all 16 row drivers and the reference row driver. Column 0 is built as the array has it, with the cells of rows 0 and 1 on BL, the replica and 15 dummy pass gates on BLR, 14 unselected pass gates on BL, both precharges, the sense amplifier and the sequencer's buffer on Q. The other 15 columns are copies of the drawn devices, 15 wide on lumped bitlines, as in the readout testbench (phekey read path, section 5). They hold the read inverters and pass gates of both rows, the replicas with their sampling gates, the precharges and the amplifiers' enable inverters on SAE.

The inputs of row 0 are clamped to VSS, where every inverter charges its bitline at full current and the row supply droops most. The inputs of row 1 are clamped to VDD. The replicas sample VREF, which is fed from mid-supply through 1 kohm with 1 pF. Each clamp is a kit device of about 2 kohm on X.

The sequencer's outputs enter as 100 ohm sources with 100 ps edges, 0.3 ns after their clock edge, each through a kit buffer. The timing is given in the next table.

| event | time (ns) |
|---|---|
| EN_READ rises | 20.3 |
| ROW0, ROWREF and READ rise (falling edge) | 110.3 |
| ROWPWR0 and ROWPWRREF rise (rising edge), row 0 read | 120.3 |
| ROW1, ROWREF and READ rise, row 1 read | 150.3, 160.3 |
| end of the run | 181 |

The two reads are two cycles apart, as in the readout testbench, which is faster than the sequencer's 16 cycles a row. Row and control nets carry 26 fF of wire each (16 column pitches of about 8 um at 0.2 fF/um), and WLPULSE 30 fF. The deck sets gmin and abstol at 1e-19 and trtol at 1, with a step limit of 100 ps. With the default trtol the steps across the word-line edges grew to the limit and the rise time read 0.38 ns against 0.23 ns at 20 ps steps, and trtol of 1 gives the 20 ps figures within 10 ps.

## 2. Figures

The post script benches/read_timing_post.py takes every edge from the recorded waves by linear interpolation. Each read's events must lie inside its own cycle, and a missing edge, a garbled record or an operating point that fell back to a transient fails the run without printing a figure. Edges are taken at half of VDD unless the table says otherwise. Where both reads give a figure, the worse one is printed. The figures are listed in the next table.

| figure | meaning |
|---|---|
| wl_open_after_clk_ns | selected word line's rise less CLK's rise at read_ctrl's pin |
| wl_pulse_ns, wl_pulse_max_ns | shortest and longest word-line pulse |
| wl_rise_ns | word line from 10 to 90 % of VDD |
| sae_after_wl_close_ns | SAE's rise less the selected word line's fall, negative when SAE fires while the word line is still open |
| vddrf_up_after_clk_ns | VDDRF at 99 % of VDDP after CLK |
| vddp_wake_ns | VDDP at 99 % of VDD after EN_READ |
| idle_release_ns | IDLE below 10 % of VDD after EN_READ |
| vddr_wake_glitch_mv, sae_wake_glitch_mv | highest row supply and SAE between EN_READ and the first ROW |
| vddp_droop_mv | VDD less the lowest VDDP during a read cycle |
| droop_vddr_mv, droop_vddrf_mv | VDD less the lowest row supply (inputs at VSS) and reference supply while the word line is open |
| droop_gap_mv | row supply's droop less the reference supply's while the word line is open, inputs at VSS, signed value of largest size |
| droop_gap_high_mv | the same with inputs at VDD |

## 3. Results

The results of `signoff sim signoff/phekey.toml read_timing --corner tt,ss,ff,sf,fs -j 1 --out build/read_timing/all` are given in the next table (schematic, precharge and sense amplifier extracted, no mismatch).

| figure | tt | ss | ff | sf | fs | bound |
|---|---|---|---|---|---|---|
| wl_open_after_clk_ns | 1.91 | 2.84 | 1.52 | 2.56 | 2.40 | |
| wl_pulse_ns | 2.13 | 2.91 | 1.77 | 2.90 | 2.70 | |
| wl_pulse_max_ns | 2.13 | 2.93 | 1.77 | 2.91 | 2.70 | |
| wl_rise_ns | 0.231 | 0.316 | 0.193 | 0.288 | 0.235 | at most 1 |
| sae_after_wl_close_ns | 0.428 | 0.654 | 0.341 | 0.666 | 0.595 | at least 0.1 |
| vddrf_up_after_clk_ns | 0.873 | 0.988 | 0.832 | 0.979 | 0.970 | |
| vddp_wake_ns | 8.71 | 12.87 | 7.19 | 11.89 | 12.10 | |
| idle_release_ns | 21.5 | 28.2 | 19.6 | 28.9 | 30.7 | |
| vddr_wake_glitch_mv | 50.8 | 43.9 | 50.4 | 44.5 | 40.4 | |
| sae_wake_glitch_mv | 51.2 | 45.3 | 51.5 | 35.3 | 47.7 | |
| vddp_droop_mv | 69.2 | 60.9 | 84.4 | 63.4 | 57.6 | |
| droop_vddr_mv | 34.5 | 25.5 | 47.5 | 27.3 | 32.2 | |
| droop_vddrf_mv | 24.0 | 16.9 | 35.7 | 19.3 | 23.0 | |
| droop_gap_mv | 10.6 | 8.6 | 12.0 | 8.0 | 9.3 | |
| droop_gap_high_mv | −2.0 | −0.9 | −3.5 | −1.2 | −2.5 | |

The rows sae_after_wordline and wordline_rise hold these figures to their bounds at all five corners. SAE rises at least 0.34 ns after the word line closes, at ff. The word line rises within 0.32 ns, at ss. A row with its inputs at VSS droops 8.0 to 12.0 mV more than the reference row, above the row driver's bound of 4 mV (phekey read path, section 6.2), and a row with its inputs at VDD droops 0.9 to 3.5 mV less. The readout testbench's mixed pattern gives at most 3.5 mV (phekey read path, section 5). No row holds the droop difference or the pulse width yet.

The five corners took 102 s of wall time and 95 s of CPU time on one core, of which 15 to 21 s a corner were ngspice's analysis.

## 4. Comparison with the periphery deck

The sizing deck `python3 sizing/periphery.py --corner tt` drives the same blocks from 100 ohm sources with 50 ps edges and no buffers, loads the column side with lumped capacitors (250 fF on SAE, 80 fF on PCH, 20 fF on each word line) and holds three full rows of 16 inverters each. Its figures at tt are compared in the next table with those of section 3 (both schematic).

| figure | read timing testbench | periphery deck |
|---|---|---|
| word line opens after CLK (ns) | 1.91 | 1.94 |
| word-line pulse (ns) | 2.13 | 2.14 |
| word line rise, 10 to 90 % (ns) | 0.231 | 0.198 |
| SAE after the word line closes (ns) | 0.428 | 0.498 |
| VDDP at 99 % after EN_READ (ns) | 8.71 | 8.49 |
| IDLE released after EN_READ (ns) | 21.5 | 19.3 |
| VDDR glitch during wake-up (mV) | 50.8 | 51.8 |
| SAE glitch during wake-up (mV) | 51.2 | 7.0 |
| VDDRF up after CLK (ns) | 0.873 | 0.437 |
| droop difference, inputs at VSS (mV) | +10.6 | −10.6 |
| droop difference, inputs at VDD (mV) | −2.0 | +2.1 |

The word-line timing agrees within 35 ps. SAE rises 70 ps sooner here because its load is 16 enable inverters and 26 fF of wire, against the deck's 250 fF. The word line rises 33 ps slower into the drawn pass gates and wire. The periphery deck takes the droop difference as the row supply less the reference supply, so its sign is the opposite of droop_gap_mv, and the sizes agree within 0.11 mV. VDDRF comes up 0.44 ns later here because ROWPWRREF reaches the row driver 0.3 ns after CLK and through a kit buffer, where the periphery deck steps it with CLK (and takes 99 % of VDDP at SAE). The SAE glitch during wake-up is 51 mV here against 7 mV there, which the deck's 250 fF on SAE damps. Neither deck's glitch comes near the threshold of the amplifiers' enable inverters. The periphery deck's gated leakage is not measured here, because the energy and idle testbenches carry it.

## 5. Planted fault

The planted fault that takes SAE from GD instead of GDD was run in a copy of the tree with the patch applied, with `signoff sim signoff/phekey.toml read_timing --corner tt,ss,ff,sf,fs -j 1 --out build/rt_fault`. SAE then rises before the word line opens, and sae_after_wl_close_ns reads −2.46 ns at tt, −3.41 ns at ss, −2.01 ns at ff, −3.30 ns at sf and −3.08 ns at fs, so the row sae_after_wordline fails at every corner. The fault entry is aimed at that row. The run took 92 s of wall time and 88 s of CPU time.
