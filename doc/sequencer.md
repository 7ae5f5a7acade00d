# phekey read sequencer

phekey_seq (rtl/phekey_seq.sv) enables the array, times its settle window, scans the 16 rows and shifts the 256 bits out. It has three clock domains. START clocks its own request flop, the settle domain runs on CLK_SETTLE (100 kHz) and the read domain on CLK_READ (50 MHz). The domains meet only through two-flop synchronizers and through the window count, which is static once a START has been taken. It is built from sky130_fd_sc_hd cells by the stock OpenROAD flow and is co-simulated as RTL in the whole-circuit testbench.

## 1. Operation

A rising edge of START sets a request flop and samples SETTLE_COUNT and SETTLE_SCALE. The request crosses into the settle domain through two flops and is accepted at the third CLK_SETTLE edge after START, 2 to 3 periods later. The flop that carries it across also clears it. Acceptance clears READY, raises EN_ARRAY if it is not already high, and loads the window counter with SETTLE_COUNT x 2^SETTLE_SCALE. READY rises when the counter has run out, one period after acceptance for a window of 0 or 1.

The read domain is held in reset while READY is low, and its reset is asserted without CLK_READ. At the first CLK_READ edges after READY its reset is released through a two-flop synchronizer. EN_READ then powers the read periphery, and after a wake-up of four cycles the rows are read in turn. Row r is selected on the falling edge in the middle of its first cycle, its supply rises at the next rising edge, and its sense amplifiers fire during that second cycle. The shift register loads Q at the rising edge that ends the second cycle, and SDO carries column 0 first. The next row is read while the previous one shifts out, so the 256 bits leave without a gap. DONE rises after the 256th bit and drops EN_ARRAY.

A new START restarts the run from any state. It masks DONE from its own edge, so DONE falls without CLK_READ, and READY falls at acceptance, which resets the read domain. Each rise of READY therefore starts exactly one readout.

## 2. Pin timing

The timing of each pin is given in the next table. Edges of CLK_READ are counted from the first rising edge after READY rises (edge 1).

| pin | timing |
|---|---|
| RST_N | Asserted: every output low at once, without a clock. Released: through a two-flop synchronizer in each clock domain. |
| START | Rising edge sets the request. Accepted at the third CLK_SETTLE edge after it. STARTs less than 4 CLK_SETTLE periods apart may merge into one run. |
| SETTLE_COUNT, SETTLE_SCALE | Sampled at the rising edge of START. Window of SETTLE_COUNT x 2^SETTLE_SCALE periods, a window of 0 counting as 1. |
| EN_ARRAY | Rises at acceptance of the first START after RST_N, and at the START edge itself after a finished run, because DONE is masked from that edge. Falls with DONE or at RST_N. The window is counted from acceptance in both cases. |
| READY | Falls at acceptance, rises at the CLK_SETTLE edge that ends the window. |
| EN_READ | High from CLK_READ edge 3 to edge 265. |
| ROW[r], ROWREF, READ | High from the falling edge after edge 7 + 16r for one cycle. |
| ROWPWR[r], ROWPWRREF | High from edge 8 + 16r to edge 9 + 16r. |
| Q[15:0] | Loaded at edge 9 + 16r. |
| SDO, SDO_VALID | Bit n (row n / 16, column n mod 16) from edge 9 + n to edge 10 + n. SDO_VALID is high from edge 9 to edge 265. |
| DONE | Rises at edge 265, 264 cycles after edge 1. Falls at the rising edge of START. |

CLK_READ may run before READY, since nothing in the read domain moves while READY is low. It may also stop during a readout, which resumes at the next rising edge with no bit lost. A row whose supply is up when the clock stops stays powered until the clock runs again.

## 3. Testbenches

Two Icarus testbenches in tb/ check the RTL, and both run as the command bench `seq` (`make -s seq-bench seq-reset`). The self-checking testbench drives the sequencer against tb/array_model.sv, a 16 x 16 array holding a pseudo-random word that most cases renew, which checks the protocol on every cycle: each enable changes only while its clock masks it, one row is powered for at most one cycle, the word line opens only after the wake-up and with the array enabled, and Q changes only in a read. A monitor checks every rise of READY, which must give exactly one readout with one rise of EN_READ, at most 256 valid bits and DONE 264 cycles after the first edge. The cases are listed in the next table.

