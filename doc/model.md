# phekey cell model

The model predicts the figures of many dies from the figures of a few simulated blocks. Each modelled die holds 256 cells in 16 columns. A cell's bit is the side of its read threshold on which its equilibrium X_eq rests, at each of the sample bench's seven temperature and supply points. The model takes every parameter from block simulations that its bench runs at the corner and mismatch sample that signoff gives it, so that a change in a block moves its figures. It runs as the command bench `model` of signoff/phekey.toml (`make model` runs it at tt), in model/model_bench.py, with the equations in model/cell_model.py and the characterisation decks in model/characterise.py.

## 1. Equations

Each leaker carries I_leak exp(±λ/2) exp((V_DS − VDD/2)/V′) (1 − exp(−V_DS/V_T)), the upper one with the plus sign. Here λ = ΔVth/(n V_T) is the pair's threshold mismatch, positive where the upper leaker leaks more, and V′ = V_A + VDD/2 = n V_T/η is the relaxation voltage that the drain-induced barrier lowering sets. The net current into X at VDD/2 is then I0 = 2 I_leak sinh(λ/2), and each cell's λ follows from its own I0.

The equilibrium is the X at which the net current is zero. Away from the rails it is X_eq = VDD/2 + V′λ/2 = VDD/2 + ΔVth/(2η), and the saturation factors clip it a few V_T from either rail. Near its equilibrium a balanced cell relaxes with τ = C_X (V_A + VDD/2)/(2 I_leak). Because X moves monotonically, the time into the 10 % band about X_eq is the integral of C_X dX/I(X) from the start level, which gives τ ln 10 for a cell near balance and less for a cell far from it.

The read threshold of a cell is VREF = VDD/2 plus two offsets referred to X. The first is the offset of the cell against its replica, taken from a read of both, so it holds the pull-up mismatch of the two inverters and pass gates, the injection of the sampling gate on XR and the kick difference between X and XR. The second is the amplifier's offset divided by the read gain (bitline volts per volt of X), with its sign reversed, because Q = 1 where BL < BLR + offset. A bit is 1 where X_eq lies above the threshold.

The noise of X is the current noise into X from .noise, S_I(f), through the cell's own pole: σ² = ∫ S_I(f)/(g² + (2πf C_X)²) df from 1 mHz, with g = 2 I_leak/V′. Each of the seven readings of a die takes its own draw.

## 2. Parameters

The parameters come from the decks in the next table. Each deck includes the corner's header and the blocks as signoff supplies them (puc_cell, ref_cell, precharge, sense_amp and array_enable).

| parameter | from | deck |
|---|---|---|
| I0 and slope g of each of 256 cells, X held about VDD/2 | a hold through a conductance a few times the cell's own, stepped to VDD/2 − 0.1, VDD/2 and VDD/2 + 0.1 V, a line through the three points | sample |
| V′ (so V_A) | 2 I(VSS)/g = V′ exp(VDD/2/V′), the mean current with X held at VSS, where only the upper leaker conducts, over the mean slope | sample |
| I_leak | mean of g V′/(2 cosh(λ/2)) over the 256 cells | sample |
| C_X | the division of a 100 kHz signal between a 1 nS hold and X, X at VDD/2 | sample |
| λ spread and mean | the 256 cells at 27 C, 1.8 V | sample |
| drift of λ | at each other point, a line of λ on its 27 C, 1.8 V value and the spread about it, fitted to the cells within 100 mV of balance | sample |
| cell-to-replica offset and read gain | four cells, each on its own bitline pair with a replica, a column's loads (19 fF, 5 fF between the pair, 15 off pass gates a side), precharges and an amplifier, read with the product's timing at X = VREF and at VREF + 20 mV | read_0 to read_6 |
| drift of the cell-to-replica offset | a line of the offsets at each point on those at 27 C, 1.8 V and the spread about it | read_0 to read_6 |
| amplifier offset | four amplifiers, INN at 0.25 V, INP stepped from +80 to −80 mV in 10 mV steps, at the corner's own point | offset |
| current noise into X | .noise of four cells held at VDD/2 by a behavioural (noiseless) 1 nS conductance, without KLU | noise |
| start level | the 256 cells from the product's start with VDD long up, X read 30 us after enable (tt only) | sample |
| transistors' settle median | the settle bench's transient of the same 256 cells in the same deck (tt only) | sample |

At tt the sample deck is the settle bench's own deck (benches/settle.sp) with the held sweeps after its transient, so the model's settle time and the transistors' come from the same cells and the same mismatch draws. A reset between the two clears the solver's state and keeps the draws. The modelled dies are 1000 dies with a fixed seed. Each cell draws λ once and its drift residual at each point, each cell draws its offset against its replica, and each column draws its amplifier's offset.

## 3. Figures

The bench prints the figures in the next table. hd_mean is held to 0.48 to 0.52 at every corner (model_hd) and settle_ratio to 0.75 to 1.25 at tt (model_settle).

| figure | meaning |
|---|---|
| hd_mean | mean fractional Hamming distance over all pairs of the 1000 dies, at the corner's own point |
| flips_pct, flips_noise_pct | delivered bits that differ from the 27 C, 1.8 V reading at any of the seven points, without and with noise |
| flips_cell_pct | the same for the equilibria against VDD/2 alone, as the sample bench counts them |
| ones_share, weak_bits | share of ones, and cells per die within 100 mV of their threshold, at the corner's own point |
| settle_ratio | the model's median band time of the settle bench's 256 cells over the transistors' median (tt) |
| lam_sigma, v_a_v, i_leak_fa, c_x_ff, tau_ms | the cell's parameters at the corner's own point |
| noise_mv, shot_noise_mv | σ of X from .noise, and the full shot noise √(q V′/(2 C_X)) for comparison |
| read_offset_sigma_mv, amplifier_offset_sigma_mv, read_gain, inject_mv, kick_difference_mv | the read path's block figures at the corner's own point |

