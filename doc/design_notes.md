# phekey design notes

These notes keep each design failure met while building phekey, with its cause and its fix, and the record of the attempts on rows that are not met. Figures name the run that made them. All figures here are from schematic simulation in ngspice 45 with the kit's combined SKY130 models, unless a line says otherwise.

## 1. Design failures

### 1.1 The island junction drowned the middle node in rounding noise

The first cell instanced the island junction as the kit's sky130_fd_pr__model__parasitic__diode_pw2dn. A DC sweep of the net current into X gave random values of 1e-8 to 5e-7 A, where fA were expected, and a start-up transient pulled every X to ground. The card's series resistance of 900e-12 ohm per unit area puts a branch of about 2e9 S on X, and double-precision rounding of the node voltages then leaves currents of 1e-7 A in the solution. The cell now carries the same card under its own name (island_pw2dn) without the series resistance, and the same sweep gives a smooth curve from +0.31 pA at X = 0 to -0.31 pA at X = VDD, crossing zero 0.2 fA from VDD/2 for the nominal cell.

### 1.2 A deep n-well at X cannot balance the island

The plan balanced the island junction with a matching p-well island at VSS inside a deep n-well at X. That deep n-well has its own junction to the substrate. From the kit's ps2dn card (jsw = 8.1e-16 A/um), a 3 um x 3 um well puts about 10 fA on X at 27 C and about 10 pA at 85 C, which is as large as the leakage itself. No deep n-well is tied to X. The island's current (84.8 fA at 85 C, tt, from `python3 sizing/sweep.py`) is taken out of X instead by 0.12 um of extra drain length on the lower leaker. A single-device run at 85 C gave 72 fA for 0.10 um of added length, which scales to 86 fA at 0.12 um. The two junctions follow different temperature laws, so the balance holds at 85 C and leaves 2.5 fA of excess pull-down at 55 C (0.19 % of the leakage).

### 1.3 A plain inverter's threshold moves ten times its budget

DC sweeps of the cell inverter (nfet_01v8 against pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt at L = 0.15 to 1 um) found no size whose threshold moves less than 29 mV over 0 to 85 C and 1.62 to 1.98 V, against the plan's 7 mV. The sizing sweep (inverter_threshold.csv) found 65.7 mV for its best pfet_01v8 size. The threshold of a CMOS inverter follows the difference of the two devices' threshold voltages and mobilities, and these drift differently with temperature. This is the first of the attempts recorded in section 2.2.

### 1.4 Powering the row kicked X up by 170 to 240 mV

With the first inverter (nfet 0.42/0.25, pfet_01v8_lvt 0.84/0.35) the sample bench read 0.60 ones at tt. A transient of cells preset to X from 0.5 to 1.3 V, whose row was then powered through the row driver, showed that the read threshold sat 172 mV below VDD/2 at 27 C, 1.8 V (100 mV at 1.62 V, 244 mV at 1.98 V). The pfet's inversion charge forms as VDDR rises and couples into the small X node. The pfet is now the smallest lvt gate (0.42/0.35), and a MIM of about 4 fF on X divides what remains of the kick (section 2.2).

### 1.5 The temperature loop ran every point at 27 C

The sample deck set the temperature and then called `reset`, which reloads the circuit with the deck's own `.temp`. Every point of the first sample run was simulated at 27 C. The temperature is now set after each `reset`.

### 1.6 Branch currents near zero did not converge

With abstol at 1e-20 A, transients of the array stopped at their first time point ("timestep too small") on the branch of a voltage source that drove a gate through 100 ohm, then on the whole bench's supplies and on the outputs of the digital-to-analog bridges. The branch current of such a source sits near zero, where its convergence test is the absolute tolerance itself. Controls and supplies in the array benches are now Norton sources (a current into a resistor), and each bridge output sources a constant 1 uA.

### 1.7 The operating point of the free array fails at 0 C

At 0 C the operating point of the 256-cell array failed through gmin and source stepping, and ngspice went on with a transient from the failed point, so that every X sat near 0.45 V. The sample bench now finds each cell's equilibrium by relaxing X from VDD/2 over about ten relaxation times (15 s at 0 C, 0.7 s at 27 C, 0.05 s at 85 C) and powers the rows at the end of the same transient. A read 20 ns after power-up was lost at first, because breakpoints closer than 5e-5 of the maximum step merge and echoed times keep six digits, so the read now comes 1e-5 of the relaxation after the rows are powered, when X has moved by under 0.1 % of its way.

### 1.8 The co-simulated sequencer runs only once in a process

Icarus inside d_cosim refuses a second analysis ("This VVP simulation has already run"), so the whole bench cannot solve an operating point before its transient. Its reference is therefore solved at the end of the same transient: after the last bit the settle clock drops to 1 kHz, VDDA is held at VDD through a fixture conductance of 1 S and the cells relax for one more window length. Window and clock are set per temperature by altering the sources, not by `alterparam`, which needs a reload.

### 1.9 The whole bench spent its time in the load amplifiers

With fifteen full sense amplifiers as the other columns' load, one microsecond of readout took 45 to 118 s of CPU time. The other columns are now their gate loads as kit devices fifteen wide, and only the simulated column has an amplifier.