| case | checked |
|---|---|
| normal run, CLK_READ running before READY | READY and EN_ARRAY timing, no row or output event before READY, the word in order |
| second START, CLK_READ stopped | DONE falls within 5 ns of START, READY falls at acceptance |
| window of zero, START just before a settle edge | READY one period after acceptance |
| window of one | READY one period after acceptance |
| window with a scale (5 x 2^3) | READY after 40 periods |
| START during the window | window restarts from the second START |
| START during a readout paused with CLK_READ stopped | readout aborted, EN_ARRAY held, a new word follows |
| START during a running readout | DONE and EN_ARRAY never drop for the overtaken readout |
| RST_N during a readout | every output idle within 1 ns |
| two unread runs, then CLK_READ started late | one readout, the newest word |
| CLK_READ stopped after 130 bits for three settle periods | DONE, READY and EN_ARRAY held, the whole word after restart |
| two STARTs between two settle edges | one run and one word |
| RST_N during the window, then a new run | every output idle within 1 ns, the next run normal |

The reset testbench holds every input but RST_N and the clocks quiet and known, and counts the outputs that are neither 0 nor 1: 1 ns after RST_N falls, on both clocks for ten settle periods after its release, and on every read cycle of the run that follows. It prints the largest count as reset_unknowns.

The planted fault tests/faults/settle_one_short.patch ends the window one period early. The self-checking testbench reports 6 failures with it (a scratch copy of the tree, patched and built with `make -s build/tb/phekey_seq_tb.vvp build/tb/phekey_seq_reset_tb.vvp`).

## 4. Flow

flow/flow.py takes rtl/phekey_seq.sv through OpenROAD-flow-scripts on sky130hd (flow/config.mk, flow/phekey_seq.sdc) in build/flow/, then times the routed design and computes its energy. The flow repairs at two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with setup and hold margins of 0.2 and 0.1 ns. The SDC applies a derate of 5 % to early and late paths. Its constraints are given in the next table.

| item | value |
|---|---|
| clk_settle on CLK_SETTLE | 10000 ns |
| clk_read on CLK_READ | 20 ns |
| clk_start on START | 20 ns (one host cycle) |
| clock groups | all three asynchronous |
| clock uncertainty | 0.25 ns setup, 0.05 ns hold |
| Q[15:0] input delay | 4 to 8 ns after CLK_READ |
| SETTLE_COUNT, SETTLE_SCALE input delay | 0 to 4 ns after START |
| read-domain outputs | 0 to 4 ns output delay on clk_read |
| READY, EN_ARRAY | 0 to 2000 ns output delay on clk_settle |
| RST_N | false path (asynchronous, synchronized in each domain) |
| drive and load | buf_2 on every input, 20 fF on every output |

flow/timing.tcl loads the routed database with its extracted SPEF, applies the SDC again and reports setup, hold, recovery and removal at each corner, then runs check_antennas. Route violations are the detailed router's DRC count plus the nets with antenna violations. The tie cell conb_1 gets one free site on each side before every legalisation (flow/padding.tcl), because it breaks npc.2 beside some cells.

The results of `signoff sim signoff/phekey.toml flow --corner tt -j 2` are given in the next table, all from the routed layout.

| figure | value |
|---|---|
| routing violations after detailed route | 0 |
| antenna violations (nets) | 0 |
| worst setup slack, slow / fast (ns) | 3.560 / 4.955 |
| worst hold slack, slow / fast (ns) | 0.286 / 0.091 |
| flow run time | 187 s wall, 265 s CPU on two cores |

## 5. Energy

The sequencer's energy is taken over one whole run at typical (tt, 25 C, 1.80 V Liberty): a settle window of 320 periods, the typical 95 % time of 3.2 ms, then the readout at 50 MHz, with CLK_READ running from READY to DONE as in the whole-circuit testbench. The routed netlist is simulated in Icarus with the kit's functional cell models and a unit flop delay (tb/phekey_seq_power_tb.sv), against the array model. OpenSTA's report_power then takes every cell pin's activity from the VCD, with the wiring from the routed SPEF. Because OpenSTA takes a clock network's activity from its clock, each clock is given its mean period over the dumped span. The zero-delay simulation carries no glitches. The run is dumped whole and in its two parts, whose energies add up to the whole within 0.1 %.

The figures of the same run are given in the next table.

| part | span | mean power | energy (pJ) | per bit (pJ) |
|---|---|---|---|---|
| settle, START to READY | 3.229 ms | 0.315 uW | 1018 | 3.98 |
| readout, READY to DONE plus one cycle | 5.31 us | 327 uW | 1736 | 6.78 |
| whole run | 3.234 ms | 0.851 uW | 2753 | 10.75 |

Leakage is 3.2 nW, about 10 pJ of the run. The sequencer takes about 13 times the energy of the array, precharge and sense amplifiers (0.84 and 0.64 pJ per bit at tt on transistors), and no limit applies to it. Most of it is clock power: the settle domain's 35 flops are clocked 323 times, and the read domain's flops and clock tree take about 6.5 pJ a cycle.
