# phekey sizing tables

The leaker pair, the cell inverter, the pass gate, the row driver and the sense amplifier's input pair are sized from the tables that `python3 sizing/sweep.py` writes to build/sizing/ (`make sizing` runs the same command). Every figure in this note comes from that command and is from schematic simulation of single devices or of small single-stage circuits in ngspice 45, with the models of the kit's combined SKY130 library. Nothing here includes layout parasitics. The full sweep is 29 ngspice runs, two at a time on one thread each, and took 64 s to 83 s of wall time.

## 1. Method

Each leaker is a sky130_fd_pr__nfet_01v8_lvt with gate, source and body at 0 V and the drain at 0.9 V (VDD/2). Every device has ad = as = 0.29 um x W and pd = ps = 2 x (W + 0.29 um). Decks that hold a leaker set gmin and abstol at 1e-20.

The figures are derived as follows, in sizing/measure.py:

- The slope factor n comes from a least-squares fit of ln I_D against V_GS over -50 to +50 mV at V_DS = 0.9 V.
- The DIBL coefficient is eta = n V_T d(ln I_D)/dV_DS, fitted over V_DS = 0.3 to 1.5 V at V_GS = 0.
- The relaxation voltage is V_A = n V_T / eta - VDD/2 at VDD = 1.8 V.
- Mismatch uses the kit's tt_mm section, which sets MC_MM_SWITCH = 1 itself, so that each device instance draws its own threshold shift. Each channel length is one run of 200 pairs with a fixed seed (`.option seed`, 1201 to 1205). Setting rndseed in .spiceinit did not repeat the draws in this ngspice, so the deck option is used.
- Delays are read from linearly interpolated crossings of the saved waveforms, and the inverter threshold V_M is where the DC transfer curve meets V_out = V_in.

## 2. Leakage

The leakage of one W = 0.42 um leaker at 0.9 V drain bias is given in the next table for the three conditions that bound the settling time.

| L (um) | ss, 0 C (fA) | tt, 27 C (fA) | ff, 85 C (fA) |
|---|---|---|---|
| 0.15 | 4.4 | 402 | 52 400 |
| 0.25 | 6.0 | 221 | 19 900 |
| 0.35 | 8.6 | 241 | 18 300 |
| 0.5 | 9.8 | 237 | 15 800 |
| 1 | 8.1 | 175 | 9 850 |
| 2 | 7.1 | 113 | 5 340 |
| 4 | 4.0 | 67 | 3 170 |

The leakage scales close to linearly with W (0.24, 0.44, 1.38 and 2.98 pA at W = 0.42, 0.84, 2 and 4 um, L = 0.35 um, tt, 27 C). At L = 0.35 um the extremes over all corners are 4.6 fA (fs, 0 C) and 27 pA (sf, 85 C). The table leakage.csv holds every W, L, temperature and corner.

## 3. DIBL and relaxation voltage

The next table gives n, eta and V_A at W = 0.42 um for typical and for the two temperature extremes.

| L (um) | n, tt 27 C | eta, tt 27 C (mV/V) | V_A, tt 27 C (V) | eta, ss 0 C (mV/V) | V_A, ss 0 C (V) | eta, ff 85 C (mV/V) | V_A, ff 85 C (V) |
|---|---|---|---|---|---|---|---|
| 0.15 | 1.567 | 42.0 | 0.06 | 42.8 | -0.06 | 35.3 | 0.52 |
| 0.25 | 1.367 | 20.8 | 0.80 | 21.9 | 0.55 | 22.7 | 1.01 |
| 0.35 | 1.312 | 14.1 | 1.50 | 19.0 | 0.70 | 14.2 | 2.05 |
| 0.5 | 1.274 | 11.8 | 1.89 | 16.0 | 0.94 | 12.0 | 2.49 |
| 1 | 1.234 | 10.7 | 2.09 | 9.7 | 2.04 | 11.9 | 2.45 |
| 2 | 1.265 | 8.8 | 2.80 | 8.2 | 2.75 | 9.7 | 3.36 |
| 4 | 1.285 | 7.8 | 3.35 | 7.6 | 3.03 | 8.2 | 4.44 |

At L = 0.15 um V_A is close to zero or negative, so a cell of that length has no stable point away from the rails that its mismatch can choose. The table dibl.csv holds every width.

## 4. Mismatch and choice of L

The next table gives the spread of a pair of W = 0.42 um leakers at tt, 27 C, and the figure of merit 2 eta / sigma_delta (eta at tt, 27 C) that the cell's L is chosen by. The column sigma_delta from I_D is n V_T times the spread of ln(I_upper/I_lower), which agrees with the threshold spread within 4 %.