### 1.10 An analog settle clock made the whole bench an hour long

With CLK_SETTLE from a pulse source, each period of the settle window cost about 45 time points at 5 to 10 ms each, so the 10,000 periods of the typical window would have taken about 50 CPU minutes. CLK_SETTLE drives only the sequencer's RTL, so it now enters as a digital clock from an XSPICE oscillator (100 kHz, and 1 kHz at the slow corner), and the analog circuit takes long steps between the sequencer's events. The oscillator skips periods when a time step is longer than half its period: with steps of 1 ms, READY had not come 0.2 s after a window of 20,000 periods, and with steps of 5 us it came at 0.20005 s. The maximum step was therefore set to half the settle clock's period. Note 1.29 gives the cause (d_cosim's input queue of 128 events) and the step control that replaced it.

### 1.11 Echoed times lost the read timing

The whole bench first sampled the serial word on a grid of times that it built in its control section, and read every bit as 0 with 22 bits missing. Times substituted with `$&` keep six significant digits, which is 100 ns at 0.1 s, five bits of the word. The word is now sampled at each falling edge of the read clock, counted from the start, and only the samples whose valid flag is high are taken, in order.

### 1.12 At ss the whole bench never sees READY

At ss, where the settle clock's oscillator runs at 1 kHz (control input at 0 V) and the maximum step is 0.5 ms, READY had not come 5.12 s after START in both samples, although the window is 5.0 s. The cause was the bench's START source, `pulse(... 19.9n 1)`, whose last argument is a period of 1 s: START fired again every second and restarted the window, so only a window longer than 1 s, which only ss had, never ended. The sequencer alone in d_cosim at 1 kHz with that source gave READY for windows ending at 0.997 s and never for windows ending at 1.005 s or later. START is now a single PWL pulse, and a 2.5 s window gives READY at 2.505 s.

### 1.13 The sample bench ran past the 30-minute limit

The first sample bench reloaded the circuit for each of its temperature and supply points, about a minute a load with 256 cells and their mismatch, and then set each cell's start by 256 `alter` commands a point. Its runs in CI passed signoff's 30-minute limit and gave no figure. It now loads once, holds every X through one fixture to a single VDD/2 node, and does the hold, the relaxation and the read in one transient a point, with about twenty `alter` commands. A run takes 7 to 9 minutes in CI, and the bench's limit is set at 60 minutes.

### 1.14 The cell benches spent their time in the sparse solver

A settle run at ss did not finish in 12 CPU minutes, where the first cut's took about two. The relaxation of the 256-cell sample with its 512 hold sources is a system of 8741 equations, and a 6 s piece of it spent 18.8 of its 26.8 s of analysis in matrix factoring with ngspice's default sparse solver. With `.option klu` the same piece took 7.2 s (0.9 s factoring), and the settle bench at tt gave the same figures to four digits (t95 2.522 and 2.740 ms against 2.521 and 2.740 ms, band median 136.0 and 136.7 ms against 136.0 and 136.7 ms). The settle, start-up and sample decks now use KLU. The .noise runs of the model must not, because KLU breaks .noise in this ngspice.

### 1.15 No MIM pair fits within 8 fF on X

The least MIM the rules allow is 1 x 1 um, about 2.6 fF, and X already carries 2.8 fF towards VSS (island 1.8 fF, inverter gates about 0.5 fF, lower drain 0.3 fF) against 0.3 fF towards VDDA. A pair that puts X at VREF at enable therefore holds at least 10.8 fF. With the drawn island (2.81 um2, 6.96 um) the cell carries 12.3 to 14.1 fF over the corners (`python3 sizing/readpath.py --figure start`). The pair is kept, because a single MIM to VDDA gave 5.2 to 6.4 fF but a start level from -71 to +79 mV. C_X stays listed as unmet.

### 1.16 The start level follows the island junction

The island's junction capacitance roughly doubles from sf to fs, so the start level of X at enable moves by about 100 mV over the process corners: +0.5 mV at tt, -33 at ss, +45 at ff, +47 at sf and -52 at fs with the VDDA MIM at 1.0 x 2.5 um, which sits midway between fs and sf. The budget of 30 mV is not met and stays listed.

### 1.17 Crowbar current without gate area on X

A long pull-down on X, which would cut the cell inverter's current at VREF, adds about 3 fF to X. The pull-down now runs through an nfet 0.42/4.0 um with its gate on VDD, which holds the current at 3.1 uA at tt (limit 4 uA) and adds nothing to X.

### 1.18 Pass gate ceiling and replica pull-up at fs

A nfet_01v8 pass gate held BL near 0.65 V at fs, 85 C, 1.62 V and squeezed the difference of cells at VREF +- 20 mV to about 10 mV, so the pass gate is lvt. With a pull-up of L = 0.35 um the replica still took BLR to within 9 to 12 mV of the ceiling less 0.1 V at fs, with one read error in one sample and a +-100 mV margin of 0.3 to 26 mV. At L = 0.42 um the readout bench reads without error at every corner in both samples, with a least +-100 mV margin of 60, 46, 56, 46 and 34 mV at tt, ss, ff, sf and fs and 62 to 66 mV of headroom at fs (`signoff sim signoff/phekey.toml readout --corner C`). The length trades fs against ss and sf, so length alone cannot reach 50 mV at every corner.