The runs of the model bench, `signoff sim signoff/phekey.toml model --corner C -j 2`, gave the figures in the next table, two fixed-seed mismatch samples a corner. They are model figures with parameters from schematic block simulations (the sense amplifier and precharge as extracted layout).

The die figures are given in the next table, one row a sample.

| corner | sample | hd_mean | flips (%) | flips with noise (%) | flips of the cells alone (%) | ones share | weak bits per die |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.4997 | 0.56 | 1.07 | 0.34 | 0.490 | 28.4 |
| tt | 2 | 0.4980 | 0.86 | 1.07 | 0.28 | 0.531 | 28.8 |
| ss | 1 | 0.4997 | 0.75 | 1.18 | 0.50 | 0.490 | 39.7 |
| ss | 2 | 0.4971 | 1.22 | 1.38 | 0.48 | 0.537 | 40.0 |
| ff | 1 | 0.4995 | 0.56 | 1.09 | 0.31 | 0.486 | 27.2 |
| ff | 2 | 0.4987 | 0.92 | 1.14 | 0.27 | 0.525 | 27.6 |
| sf | 1 | 0.4996 | 0.74 | 1.19 | 0.32 | 0.488 | 28.8 |
| sf | 2 | 0.4987 | 1.34 | 1.51 | 0.26 | 0.524 | 28.7 |
| fs | 1 | 0.4994 | 0.51 | 0.97 | 0.43 | 0.485 | 30.4 |
| fs | 2 | 0.4988 | 0.82 | 1.01 | 0.47 | 0.523 | 31.1 |

The block figures at each corner's own point are given in the next table.

| corner | sample | σ of λ | V_A (V) | I_leak (fA) | C_X (fF) | τ (ms) | noise (mV) | shot noise (mV) | cell-to-replica offset σ (mV) | amplifier offset σ (mV) | read gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.542 | 1.76 | 230 | 19.1 | 110 | 5.7 | 3.3 | 23.1 | 20.0 | 1.56 |
| tt | 2 | 0.520 | 1.83 | 236 | 19.1 | 110 | 3.8 | 3.4 | 19.9 | 23.8 | 1.43 |
| ss | 1 | 0.561 | 0.85 | 8.92 | 22.3 | 2073 | 3.6 | 2.4 | 24.4 | 15.0 | 0.98 |
| ss | 2 | 0.534 | 0.92 | 9.27 | 22.3 | 2074 | 2.3 | 2.5 | 19.1 | 15.0 | 1.00 |
| ff | 1 | 0.542 | 2.23 | 15080 | 16.1 | 1.715 | 7.8 | 4.0 | 21.7 | 15.0 | 1.94 |
| ff | 2 | 0.523 | 2.29 | 15360 | 16.1 | 1.718 | 5.6 | 4.0 | 19.8 | 33.0 | 1.84 |
| sf | 1 | 0.609 | 1.90 | 18940 | 18.2 | 1.299 | 7.4 | 3.5 | 20.6 | 18.9 | 0.87 |
| sf | 2 | 0.600 | 1.95 | 19290 | 18.2 | 1.298 | 5.3 | 3.5 | 22.1 | 23.1 | 0.70 |
| fs | 1 | 0.536 | 3.02 | 1803 | 20.1 | 21.3 | 6.0 | 3.9 | 19.6 | 17.3 | 1.30 |
| fs | 2 | 0.514 | 3.08 | 1827 | 20.1 | 21.3 | 4.3 | 3.9 | 15.8 | 26.3 | 1.34 |

At tt the settle comparison gave the figures in the next table.

| sample | model median (ms) | transistors' median (ms) | settle_ratio |
|---|---|---|---|
| 1 | 253.0 | 235.7 | 1.073 |
| 2 | 253.5 | 230.6 | 1.099 |

A run took 1.5 to 1.6 CPU minutes at ss, ff, sf and fs and about 2 CPU minutes at tt, of which about one minute is the settle bench's transient (wall time 1 min 38 s to 2 min 5 s a corner, both samples at once).

## 4. Planted fault

tests/faults/unequal_leaker_widths.patch draws the upper leaker of puc_cell 0.5 um wide against the lower one's 0.42 um. Every cell then leans to one, so the dies lose distance from each other. At tt, applied to a copy of the project, the model bench gave λ means of 0.154 and 0.181 (ln(0.5/0.42) = 0.174), ones shares of 0.620 and 0.661 and hd_mean of 0.471 and 0.448, both outside 0.48 to 0.52. The settle ratio stayed at 1.09 and 1.10.

## 5. What the model leaves out

- The row supply's droop against the reference row's, which depends on the data of the row, is not simulated.
- The amplifier's offset is taken at the corner's own point only, so its drift over temperature and supply enters only through the read gain.
- The replica's share of the read offset is drawn for each cell rather than once for its column. The means of the figures do not change, but the spread of a die's figures is understated.
- The kit's leaker model gives channel thermal noise 4kTg and flicker noise at this bias, not the shot noise 2qI of a subthreshold current, so .noise misses the shot noise that shot_noise_mv prints (about 2 to 4 mV). Flicker noise slower than 1 mHz, which acts as a slow drift of I0 between readings, is left out.
- The settle time uses the common I_leak for every cell, so mismatch of the current factor (as against the threshold) is not in it.
- V′ assumes a balanced pair on average. A pair that is biased as a whole, like the planted fault's, gives a V′ that is too large.
- The drift of λ is fitted to the cells within 100 mV of balance, and the far cells follow the same line. They never change their bit, so the flips do not depend on it.