| L (um) | sigma_delta (mV) | sigma of ln(I_upper/I_lower) | sigma_delta from I_D (mV) | eta (mV/V) | 2 eta / sigma_delta (1/V) |
|---|---|---|---|---|---|
| 0.15 | 28.9 | 0.692 | 28.0 | 42.0 | 2.91 |
| 0.25 | 25.3 | 0.713 | 25.2 | 20.8 | 1.64 |
| 0.35 | 20.9 | 0.615 | 20.9 | 14.1 | 1.35 |
| 0.5 | 16.0 | 0.486 | 16.0 | 11.8 | 1.48 |
| 1 | 11.9 | 0.373 | 11.9 | 10.7 | 1.80 |

L = 0.35 um gives the least figure (1.35 per volt). With 200 pairs the sampled sigma has a standard error of about 5 %, and the kit's own coefficient (5.456 mV um per device, so sigma_delta = 7.72 mV um / sqrt(W L)) gives 1.41 per volt at both 0.35 um and 0.5 um. The two lengths are therefore not separated at typical. At ss, 0 C eta is 19.0 mV/V at 0.35 um against 16.0 mV/V at 0.5 um, which favours 0.5 um at the cold corner.

## 5. Island diode and balancing drain area

The island diode is sky130_fd_pr__model__parasitic__diode_pw2dn with the drawn island of 1.3 um x 1.3 um (1.69 um2, 5.2 um), reverse biased by 0.9 V. The balancing junction is extra drain area on the lower leaker, whose perimeter grows by 2 um per um2 of added area. The next table compares them at tt over temperature, with the leakage of one W = 0.42 um, L = 0.35 um leaker.

| T (C) | island diode (A) | drain junction per um2 (A) | leakage (A) | island / leakage |
|---|---|---|---|---|
| 0 | 4.10e-19 | 6.85e-17 | 3.45e-14 | 1.2e-5 |
| 27 | 3.99e-17 | 2.73e-15 | 2.41e-13 | 1.7e-4 |
| 55 | 2.21e-15 | 6.66e-14 | 1.30e-12 | 1.7e-3 |
| 85 | 8.48e-14 | 1.20e-12 | 6.11e-12 | 1.4e-2 |

Balancing the island at 85 C, tt, takes 0.0705 um2 of extra drain area (ad = 0.1923 um2 with pd = 1.561 um at W = 0.42 um). The cell draws the extra area as 0.12 um of added drain length, which adds 0.050 um2 and 0.24 um of perimeter, because the perimeter of the drawn drain grows with its length. A single-device run at 85 C, tt gave 72 fA for 0.10 um of added length, which scales to 86 fA at 0.12 um against 84.8 fA from the island. The kit's diode cards for both junctions carry no process-corner dependence, so the same area balances every corner. The island is then 0.3 % (sf) to 5.5 % (fs) of the leakage at 85 C before balancing. Because the drain junction grows less steeply with temperature than the island, the balanced pair leaves an excess pull-down of 2.5 fA at 55 C (0.19 % of the leakage) and 0.15 fA at 27 C (0.06 %).

## 6. gm/ID of the input pair

The gm/ID table covers nfet_01v8 and pfet_01v8 at W = 1 um, V_DS = 0.9 V and tt, 27 C, for V_GS from 0 to 1.8 V. The points that the sense amplifier's input pair is sized at are given in the next table.

| device | L (um) | gm/ID (1/V) | V_GS (V) | I_D/W (A/um) | gm/gds |
|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 15 | 0.75 | 6.1e-6 | 20 |
| nfet_01v8 | 0.15 | 10 | 0.86 | 2.3e-5 | 18 |
| nfet_01v8 | 0.3 | 15 | 0.74 | 4.2e-6 | 67 |
| nfet_01v8 | 0.3 | 10 | 0.83 | 1.3e-5 | 61 |
| nfet_01v8 | 0.5 | 15 | 0.72 | 2.6e-6 | 112 |
| nfet_01v8 | 0.5 | 10 | 0.81 | 8.0e-6 | 93 |
| pfet_01v8 | 0.3 | 15 | 0.89 | 6.1e-7 | 63 |
| pfet_01v8 | 0.3 | 10 | 1.02 | 3.1e-6 | 59 |
| pfet_01v8 | 0.5 | 15 | 0.95 | 4.4e-7 | 164 |
| pfet_01v8 | 0.5 | 10 | 1.08 | 2.2e-6 | 125 |

The pfet_01v8 at L = 0.15 um has a gain of about 8 and a shallow subthreshold slope at V_SD = 0.9 V, so it is not used in the amplifier.

## 7. Read path delays

The bitline bench drives the word line through a sky130_fd_sc_hd__buf_4 from a 50 ps edge behind 100 ohm. The cell inverter (nfet_01v8 W = 0.42 um, L = 0.15 um, input at VDD) pulls a 40 fF bitline precharged to VDD through an nfet_01v8 pass gate. The next table gives the time from the word line crossing VDD/2 to the bitline falling by 200 mV and to VDD/2.