### 1.19 Sampling gate and amplifier pair

A sampling gate with equal halves left -10 mV on XR, because the pfet's body effect leaves it less channel charge, so the pfet is lvt. Half-length dummies cut the injection's move over temperature from 8 to 2 mV but added 2.5 fF to XR, so X took 10 mV more kick than XR, and they were removed. An nfet_01v8 input pair in the amplifier gave 7.9 mV of offset but turned off at the bitline levels of ff and fs and inverted its decisions at ss with inputs at 0.5 V, and latch pfets of nfet_01v8's family hung near 0.6 V at ss, 0 C, 1.62 V. Both are lvt now, at an offset of 14 to 21 mV one sigma against the budget of 10 mV.

### 1.20 The row supply glitched at wake-up

The row header's drain junction and overlap coupled about half of the VDDP ramp into VDDR (0.55 to 0.62 V), which would have kicked every X of the array. IDLE is now a NAND of EN_READ and VDDP on VDD, so the clamps hold at full strength while VDDP ramps, and the VDDR clamp is 1 um wide. The glitch is 45 to 53 mV (`python3 sizing/periphery.py`). In the same work VDDP, which floated on fA currents and made the operating point fall back to a transient at ss, got a clamp to VSS while EN_READ is low, and SAE, which fired once at wake-up while the long delay chains settled, is now gated by IDLE in logic.

### 1.21 Data-dependent droop while the word line is open

Cells at VSS charge their bitlines fastest, which the sizing against inverters at VREF left out. A 112 um hvt header gave -28 mV against the reference row with every input at VSS, and the 224 um header gives -9 to -13 mV over the corners against the budget of 4 mV. About 700 um a row driver would be needed, roughly 0.4 pJ/bit more, so the droop stays listed. The readout bench's own droop gap, with its pattern, is 1.2 to 3.5 mV.

### 1.22 The whole bench lost the settle clock's edges

d_cosim takes the settle clock's edges only at analog time points. With analog steps of 2.5 ms READY never came, and at 0.25 ms a step rejected across READY left Icarus ahead of the analog solver and ended the run in a time reversal error. The whole bench runs its settle clock, an XSPICE NAND ring, at 1 kHz, and holds its steps at 50 us or less where the sequencer changes an output (note 1.29).

### 1.23 The sample bench cannot read the array within CI's time

The sample bench of revision 2 was first built on the whole array, its 256 cells read row by row through row drivers, pass gates, bitlines and sense amplifiers at each of the seven temperature and supply points (benches/sample_read.sp). Its settling phase ran at steps of about 64 ps with the periphery in the circuit, about 30 ms a step, and a 730 ns read of the 16 rows took about 7 CPU minutes, so one run would take about 50 CPU minutes and the ten runs of CI over 8 hours. The sample bench in CI therefore settles a 256-cell sample of loose cells, as the settle bench does, and takes sign, flips and ones from each settled node against VREF, which the replica read makes the read threshold up to its own offsets. The read through the array is kept as `make sample-read`, and its cost and the drift of the read offsets stay listed.

### 1.24 The readout bench's loads and measures

With 240 load cells drawn as instances, the readout bench ran at about 6 ns of simulated time a minute. Its generator (benches/make_readout.py) now copies the drawn device lines of each block fifteen wide. Three measures of the first deck were wrong: a `meas` result named like a node (`ceiling`, `q0`) failed, `ln` broke a parameter name because it is a function in ngspice expressions, and a node name built inside a while loop measured the wrong row, so those measures are written out for each read.

### 1.25 Layout rule slips while drawing the column

Each slip below was found by Magic's or KLayout's DRC or by netgen and mended in layout/column.py.

- An island 1.1 um tall left the n-well above and below it under the 1.27 um spacing (nwell.2a); islands are 1.27 um tall.
- A butted tap sat 0.29 um from the leaker gate (poly.6, 0.30 um); sources beside a butted tap are 0.30 um.
- On 0.15 um gates the gate-pad li came 0.163 um from the contact li (li.3); pads sit 0.27 um above the diffusion.
- The VDDA plate, run up to its rail, came 1.125 um from the next row's capm (capm.11, 1.34 um); the plate stops short and a met2 jog reaches the rail.
- The lvt pass gate's lvtn was 0.11 um from the inverter gate on the shared diffusion (lvtn.3b, 0.415 um); the contact between them is 0.6 um.
- Gate pads of shorter diffusions fell outside the row's npc band and LVS saw open gates; diffusions of a row are top-aligned under one band.
- Adjacent nsdm and psdm were 0.35 um apart (0.38 um); each row has one implant band.
- Two overlapping mcons on one li formed a contact longer than 0.17 um (ct.1_b); the second was dropped.
- The WL rail under the X island coupled 0.33 fF to X; WL and Y run below the pfet, 0.03 fF.
- XR had 1.75 fF of extra wiring with its track 0.14 um from VREF; the sampling gate sits beside its riser, 1.38 fF.
- Unequal INP and INN tracks in the amplifier gave 2 % of BL to BLR mismatch; the input pair lies under BL and BLR, 0.6 %.
- Amplifier n-wells of abutting columns were 1.02 um apart (1.27 um); the amplifier is as wide as the column.

### 1.26 Drawing the column against the final netlists

The amplifier's lvt pair (4/0.5), lvt latch pfets (2/0.7) and latch nfets (1.5/0.5) were drawn as two fingers a side after LVS found the older sizes. Once the sampling gate's dummies were dropped, its XR riser landed on the VSS strap and shorted XR to VSS; the gate was moved. The lower drain's 0.17 um would have widened the island, so the tap-to-ring margin went to 0.29 um and the island stays 2.21 x 1.27 um. The 2.5 um VDDA MIM left no room for a via2, so the VDDA plate is a full-height met3 strip joined across the rows. With the OUTN column beside INP, BL took 0.56 fF from OUTN and one sample at sf read BL 51.6 mV below BLR as 0; static VDD beside INP and IDLE beside the latch bring that coupling under 0.01 fF. The drawn X carried 2.9 fF of wiring to fixed rails against 0.6 fF to VDDA, which the divider of the netlist left out, so the extracted cell started 97 mV below VREF at ss and its t95 there was 1.70 and 1.83 s. The VDDA MIM is now 1.1 x 3.22 um, sized with the redrawn cell's extracted wiring (3.0 fF to fixed rails, 0.68 fF to VDDA), and puc_cell and ref_cell carry that wiring as wire estimates, which the LVS netlists leave out. The extracted cell starts 0.5 and 0.4 mV above VREF at tt, and its t95 at ss is 478 and 816 ms (`signoff sim signoff/puc_cell.toml settle --corner ss`). The start level spreads over about 70 mV across the corners, and C_X is 18.3 to 20.1 fF.

### 1.27 Two sign errors at fs from a short relaxation

At fs, sample 1 of `signoff sim signoff/phekey.toml sample --corner fs` counted two sign errors, both from cell (11, 2) at 0 C, 1.62 V and 1.8 V. Its hold gave I0 of +3 and +7 aA, while its settled node lay 0.2 and 0.6 mV below VDD/2. A nominal cell released 50 mV from its equilibrium showed the cause. Near equilibrium it relaxed with 2.8 s at ss and 1.9 s at fs at 0 C, 0.47 s at fs at 27 C and 11 ms at fs at 85 C (3.1, 3.8, 0.51 s and 12 ms with the divider of note 1.26), so the bench's 15 s at 0 C and 2 s at 27 C were only four to eight relaxation times, and a balanced cell had not yet crossed. The relaxation is now 40 s at 0 C and 5 s at 27 C. The step limit matters as much. At 0 C, 1.62 V the same cell ended 2.1, 3.2 and 2.8 mV above VDD/2 with steps of at most 0.4, 0.15 and 0.02 s, and 0.44 mV with 0.05 s, which is its I0 of 3 aA over the cell's conductance, while the 0.4 s and 0.15 s runs took twelve times the CPU time of the 0.05 s one. A balanced cell's end point thus carries an error of a few mV that depends on the step. The step limit is now 1/800 of the relaxation, which gave the value that I0 predicts. Cells that rest within a few mV of VDD/2 remain at the edge of what the transient resolves.

### 1.28 The energy measure read a negative energy

The energy bench's sample 1 at tt printed -10.6 pJ for the drivers, where sample 2 gave +168 pJ. The transient's own points, written out and summed by the trapezoidal rule, give +181 pJ for sample 1, and ngspice's integ() function gives the same. ngspice's `meas integ` misread the run, whose window holds steps of 2.5 us beside the read's steps of 20 ps. The bench now reads the running integral from integ() at enable and at the last bit. A failed read of either end sets that supply's energy to -1, so that the post still refuses it.

### 1.29 The whole bench spent its time in steps where the sequencer was idle

The whole bench held every step at 50 us to protect d_cosim, about 300,000 steps at ss, so both ss runs stopped at the bench's 20-minute limit. d_cosim runs Icarus only after a step has passed its error test. Icarus gets ahead of the analog solver only when it changes an output inside a step that is then cut back and rejected, and the sequencer changes outputs only at EN_ARRAY, READY and the read. Breakpoint trains now hold the step at 41 us or less from START through the first settle periods and from two periods before the window ends to the last read cycle. Elsewhere the step may grow to a tenth of the relaxation time and at most ten settle periods, so that d_cosim's input queue of 128 events never fills. At tt the figures, READY, DONE and every equilibrium are unchanged within 0.05 mV, the run takes 22,069 steps, and the ss runs finish in about ten minutes with no time reversal in their logs. The read now takes most of a run's time.

### 1.30 A pulse train of zero width set no breakpoints

The first breakpoint train was a triangle (zero pulse width, period equal to rise plus fall), and it set no breakpoints at all. The trains are trapezoids with equal rise, width and fall.

### 1.31 DONE was recorded on the hold time at ss

Echoed times keep six digits, so at ss DONE at 2.508025 s was written as 2.50802 s, equal to the hold time, and the post refused both runs. The read times are written with `print` at full precision.