| corner | T (C) | VDD (V) | 200 mV, pass 0.42 um (ps) | VDD/2, pass 0.42 um (ps) | 200 mV, pass 0.84 um (ps) | VDD/2, pass 0.84 um (ps) |
|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 84 | 359 | 65 | 270 |
| ss | 0 | 1.62 | 140 | 544 | 105 | 395 |
| sf | 85 | 1.62 | 96 | 370 | 78 | 290 |
| fs | 85 | 1.62 | 149 | 583 | 111 | 425 |
| ff | 85 | 1.98 | 60 | 282 | 48 | 217 |

The inverter's pfet width (0.42 or 0.84 um) moves these times by less than 2 ps, since the pfet is off while the cell reads a 1.

The row driver bench drives CLK through 100 ohm into a sky130_fd_sc_hd__and2 with its other input high, loaded by 16 pass-gate gates and 30 fF of wire. The next table gives the delay from CLK at the gate input to the word line, both at VDD/2, and the word line's 10-90 % rise time.

| corner | T (C) | VDD (V) | and2_4, pass 0.42 um delay / rise (ps) | and2_4, pass 0.84 um delay / rise (ps) | and2_2, pass 0.42 um delay / rise (ps) | and2_2, pass 0.84 um delay / rise (ps) |
|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 177 / 172 | 190 / 205 | 230 / 315 | 256 / 383 |
| ss | 0 | 1.62 | 265 / 259 | 285 / 310 | 365 / 482 | 405 / 583 |
| sf | 85 | 1.62 | 220 / 226 | 237 / 270 | 287 / 416 | 322 / 505 |
| fs | 85 | 1.62 | 215 / 177 | 228 / 208 | 264 / 309 | 287 / 372 |
| ff | 85 | 1.98 | 144 / 147 | 157 / 176 | 191 / 267 | 215 / 326 |

Every case discharges the bitline well inside the 10 ns high half of CLK_READ, and every word line rises well within 1 ns.

## 8. Inverter threshold

The cell inverter's switching threshold V_M was swept over 0, 27 and 85 C and 1.62, 1.8 and 1.98 V at each of the five corners, with the nfet at W = 0.42 um. The move is the spread of V_M - VDD/2 over the nine temperature and supply points of one corner. The next table gives, for each size, the offset at tt, 27 C, 1.8 V, the move at tt, the largest move over the corners and the offset farthest from zero.

| L (um) | pfet W (um) | V_M - VDD/2, tt (mV) | move, tt (mV) | worst move (mV) | worst offset (mV) |
|---|---|---|---|---|---|
| 0.15 | 0.42 | -69.3 | 73.5 | 78.3 | -224.8 |
| 0.15 | 0.55 | -47.7 | 72.7 | 75.4 | -192.0 |
| 0.15 | 0.64 | -35.3 | 70.3 | 72.8 | -173.5 |
| 0.15 | 0.84 | -17.0 | 66.2 | 69.3 | -145.6 |
| 0.25 | 0.42 | -159.4 | 78.8 | 82.2 | -282.2 |
| 0.25 | 0.55 | -158.0 | 80.2 | 81.7 | -276.3 |
| 0.25 | 0.64 | -150.5 | 75.5 | 76.3 | -264.7 |
| 0.25 | 0.84 | -135.0 | 65.4 | 65.7 | -241.1 |

No size in this grid meets either the 7 mV move budget or the 35 mV offset limit at every corner. The table marks pfet W = 0.84 um, L = 0.25 um as best, because it has the least worst move (65.7 mV), but its offset is -135 mV at typical. The size best centred at typical is pfet W = 0.84 um, L = 0.15 um (-17 mV at tt, 27 C, 1.8 V, and -146 mV to +125 mV over the corners). At that size temperature alone moves V_M - VDD/2 by 33 to 41 mV at 1.8 V, and supply alone moves it by 22 to 35 mV at 27 C, so the move budget is missed by about a factor of ten by a plain inverter, whatever its ratio. The sf and fs corners shift the offset by more than 100 mV in opposite directions.

## 9. Files

The tables are written to build/sizing/ as leakage.csv, dibl.csv, mismatch.csv, island_diode.csv, gmid.csv, delay.csv and inverter_threshold.csv, each with a header row whose column names carry their units. `python3 sizing/sweep.py --quick` runs a small grid in about 25 s. A run in which ngspice fails, reports an error, falls back to a transient operating point or leaves a measure unresolved exits non-zero and leaves no table for the affected sweep. The arithmetic is tested without ngspice by `python3 -m pytest tests/test_sizing.py`.