### 1.32 The start level follows both the device and the capacitor corner

The MIMs follow the capacitor corner, while the island junction and the gates on X follow the device corner. The crossing runs (doc/readpath.md section 6) put X at enable at -73 mV with ss devices and low R and C and at +82 mV with ff devices and high R and C. It also moves with supply, from -22 mV at 1.62 V to +32 mV at 1.98 V at ss, 0 C, where t95 becomes 641 and 856 ms. A divider whose two sides follow the same corner would be needed, and it is not made. The cases are listed.

### 1.33 The readout bench's operating point failed with X free

At ss, 0 C, 1.98 V the operating point of the readout bench failed through every gmin and source-stepping method, and the transient operating point that followed had not finished after 20 minutes. The cells' middle nodes have no defined operating point when they float. The bench now holds each X at VDD/2 for the operating point alone (`time <= 0`). Sample 1 gives the same margins within 1 uV with either deck.

### 1.34 The settle bench read the start level before VDDA had risen

At ss, 0 C, 1.62 V the enable switch's high-threshold pfets charge the 256 cells' VDDA plates slowly, so VDDA is at 1.585 V 2 us after enable and reaches 1.62 V by 20 us. The settle bench read X 2 us after enable and printed the start offset about 18 mV low. It now reads X 30 us after enable. The t95 is taken from crossings and did not change.

### 1.35 The whole bench's reference fell short of ten relaxation times

With the reference relaxation set to exactly ten relaxation times, the CI run of commit 47006f5 refused both whole runs at tt, because the six-digit records gave 0.7 s of relaxation against ten times 0.07 s, which is 0.7000000000000001 in the post's arithmetic. The deck now relaxes for eleven relaxation times, and the post keeps its check as it is.

### 1.36 The extracted cell's settle run gave no value

In the CI run of commit 58c5bd6 both settle runs of signoff/puc_cell.toml gave no value, because at least one cell gave no crossing of its 10 % band after the start level, which is now read after VDDA has risen (note 1.34), while that configuration, unlike phekey.toml, did not let the band measure fail. Its entry now lists tband with tlast, and `signoff sim signoff/puc_cell.toml settle --corner ss` gave t95 of 474 and 795 ms.

### 1.37 Rounding beside X decided the sign of balanced cells

The last sign errors (cell (3, 9) of fs sample 2 with I0 of +15 aA, and three cells of `make sample-large`) came from the simulator, not the cell. A lone cell held at targets 1 mV apart at fs, 0 C gave currents into X that stepped by multiples of about 6e-18 A on top of a smooth slope of 5e-18 A per mV. The 256-cell array gave the same steps with the operating point's tolerances tightened to 1e-9, so they are not a convergence error. The kit's nfet_01v8_lvt places internal drain and source nodes (nrd = nrs = 0.14/w) and a body resistor network (rbodymod = 1) beside X, behind 0.005 to 0.05 S. Near 0.8 V the double-precision rounding of those nodes leaves about 6e-18 A in the balance of X, which is the I0 of a cell 1 mV from balance at 0 C. The sample bench now places the simulator's ground at VDD/2, with the rails at +-VDD/2. The same sweep then gives a smooth curve within 2e-20 A, and the cell's I0 moves from -2.94e-16 A to -2.815e-16 A, the value that the kit's model gives with both resistances removed. Moving VSS off ground exposed the kit's ps2dn well diode, whose 0.03 nohm series resistance put up to 25 mA of rounding current on VSS, the fault of note 1.1 again. The cells now carry that diode without its series resistance, as a subcircuit like the kit's, because an instance of a plain diode changed the order of the mismatch draws. Its reverse current at 1.8 V equals the kit card's to eight digits at 0, 27 and 85 C. The bench also takes I0 from its own held operating point and solves the equilibrium of each cell that relaxed within 50 mV of VDD/2 by two Newton steps through held operating points, so that the settled node no longer rests on the transient's resolution. Farther from 0 V the rounding returns and swamps the slope of a cell near a rail, so those cells keep their relaxed node. Saving only the nodes that the records read took the run from 118 to 89 s of CPU.

### 1.38 The replicas drew 73 uA from VREF while the macro was idle

read_ctrl made SMP = not (EN_READ and READ) on VDD, so SMP stayed high before the first START and after DONE, while EN_ARRAY held VDDA at VSS. Each sampling gate then held XR near VREF, and the upper leaker, whose drain sits on VDDA, conducted from XR into VDDA with about 0.9 V between its gate and VDDA. The idle bench (`signoff sim signoff/phekey.toml idle --corner tt`, schematic, the full 16 x 16 array) gave 73.3 uA from VREF before START and after DONE, with VREF fed through 1 kohm. SMP is now EN_ARRAY and not (EN_READ and READ), with EN_ARRAY inverted on VDD by a high-threshold pfet and a series pfet of twice the width in SMP's pull-up. The same bench then gave 0.0002 nA at tt and at most 0.11 nA (sf, 85 C) at the five corners. While the array is enabled SMP behaves as before.

### 1.39 The idle bench stopped at ss for too small a step

At ss, 0 C, 1.62 V the idle bench's transient stopped at 28.4 us, 8 us after EN_ARRAY rose, with "timestep too small" on the branch of the VDD ammeter, which carries a few pA there. With reltol at 1e-3 it ran to its end in 61 s of CPU, and with the trapezoidal method at 1e-4 in 35 s. The two agreed within 0.03 nA on every current, so the deck keeps gear and takes reltol 1e-3, which the energy bench also uses.

### 1.40 Two STARTs between settle edges gave no run

The first sequencer captured START in a toggle flop, which flipped back when a second START came before the settle domain had sampled it, so the run was lost. START now sets a request flop that stays set until the settle domain's synchronizer has taken it, and the self-checking testbench has a case with two STARTs between two settle edges, which the old RTL fails with 5 failures.

### 1.41 DONE stayed high after a window of zero

While the request was being completed, DONE was masked by the request, its synchronizer and a flag that covered one period past READY, so after a window of zero the mask had not lifted when the 264-cycle readout ended (6 failures in the testbench). The mask is now the request and its synchronizer alone.

### 1.42 Flow and power analysis traps

The flow took abc's clock period from the first `-period` of the SDC, a Tcl variable there, and wrote an empty period, so ABC_CLOCK_PERIOD_IN_PS is set. set_placement_padding takes master names, not library cells (DPL-0039). This OpenROAD has no `-corner` on report_worst_slack, so the slacks come from report_checks per scene. The first power report annotated only 77 pins, because a VCD dumped at depth 1 holds only the top nets, and then gave 363 uW, because OpenSTA takes a clock net's activity from its SDC clock. The netlist is now dumped at depth 2, the parser fails on any pin without activity, and each clock gets its mean period over the dumped span.

### 1.43 The model's held currents were lost in the node tolerance

With X held through 1 nS at 0.9 V, the default voltage tolerance of about 90 uV is 9e-14 A, about 40 % of the leakage, and the held sweeps moved by up to 1 mV. A tighter reltol made them take minutes. Near VDD/2 the hold is now only a few times stiffer than the cell (1 pS at 0 and 27 C, 20 pS at 85 C) with a line through three targets, and a 20 fS hold, which sent the operating point into its transient fallback at 0 C, is not used. After the 2.5 s settle transient every held X converged at VDD until a `reset` cleared the solver's state, which keeps the mismatch draws.

### 1.44 The model's drift of λ was fitted over every cell

The rails bend λ of the cells far from balance, and a fit over all 256 cells left a residual of 0.012 to 0.019 and gave 3.1 % of flips. Fitted to the cells within 100 mV of balance, the residual is 0.0015 to 0.002 and the flips 0.33 %. The far cells never change their bit, so the flips do not depend on their fit.

### 1.45 The read-timing deck's first cut

With 16 full column slices the read-timing deck took 115 CPU s at tt. Columns 1 to 15 are now copies of the kit devices 15 wide on lumped bitlines, as in the readout fixture, for about 14 s. At a step limit of 200 ps the word line's rise read 0.38 ns against 0.23 ns at 20 ps, and trtol = 1 with a 100 ps limit matches the 20 ps run within about 10 ps.

### 1.46 The row headers leak while the periphery is up

The idle bench's ready state (EN_READ high, CLK_READ stopped) drew 0.42 uA from VDD at tt and 165 uA at ff, 85 C, 1.98 V. An operating point of that state at ff, with every device's current saved, put 9.5 uA into each of the 17 row drivers' pull-downs, which hold their row supplies at VSS against the off leakage of the row header (16 fingers of 14 um of pfet_01v8). During a readout of 264 cycles this is about 6.7 pJ per bit at ff, where no energy limit applies, and 0.02 pJ per bit at tt. High-threshold headers would cut it at the cost of the row droop, which already misses its budget, so the headers are left as they are and the state is listed.

### 1.47 The sample read outgrew the machine and took a post it could not run

The deck of note 1.23 saved every node and relaxed the array with the periphery in the circuit, so a run grew to 5.8 GB in 22 minutes without finishing its first point. The sample read now settles the loose sample with the sample bench's own deck, holds each X of the array at its settled level for the operating point, releases it 15 ns before its row's read, saves only the nodes that the records read, and reads each point in its own process. A point then takes 11 to 13 CPU minutes at 2.0 GB. signoff refuses a post beside a command bench, so the bench's driver runs the post and prints the figures. The first post took any negative bitline or Q as the sentinel of a missing measure, and at sf, 27 C a bitline sits 5.5 mV below VSS at SAE, so only the exact sentinel now marks a missing measure and Q must lie within 10 % of a rail.

## 2. Rows not met

### 2.1 Settle time at ss, 0 C, 1.62 V

With both leakers saturated, X relaxes with τ = C_X (V_A + VDD/2) / (2 I_leak). The sizing sweep gives I_leak = 9.8 fA and V_A = 0.94 V at ss, 0 C for W = 0.42 um, L = 0.5 um, and C_X is about 4 fF with X low and up to about 9 fF with X high, because of the inverter's gate. So τ is 0.4 to 0.8 s, and t95 is about twice τ. The limit of 20 ms would need about forty times the leakage at the same C_X.

Each attempt is one run of `signoff sim signoff/phekey.toml settle --corner ss` (two fixed-seed samples of 256 cells), in a copy of the project where the attempt changes the cell. Attempts 1 to 3 each have a record of their change, run and figures (settle attempts 1, 2 and 3), which the locked settle rows name.

| attempt | change | t95 at ss, two samples (ms) |
|---|---|---|
| reference | W = 0.42 um, L = 0.5 um, inverter of section 2.2 attempt 2, no MIM | 1729 and 2302 |
| 1 | the same with both leakers W = 4 um, ten times the leakage | 209 and 222, with 0.34 and 0.41 ones |
| first cut | W = 0.42 um, L = 0.5 um, inverter of attempt 4 with the MIM on X | 2630 and 2500 |
| 2 | start level near VREF: a MIM from X to VDDA and one from X to VSS place X within 16 mV of VREF at enable, W = 0.42 um | 229 and 204 |
| 3 | the same with both leakers W = 4 um | 47 and 64 |

Attempts 2 and 3 ran with the settle deck of revision 2, which starts each cell as the product does with VDD long up (X held at VSS, then VDDA raised) and takes the final bit against VREF. Attempt 2 is the cell of revision 2 as it stood while the read path was being sized (start offset 11.6 and 11.4 mV at ss, band median 2.86 and 2.84 s); the run of the landed cell is in the README's results. Attempt 3 also moved the start level to -12 mV, because the wide leakers' junctions change the divider. With a start within δ of the threshold, t95 is about τ δ / a and grows as C_X δ / √W. Scaled from attempt 2, 20 ms at ss would need a start offset near 1 mV on every cell, which is below the spread of the divider over the corners, or about a hundred times the leaker width, which would raise the flips about tenfold. The settle row and its stretch row stay unmet with the best figure printed.

### 2.2 Read threshold drift

The flips row rests on how far the read threshold moves over temperature and supply, and the function rows on where the bitline read sits against VDD/2. Two thresholds are therefore taken for each inverter, both from transients of preset cells whose row is powered through the row driver and whose word line then opens for 10 ns onto 35 fF. The kicked threshold leaves X free, so it includes the power-up kick and sets the ones share against each cell's settled X. The held threshold holds X through 1 mS, so it is the bitline read against X when the word line opens, which is what the function rows judge. The next table gives both at tt, at 27 C, 1.8 V and, in brackets, the range over 0 C at 1.62 V, 85 C at 1.98 V and 85 C at 1.62 V, in mV from VDD/2.

| attempt | inverter (nfet, pfet_01v8_lvt), X capacitor | kicked threshold | held threshold |
|---|---|---|---|
| 1 | 0.42/0.25, 0.84/0.35, none | -172 (kick run of section 1.4 only) | not run |
| 2 | 0.42/1.5, 0.42/0.35, none | -10 (-43 to +28) | +78 (+81 to +129) |
| 3 | 0.42/0.25, 0.42/0.35, none | -148 (-246 to -59) | -9 (-49 to +36) |
| 4 | 0.42/0.3, 0.42/0.35, MIM 1.4 x 1.4 um | -52 (-108 to +6) | +8 (-24 to +51) |

Attempt 2 centred the kicked threshold, but its long nfet could not discharge the bitline, so the whole bench at tt read cells up to 160 mV above VDD/2 as 0 (one and two errors in its two samples). Attempt 4 is the first cut: the held threshold stays within 51 mV of VDD/2 and a MIM of about 4 fF on X divides the kick by about three. Both thresholds still move by 100 mV or more over temperature and supply, against the 7 mV of the plan's budget.

### 2.3 Energy per bit

The energy bench (`signoff sim signoff/phekey.toml energy --corner tt`, two samples, settle window 116 ms, the typical 95 % time) gave 31.8 and 33.3 pJ per bit against the limit of 2 pJ: 20 pJ per bit from the shared drivers and 12 to 13 pJ per bit from the sixteen columns. An earlier run with a 55 ms window gave 5.9 and 9.1 pJ. An operating point 30 us into the run, before enable, showed where it goes: 0.83 nA from one column's own supply and 23 nA from the shared drivers, drawn for the whole settle window. This is static leakage of the read path (the row drivers' VDDR headers and word-line drivers, read_ctrl, the sense amplifiers and the precharge), which the plan's budget left out, because it counted leakage only while reading. The fix is to keep the read path unpowered until READY, or to build its idle devices from high-threshold transistors, and it is not made in this first cut.

Revision 2 keeps the read periphery behind the read_power header until READY. With the energy measure of note 1.28, `signoff sim signoff/phekey.toml energy --corner tt` gave 0.707 and 0.664 pJ per bit (schematic, 3.2 ms window) and 0.015 nA of gated leakage, so the row is met.

### 2.4 Readout at the fast corners

The readout bench forces a pattern and its complement on X (the rails and VDD/2 +- 150 mV) and reads the column at 50 MHz. With the inverter of section 2.2 attempt 2 it failed 8 reads at fs, 1.62 V, 85 C in both samples: cells 150 mV above mid-supply held Y at 0.48 to 0.62 V and did not discharge the bitline within the 10 ns word-line pulse. With the first cut's inverter, `signoff run signoff/phekey.toml` gave 0 errors at tt, ss and sf, 0 and 1 at fs, and 8 and 6 at ff, 1.98 V, 85 C. The failing reads have not been traced yet. The read threshold's move over corners (section 2.2) is the first suspect, and it is the next work on the cell.

### 2.5 Sign of cells that rest within a millivolt of VDD/2

The sign row compares each cell's settled node with the sign of its I0, measured with X held at VDD/2 through 1 nS. For a cell whose equilibrium lies within about a millivolt of VDD/2 the comparison rests on the transient's resolution, not on the circuit. Each attempt is one run of `signoff sim signoff/phekey.toml sample --corner fs` (two fixed-seed samples), or of its deck with the points named.

| attempt | change | result at fs |
|---|---|---|
| 1 | relaxation of ten relaxation times at 0 and 27 C (40 and 5 s), steps of 1/800 of it | the two errors of sample 1 gone; sample 2 has one error, cell (3, 9) at 27 C, 1.8 V, 1 uV below VDD/2 with I0 = +15 aA; 118 and 124 s of CPU a run |
| 2 | attempt 1 with reltol 1e-5, point 27 C, 1.8 V alone | the same cell 3 uV above VDD/2, on its side; 27 s against 21.5 s for the point |
| 3 | attempt 1 with reltol 1e-5, all seven points | stopped after 7 minutes with one point done, because the 0 C points take several times longer; not usable in CI |
| 4 | the simulator's ground at VDD/2, the well diode without its series resistance, I0 and the equilibrium of each cell within 50 mV of VDD/2 solved through held operating points (note 1.37) | no sign error in either sample; relaxed and solved nodes within 0.22 mV of each other; 89 s of CPU a run |

A lone nominal cell at fs, 0 C, 1.62 V, taken through the bench's own start with its I0 at VDD/2 trimmed to zero by 22.4 aA injected into X, ended 1.19 mV below VDD/2 after the bench's 40 s, and -0.23 and +0.84 mV after 160 s with steps of at most 0.05 and 0.2 s. Attempt 4 found the cause in the rounding of the leakers' internal nodes (note 1.37), which set a noise of about 6e-18 A on X, the I0 of a cell a millivolt from balance at 0 C. With the ground at VDD/2 the transient alone puts every cell on its side, and the solved node differs from the relaxed one by at most 0.22 mV. `signoff sim signoff/phekey.toml sample` then gives no sign error at any of the five corners in either sample, and the row is met.

## 3. Figures of the first cut

The figures of the first cut, from `signoff run signoff/phekey.toml`, are in the results table of the README, and the rows not met stand in signoff/pending with their figures.

## 4. Larger fixed-seed sample

`make sample-large` ran the sample bench with ten fixed-seed samples at tt (27 C, 1.8 V) and at ss (0 C, 1.62 V), on the schematic with the divider of note 1.26 and the solved nodes of note 1.37, outside CI. Each sample is 256 cells taken through the seven temperature and supply points, and its bits are the settled nodes against VREF, so the drift of the read path is not in these flips. The next table gives every sample.

| corner, sample | sign errors (bits) | flips (%) | ones share |
|---|---|---|---|
| tt sample 1 | 0 | 0.00 | 0.520 |
| tt sample 2 | 0 | 0.00 | 0.520 |
| tt sample 3 | 0 | 0.00 | 0.496 |
| tt sample 4 | 0 | 0.00 | 0.555 |
| tt sample 5 | 0 | 0.00 | 0.492 |
| tt sample 6 | 0 | 0.00 | 0.500 |
| tt sample 7 | 0 | 0.00 | 0.512 |
| tt sample 8 | 0 | 0.00 | 0.453 |
| tt sample 9 | 0 | 0.00 | 0.543 |
| tt sample 10 | 0 | 0.39 | 0.516 |
| ss sample 1 | 0 | 0.00 | 0.520 |
| ss sample 2 | 0 | 0.00 | 0.520 |
| ss sample 3 | 0 | 0.00 | 0.496 |
| ss sample 4 | 0 | 0.00 | 0.555 |
| ss sample 5 | 0 | 0.00 | 0.492 |
| ss sample 6 | 0 | 0.39 | 0.500 |
| ss sample 7 | 0 | 0.39 | 0.512 |
| ss sample 8 | 0 | 0.78 | 0.453 |
| ss sample 9 | 0 | 0.00 | 0.543 |
| ss sample 10 | 0 | 0.39 | 0.516 |

No sample has a sign error. Flips stay at or below 0.78 % and the ones share at 0.453 to 0.555 in all twenty samples. Relaxed and solved nodes differ by at most 0.11 mV at tt and 0.17 mV at ss. The run before note 1.37 found one sign error at tt (sample 10) and two at ss (samples 7 and 8), each a cell within a millivolt of VDD/2, and gave 0.449 for the ones share of ss sample 8. The same seed gives the same ones share at both corners in most samples, because the sign of I0 follows the mismatch of the pair, and both corners draw the same mismatch for a seed.
