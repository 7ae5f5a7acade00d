* ------------------------------------------------------------------ *
* cells256.spice  256-cell sample with its start hold                *
* ------------------------------------------------------------------ *
* Written by benches/generate.py; edit the generator, not this file.

* ---------------------------------------------------------- group
.subckt sample16 vdd vdda vddr vss wl bl
x0   vdd vdda vddr vss wl bl puc_cell
x1   vdd vdda vddr vss wl bl puc_cell
x2   vdd vdda vddr vss wl bl puc_cell
x3   vdd vdda vddr vss wl bl puc_cell
x4   vdd vdda vddr vss wl bl puc_cell
x5   vdd vdda vddr vss wl bl puc_cell
x6   vdd vdda vddr vss wl bl puc_cell
x7   vdd vdda vddr vss wl bl puc_cell
x8   vdd vdda vddr vss wl bl puc_cell
x9   vdd vdda vddr vss wl bl puc_cell
x10  vdd vdda vddr vss wl bl puc_cell
x11  vdd vdda vddr vss wl bl puc_cell
x12  vdd vdda vddr vss wl bl puc_cell
x13  vdd vdda vddr vss wl bl puc_cell
x14  vdd vdda vddr vss wl bl puc_cell
x15  vdd vdda vddr vss wl bl puc_cell
.ends sample16

* ---------------------------------------------------------- sample
xg0   vdd vdda vddr vss wl bl sample16
xg1   vdd vdda vddr vss wl bl sample16
xg2   vdd vdda vddr vss wl bl sample16
xg3   vdd vdda vddr vss wl bl sample16
xg4   vdd vdda vddr vss wl bl sample16
xg5   vdd vdda vddr vss wl bl sample16
xg6   vdd vdda vddr vss wl bl sample16
xg7   vdd vdda vddr vss wl bl sample16
xg8   vdd vdda vddr vss wl bl sample16
xg9   vdd vdda vddr vss wl bl sample16
xg10  vdd vdda vddr vss wl bl sample16
xg11  vdd vdda vddr vss wl bl sample16
xg12  vdd vdda vddr vss wl bl sample16
xg13  vdd vdda vddr vss wl bl sample16
xg14  vdd vdda vddr vss wl bl sample16
xg15  vdd vdda vddr vss wl bl sample16

* ---------------------------------------------------------- start hold
* A bench-only conductance of v(hctl) siemens from each X to 'start'.
bh0_0 start xg0.x0.x i = v(hctl) * (v(start) - v(xg0.x0.x))
bh0_1 start xg0.x1.x i = v(hctl) * (v(start) - v(xg0.x1.x))
bh0_2 start xg0.x2.x i = v(hctl) * (v(start) - v(xg0.x2.x))
bh0_3 start xg0.x3.x i = v(hctl) * (v(start) - v(xg0.x3.x))
bh0_4 start xg0.x4.x i = v(hctl) * (v(start) - v(xg0.x4.x))
bh0_5 start xg0.x5.x i = v(hctl) * (v(start) - v(xg0.x5.x))
bh0_6 start xg0.x6.x i = v(hctl) * (v(start) - v(xg0.x6.x))
bh0_7 start xg0.x7.x i = v(hctl) * (v(start) - v(xg0.x7.x))
bh0_8 start xg0.x8.x i = v(hctl) * (v(start) - v(xg0.x8.x))
bh0_9 start xg0.x9.x i = v(hctl) * (v(start) - v(xg0.x9.x))
bh0_10 start xg0.x10.x i = v(hctl) * (v(start) - v(xg0.x10.x))
bh0_11 start xg0.x11.x i = v(hctl) * (v(start) - v(xg0.x11.x))
bh0_12 start xg0.x12.x i = v(hctl) * (v(start) - v(xg0.x12.x))
bh0_13 start xg0.x13.x i = v(hctl) * (v(start) - v(xg0.x13.x))
bh0_14 start xg0.x14.x i = v(hctl) * (v(start) - v(xg0.x14.x))
bh0_15 start xg0.x15.x i = v(hctl) * (v(start) - v(xg0.x15.x))
bh1_0 start xg1.x0.x i = v(hctl) * (v(start) - v(xg1.x0.x))
bh1_1 start xg1.x1.x i = v(hctl) * (v(start) - v(xg1.x1.x))
bh1_2 start xg1.x2.x i = v(hctl) * (v(start) - v(xg1.x2.x))
bh1_3 start xg1.x3.x i = v(hctl) * (v(start) - v(xg1.x3.x))
bh1_4 start xg1.x4.x i = v(hctl) * (v(start) - v(xg1.x4.x))
bh1_5 start xg1.x5.x i = v(hctl) * (v(start) - v(xg1.x5.x))
bh1_6 start xg1.x6.x i = v(hctl) * (v(start) - v(xg1.x6.x))
bh1_7 start xg1.x7.x i = v(hctl) * (v(start) - v(xg1.x7.x))
bh1_8 start xg1.x8.x i = v(hctl) * (v(start) - v(xg1.x8.x))
bh1_9 start xg1.x9.x i = v(hctl) * (v(start) - v(xg1.x9.x))
bh1_10 start xg1.x10.x i = v(hctl) * (v(start) - v(xg1.x10.x))
bh1_11 start xg1.x11.x i = v(hctl) * (v(start) - v(xg1.x11.x))
bh1_12 start xg1.x12.x i = v(hctl) * (v(start) - v(xg1.x12.x))
bh1_13 start xg1.x13.x i = v(hctl) * (v(start) - v(xg1.x13.x))
bh1_14 start xg1.x14.x i = v(hctl) * (v(start) - v(xg1.x14.x))
bh1_15 start xg1.x15.x i = v(hctl) * (v(start) - v(xg1.x15.x))
bh2_0 start xg2.x0.x i = v(hctl) * (v(start) - v(xg2.x0.x))
bh2_1 start xg2.x1.x i = v(hctl) * (v(start) - v(xg2.x1.x))
bh2_2 start xg2.x2.x i = v(hctl) * (v(start) - v(xg2.x2.x))
bh2_3 start xg2.x3.x i = v(hctl) * (v(start) - v(xg2.x3.x))
bh2_4 start xg2.x4.x i = v(hctl) * (v(start) - v(xg2.x4.x))
bh2_5 start xg2.x5.x i = v(hctl) * (v(start) - v(xg2.x5.x))
bh2_6 start xg2.x6.x i = v(hctl) * (v(start) - v(xg2.x6.x))
bh2_7 start xg2.x7.x i = v(hctl) * (v(start) - v(xg2.x7.x))
bh2_8 start xg2.x8.x i = v(hctl) * (v(start) - v(xg2.x8.x))
bh2_9 start xg2.x9.x i = v(hctl) * (v(start) - v(xg2.x9.x))
bh2_10 start xg2.x10.x i = v(hctl) * (v(start) - v(xg2.x10.x))
bh2_11 start xg2.x11.x i = v(hctl) * (v(start) - v(xg2.x11.x))
bh2_12 start xg2.x12.x i = v(hctl) * (v(start) - v(xg2.x12.x))
bh2_13 start xg2.x13.x i = v(hctl) * (v(start) - v(xg2.x13.x))
bh2_14 start xg2.x14.x i = v(hctl) * (v(start) - v(xg2.x14.x))
bh2_15 start xg2.x15.x i = v(hctl) * (v(start) - v(xg2.x15.x))
bh3_0 start xg3.x0.x i = v(hctl) * (v(start) - v(xg3.x0.x))
bh3_1 start xg3.x1.x i = v(hctl) * (v(start) - v(xg3.x1.x))
bh3_2 start xg3.x2.x i = v(hctl) * (v(start) - v(xg3.x2.x))
bh3_3 start xg3.x3.x i = v(hctl) * (v(start) - v(xg3.x3.x))
bh3_4 start xg3.x4.x i = v(hctl) * (v(start) - v(xg3.x4.x))
bh3_5 start xg3.x5.x i = v(hctl) * (v(start) - v(xg3.x5.x))
bh3_6 start xg3.x6.x i = v(hctl) * (v(start) - v(xg3.x6.x))
bh3_7 start xg3.x7.x i = v(hctl) * (v(start) - v(xg3.x7.x))
bh3_8 start xg3.x8.x i = v(hctl) * (v(start) - v(xg3.x8.x))
bh3_9 start xg3.x9.x i = v(hctl) * (v(start) - v(xg3.x9.x))
bh3_10 start xg3.x10.x i = v(hctl) * (v(start) - v(xg3.x10.x))
bh3_11 start xg3.x11.x i = v(hctl) * (v(start) - v(xg3.x11.x))
bh3_12 start xg3.x12.x i = v(hctl) * (v(start) - v(xg3.x12.x))
bh3_13 start xg3.x13.x i = v(hctl) * (v(start) - v(xg3.x13.x))
bh3_14 start xg3.x14.x i = v(hctl) * (v(start) - v(xg3.x14.x))
bh3_15 start xg3.x15.x i = v(hctl) * (v(start) - v(xg3.x15.x))
bh4_0 start xg4.x0.x i = v(hctl) * (v(start) - v(xg4.x0.x))
bh4_1 start xg4.x1.x i = v(hctl) * (v(start) - v(xg4.x1.x))
bh4_2 start xg4.x2.x i = v(hctl) * (v(start) - v(xg4.x2.x))
bh4_3 start xg4.x3.x i = v(hctl) * (v(start) - v(xg4.x3.x))
bh4_4 start xg4.x4.x i = v(hctl) * (v(start) - v(xg4.x4.x))
bh4_5 start xg4.x5.x i = v(hctl) * (v(start) - v(xg4.x5.x))
bh4_6 start xg4.x6.x i = v(hctl) * (v(start) - v(xg4.x6.x))
bh4_7 start xg4.x7.x i = v(hctl) * (v(start) - v(xg4.x7.x))
bh4_8 start xg4.x8.x i = v(hctl) * (v(start) - v(xg4.x8.x))
bh4_9 start xg4.x9.x i = v(hctl) * (v(start) - v(xg4.x9.x))
bh4_10 start xg4.x10.x i = v(hctl) * (v(start) - v(xg4.x10.x))
bh4_11 start xg4.x11.x i = v(hctl) * (v(start) - v(xg4.x11.x))
bh4_12 start xg4.x12.x i = v(hctl) * (v(start) - v(xg4.x12.x))
bh4_13 start xg4.x13.x i = v(hctl) * (v(start) - v(xg4.x13.x))
bh4_14 start xg4.x14.x i = v(hctl) * (v(start) - v(xg4.x14.x))
bh4_15 start xg4.x15.x i = v(hctl) * (v(start) - v(xg4.x15.x))
bh5_0 start xg5.x0.x i = v(hctl) * (v(start) - v(xg5.x0.x))
bh5_1 start xg5.x1.x i = v(hctl) * (v(start) - v(xg5.x1.x))
bh5_2 start xg5.x2.x i = v(hctl) * (v(start) - v(xg5.x2.x))
bh5_3 start xg5.x3.x i = v(hctl) * (v(start) - v(xg5.x3.x))
bh5_4 start xg5.x4.x i = v(hctl) * (v(start) - v(xg5.x4.x))
bh5_5 start xg5.x5.x i = v(hctl) * (v(start) - v(xg5.x5.x))
bh5_6 start xg5.x6.x i = v(hctl) * (v(start) - v(xg5.x6.x))
bh5_7 start xg5.x7.x i = v(hctl) * (v(start) - v(xg5.x7.x))
bh5_8 start xg5.x8.x i = v(hctl) * (v(start) - v(xg5.x8.x))
bh5_9 start xg5.x9.x i = v(hctl) * (v(start) - v(xg5.x9.x))
bh5_10 start xg5.x10.x i = v(hctl) * (v(start) - v(xg5.x10.x))
bh5_11 start xg5.x11.x i = v(hctl) * (v(start) - v(xg5.x11.x))
bh5_12 start xg5.x12.x i = v(hctl) * (v(start) - v(xg5.x12.x))
bh5_13 start xg5.x13.x i = v(hctl) * (v(start) - v(xg5.x13.x))
bh5_14 start xg5.x14.x i = v(hctl) * (v(start) - v(xg5.x14.x))
bh5_15 start xg5.x15.x i = v(hctl) * (v(start) - v(xg5.x15.x))
bh6_0 start xg6.x0.x i = v(hctl) * (v(start) - v(xg6.x0.x))
bh6_1 start xg6.x1.x i = v(hctl) * (v(start) - v(xg6.x1.x))
bh6_2 start xg6.x2.x i = v(hctl) * (v(start) - v(xg6.x2.x))
bh6_3 start xg6.x3.x i = v(hctl) * (v(start) - v(xg6.x3.x))
bh6_4 start xg6.x4.x i = v(hctl) * (v(start) - v(xg6.x4.x))
bh6_5 start xg6.x5.x i = v(hctl) * (v(start) - v(xg6.x5.x))
bh6_6 start xg6.x6.x i = v(hctl) * (v(start) - v(xg6.x6.x))
bh6_7 start xg6.x7.x i = v(hctl) * (v(start) - v(xg6.x7.x))
bh6_8 start xg6.x8.x i = v(hctl) * (v(start) - v(xg6.x8.x))
bh6_9 start xg6.x9.x i = v(hctl) * (v(start) - v(xg6.x9.x))
bh6_10 start xg6.x10.x i = v(hctl) * (v(start) - v(xg6.x10.x))
bh6_11 start xg6.x11.x i = v(hctl) * (v(start) - v(xg6.x11.x))
bh6_12 start xg6.x12.x i = v(hctl) * (v(start) - v(xg6.x12.x))
bh6_13 start xg6.x13.x i = v(hctl) * (v(start) - v(xg6.x13.x))
bh6_14 start xg6.x14.x i = v(hctl) * (v(start) - v(xg6.x14.x))
bh6_15 start xg6.x15.x i = v(hctl) * (v(start) - v(xg6.x15.x))
bh7_0 start xg7.x0.x i = v(hctl) * (v(start) - v(xg7.x0.x))
bh7_1 start xg7.x1.x i = v(hctl) * (v(start) - v(xg7.x1.x))
bh7_2 start xg7.x2.x i = v(hctl) * (v(start) - v(xg7.x2.x))
bh7_3 start xg7.x3.x i = v(hctl) * (v(start) - v(xg7.x3.x))
bh7_4 start xg7.x4.x i = v(hctl) * (v(start) - v(xg7.x4.x))
bh7_5 start xg7.x5.x i = v(hctl) * (v(start) - v(xg7.x5.x))
bh7_6 start xg7.x6.x i = v(hctl) * (v(start) - v(xg7.x6.x))
bh7_7 start xg7.x7.x i = v(hctl) * (v(start) - v(xg7.x7.x))
bh7_8 start xg7.x8.x i = v(hctl) * (v(start) - v(xg7.x8.x))
bh7_9 start xg7.x9.x i = v(hctl) * (v(start) - v(xg7.x9.x))
bh7_10 start xg7.x10.x i = v(hctl) * (v(start) - v(xg7.x10.x))
bh7_11 start xg7.x11.x i = v(hctl) * (v(start) - v(xg7.x11.x))
bh7_12 start xg7.x12.x i = v(hctl) * (v(start) - v(xg7.x12.x))
bh7_13 start xg7.x13.x i = v(hctl) * (v(start) - v(xg7.x13.x))
bh7_14 start xg7.x14.x i = v(hctl) * (v(start) - v(xg7.x14.x))
bh7_15 start xg7.x15.x i = v(hctl) * (v(start) - v(xg7.x15.x))
bh8_0 start xg8.x0.x i = v(hctl) * (v(start) - v(xg8.x0.x))
bh8_1 start xg8.x1.x i = v(hctl) * (v(start) - v(xg8.x1.x))
bh8_2 start xg8.x2.x i = v(hctl) * (v(start) - v(xg8.x2.x))
bh8_3 start xg8.x3.x i = v(hctl) * (v(start) - v(xg8.x3.x))
bh8_4 start xg8.x4.x i = v(hctl) * (v(start) - v(xg8.x4.x))
bh8_5 start xg8.x5.x i = v(hctl) * (v(start) - v(xg8.x5.x))
bh8_6 start xg8.x6.x i = v(hctl) * (v(start) - v(xg8.x6.x))
bh8_7 start xg8.x7.x i = v(hctl) * (v(start) - v(xg8.x7.x))
bh8_8 start xg8.x8.x i = v(hctl) * (v(start) - v(xg8.x8.x))
bh8_9 start xg8.x9.x i = v(hctl) * (v(start) - v(xg8.x9.x))
bh8_10 start xg8.x10.x i = v(hctl) * (v(start) - v(xg8.x10.x))
bh8_11 start xg8.x11.x i = v(hctl) * (v(start) - v(xg8.x11.x))
bh8_12 start xg8.x12.x i = v(hctl) * (v(start) - v(xg8.x12.x))
bh8_13 start xg8.x13.x i = v(hctl) * (v(start) - v(xg8.x13.x))
bh8_14 start xg8.x14.x i = v(hctl) * (v(start) - v(xg8.x14.x))
bh8_15 start xg8.x15.x i = v(hctl) * (v(start) - v(xg8.x15.x))
bh9_0 start xg9.x0.x i = v(hctl) * (v(start) - v(xg9.x0.x))
bh9_1 start xg9.x1.x i = v(hctl) * (v(start) - v(xg9.x1.x))
bh9_2 start xg9.x2.x i = v(hctl) * (v(start) - v(xg9.x2.x))
bh9_3 start xg9.x3.x i = v(hctl) * (v(start) - v(xg9.x3.x))
bh9_4 start xg9.x4.x i = v(hctl) * (v(start) - v(xg9.x4.x))
bh9_5 start xg9.x5.x i = v(hctl) * (v(start) - v(xg9.x5.x))
bh9_6 start xg9.x6.x i = v(hctl) * (v(start) - v(xg9.x6.x))
bh9_7 start xg9.x7.x i = v(hctl) * (v(start) - v(xg9.x7.x))
bh9_8 start xg9.x8.x i = v(hctl) * (v(start) - v(xg9.x8.x))
bh9_9 start xg9.x9.x i = v(hctl) * (v(start) - v(xg9.x9.x))
bh9_10 start xg9.x10.x i = v(hctl) * (v(start) - v(xg9.x10.x))
bh9_11 start xg9.x11.x i = v(hctl) * (v(start) - v(xg9.x11.x))
bh9_12 start xg9.x12.x i = v(hctl) * (v(start) - v(xg9.x12.x))
bh9_13 start xg9.x13.x i = v(hctl) * (v(start) - v(xg9.x13.x))
bh9_14 start xg9.x14.x i = v(hctl) * (v(start) - v(xg9.x14.x))
bh9_15 start xg9.x15.x i = v(hctl) * (v(start) - v(xg9.x15.x))
bh10_0 start xg10.x0.x i = v(hctl) * (v(start) - v(xg10.x0.x))
bh10_1 start xg10.x1.x i = v(hctl) * (v(start) - v(xg10.x1.x))
bh10_2 start xg10.x2.x i = v(hctl) * (v(start) - v(xg10.x2.x))
bh10_3 start xg10.x3.x i = v(hctl) * (v(start) - v(xg10.x3.x))
bh10_4 start xg10.x4.x i = v(hctl) * (v(start) - v(xg10.x4.x))
bh10_5 start xg10.x5.x i = v(hctl) * (v(start) - v(xg10.x5.x))
bh10_6 start xg10.x6.x i = v(hctl) * (v(start) - v(xg10.x6.x))
bh10_7 start xg10.x7.x i = v(hctl) * (v(start) - v(xg10.x7.x))
bh10_8 start xg10.x8.x i = v(hctl) * (v(start) - v(xg10.x8.x))
bh10_9 start xg10.x9.x i = v(hctl) * (v(start) - v(xg10.x9.x))
bh10_10 start xg10.x10.x i = v(hctl) * (v(start) - v(xg10.x10.x))
bh10_11 start xg10.x11.x i = v(hctl) * (v(start) - v(xg10.x11.x))
bh10_12 start xg10.x12.x i = v(hctl) * (v(start) - v(xg10.x12.x))
bh10_13 start xg10.x13.x i = v(hctl) * (v(start) - v(xg10.x13.x))
bh10_14 start xg10.x14.x i = v(hctl) * (v(start) - v(xg10.x14.x))
bh10_15 start xg10.x15.x i = v(hctl) * (v(start) - v(xg10.x15.x))
bh11_0 start xg11.x0.x i = v(hctl) * (v(start) - v(xg11.x0.x))
bh11_1 start xg11.x1.x i = v(hctl) * (v(start) - v(xg11.x1.x))
bh11_2 start xg11.x2.x i = v(hctl) * (v(start) - v(xg11.x2.x))
bh11_3 start xg11.x3.x i = v(hctl) * (v(start) - v(xg11.x3.x))
bh11_4 start xg11.x4.x i = v(hctl) * (v(start) - v(xg11.x4.x))
bh11_5 start xg11.x5.x i = v(hctl) * (v(start) - v(xg11.x5.x))
bh11_6 start xg11.x6.x i = v(hctl) * (v(start) - v(xg11.x6.x))
bh11_7 start xg11.x7.x i = v(hctl) * (v(start) - v(xg11.x7.x))
bh11_8 start xg11.x8.x i = v(hctl) * (v(start) - v(xg11.x8.x))
bh11_9 start xg11.x9.x i = v(hctl) * (v(start) - v(xg11.x9.x))
bh11_10 start xg11.x10.x i = v(hctl) * (v(start) - v(xg11.x10.x))
bh11_11 start xg11.x11.x i = v(hctl) * (v(start) - v(xg11.x11.x))
bh11_12 start xg11.x12.x i = v(hctl) * (v(start) - v(xg11.x12.x))
bh11_13 start xg11.x13.x i = v(hctl) * (v(start) - v(xg11.x13.x))
bh11_14 start xg11.x14.x i = v(hctl) * (v(start) - v(xg11.x14.x))
bh11_15 start xg11.x15.x i = v(hctl) * (v(start) - v(xg11.x15.x))
bh12_0 start xg12.x0.x i = v(hctl) * (v(start) - v(xg12.x0.x))
bh12_1 start xg12.x1.x i = v(hctl) * (v(start) - v(xg12.x1.x))
bh12_2 start xg12.x2.x i = v(hctl) * (v(start) - v(xg12.x2.x))
bh12_3 start xg12.x3.x i = v(hctl) * (v(start) - v(xg12.x3.x))
bh12_4 start xg12.x4.x i = v(hctl) * (v(start) - v(xg12.x4.x))
bh12_5 start xg12.x5.x i = v(hctl) * (v(start) - v(xg12.x5.x))
bh12_6 start xg12.x6.x i = v(hctl) * (v(start) - v(xg12.x6.x))
bh12_7 start xg12.x7.x i = v(hctl) * (v(start) - v(xg12.x7.x))
bh12_8 start xg12.x8.x i = v(hctl) * (v(start) - v(xg12.x8.x))
bh12_9 start xg12.x9.x i = v(hctl) * (v(start) - v(xg12.x9.x))
bh12_10 start xg12.x10.x i = v(hctl) * (v(start) - v(xg12.x10.x))
bh12_11 start xg12.x11.x i = v(hctl) * (v(start) - v(xg12.x11.x))
bh12_12 start xg12.x12.x i = v(hctl) * (v(start) - v(xg12.x12.x))
bh12_13 start xg12.x13.x i = v(hctl) * (v(start) - v(xg12.x13.x))
bh12_14 start xg12.x14.x i = v(hctl) * (v(start) - v(xg12.x14.x))
bh12_15 start xg12.x15.x i = v(hctl) * (v(start) - v(xg12.x15.x))
bh13_0 start xg13.x0.x i = v(hctl) * (v(start) - v(xg13.x0.x))
bh13_1 start xg13.x1.x i = v(hctl) * (v(start) - v(xg13.x1.x))
bh13_2 start xg13.x2.x i = v(hctl) * (v(start) - v(xg13.x2.x))
bh13_3 start xg13.x3.x i = v(hctl) * (v(start) - v(xg13.x3.x))
bh13_4 start xg13.x4.x i = v(hctl) * (v(start) - v(xg13.x4.x))
bh13_5 start xg13.x5.x i = v(hctl) * (v(start) - v(xg13.x5.x))
bh13_6 start xg13.x6.x i = v(hctl) * (v(start) - v(xg13.x6.x))
bh13_7 start xg13.x7.x i = v(hctl) * (v(start) - v(xg13.x7.x))
bh13_8 start xg13.x8.x i = v(hctl) * (v(start) - v(xg13.x8.x))
bh13_9 start xg13.x9.x i = v(hctl) * (v(start) - v(xg13.x9.x))
bh13_10 start xg13.x10.x i = v(hctl) * (v(start) - v(xg13.x10.x))
bh13_11 start xg13.x11.x i = v(hctl) * (v(start) - v(xg13.x11.x))
bh13_12 start xg13.x12.x i = v(hctl) * (v(start) - v(xg13.x12.x))
bh13_13 start xg13.x13.x i = v(hctl) * (v(start) - v(xg13.x13.x))
bh13_14 start xg13.x14.x i = v(hctl) * (v(start) - v(xg13.x14.x))
bh13_15 start xg13.x15.x i = v(hctl) * (v(start) - v(xg13.x15.x))
bh14_0 start xg14.x0.x i = v(hctl) * (v(start) - v(xg14.x0.x))
bh14_1 start xg14.x1.x i = v(hctl) * (v(start) - v(xg14.x1.x))
bh14_2 start xg14.x2.x i = v(hctl) * (v(start) - v(xg14.x2.x))
bh14_3 start xg14.x3.x i = v(hctl) * (v(start) - v(xg14.x3.x))
bh14_4 start xg14.x4.x i = v(hctl) * (v(start) - v(xg14.x4.x))
bh14_5 start xg14.x5.x i = v(hctl) * (v(start) - v(xg14.x5.x))
bh14_6 start xg14.x6.x i = v(hctl) * (v(start) - v(xg14.x6.x))
bh14_7 start xg14.x7.x i = v(hctl) * (v(start) - v(xg14.x7.x))
bh14_8 start xg14.x8.x i = v(hctl) * (v(start) - v(xg14.x8.x))
bh14_9 start xg14.x9.x i = v(hctl) * (v(start) - v(xg14.x9.x))
bh14_10 start xg14.x10.x i = v(hctl) * (v(start) - v(xg14.x10.x))
bh14_11 start xg14.x11.x i = v(hctl) * (v(start) - v(xg14.x11.x))
bh14_12 start xg14.x12.x i = v(hctl) * (v(start) - v(xg14.x12.x))
bh14_13 start xg14.x13.x i = v(hctl) * (v(start) - v(xg14.x13.x))
bh14_14 start xg14.x14.x i = v(hctl) * (v(start) - v(xg14.x14.x))
bh14_15 start xg14.x15.x i = v(hctl) * (v(start) - v(xg14.x15.x))
bh15_0 start xg15.x0.x i = v(hctl) * (v(start) - v(xg15.x0.x))
bh15_1 start xg15.x1.x i = v(hctl) * (v(start) - v(xg15.x1.x))
bh15_2 start xg15.x2.x i = v(hctl) * (v(start) - v(xg15.x2.x))
bh15_3 start xg15.x3.x i = v(hctl) * (v(start) - v(xg15.x3.x))
bh15_4 start xg15.x4.x i = v(hctl) * (v(start) - v(xg15.x4.x))
bh15_5 start xg15.x5.x i = v(hctl) * (v(start) - v(xg15.x5.x))
bh15_6 start xg15.x6.x i = v(hctl) * (v(start) - v(xg15.x6.x))
bh15_7 start xg15.x7.x i = v(hctl) * (v(start) - v(xg15.x7.x))
bh15_8 start xg15.x8.x i = v(hctl) * (v(start) - v(xg15.x8.x))
bh15_9 start xg15.x9.x i = v(hctl) * (v(start) - v(xg15.x9.x))
bh15_10 start xg15.x10.x i = v(hctl) * (v(start) - v(xg15.x10.x))
bh15_11 start xg15.x11.x i = v(hctl) * (v(start) - v(xg15.x11.x))
bh15_12 start xg15.x12.x i = v(hctl) * (v(start) - v(xg15.x12.x))
bh15_13 start xg15.x13.x i = v(hctl) * (v(start) - v(xg15.x13.x))
bh15_14 start xg15.x14.x i = v(hctl) * (v(start) - v(xg15.x14.x))
bh15_15 start xg15.x15.x i = v(hctl) * (v(start) - v(xg15.x15.x))

* ---------------------------------------------------------- solve injections
* Bench-only currents into each X, zero except while the sample bench
* solves each equilibrium through the hold.
in0_0 0 xg0.x0.x dc 0
in0_1 0 xg0.x1.x dc 0
in0_2 0 xg0.x2.x dc 0
in0_3 0 xg0.x3.x dc 0
in0_4 0 xg0.x4.x dc 0
in0_5 0 xg0.x5.x dc 0
in0_6 0 xg0.x6.x dc 0
in0_7 0 xg0.x7.x dc 0
in0_8 0 xg0.x8.x dc 0
in0_9 0 xg0.x9.x dc 0
in0_10 0 xg0.x10.x dc 0
in0_11 0 xg0.x11.x dc 0
in0_12 0 xg0.x12.x dc 0
in0_13 0 xg0.x13.x dc 0
in0_14 0 xg0.x14.x dc 0
in0_15 0 xg0.x15.x dc 0
in1_0 0 xg1.x0.x dc 0
in1_1 0 xg1.x1.x dc 0
in1_2 0 xg1.x2.x dc 0
in1_3 0 xg1.x3.x dc 0
in1_4 0 xg1.x4.x dc 0
in1_5 0 xg1.x5.x dc 0
in1_6 0 xg1.x6.x dc 0
in1_7 0 xg1.x7.x dc 0
in1_8 0 xg1.x8.x dc 0
in1_9 0 xg1.x9.x dc 0
in1_10 0 xg1.x10.x dc 0
in1_11 0 xg1.x11.x dc 0
in1_12 0 xg1.x12.x dc 0
in1_13 0 xg1.x13.x dc 0
in1_14 0 xg1.x14.x dc 0
in1_15 0 xg1.x15.x dc 0
in2_0 0 xg2.x0.x dc 0
in2_1 0 xg2.x1.x dc 0
in2_2 0 xg2.x2.x dc 0
in2_3 0 xg2.x3.x dc 0
in2_4 0 xg2.x4.x dc 0
in2_5 0 xg2.x5.x dc 0
in2_6 0 xg2.x6.x dc 0
in2_7 0 xg2.x7.x dc 0
in2_8 0 xg2.x8.x dc 0
in2_9 0 xg2.x9.x dc 0
in2_10 0 xg2.x10.x dc 0
in2_11 0 xg2.x11.x dc 0
in2_12 0 xg2.x12.x dc 0
in2_13 0 xg2.x13.x dc 0
in2_14 0 xg2.x14.x dc 0
in2_15 0 xg2.x15.x dc 0
in3_0 0 xg3.x0.x dc 0
in3_1 0 xg3.x1.x dc 0
in3_2 0 xg3.x2.x dc 0
in3_3 0 xg3.x3.x dc 0
in3_4 0 xg3.x4.x dc 0
in3_5 0 xg3.x5.x dc 0
in3_6 0 xg3.x6.x dc 0
in3_7 0 xg3.x7.x dc 0
in3_8 0 xg3.x8.x dc 0
in3_9 0 xg3.x9.x dc 0
in3_10 0 xg3.x10.x dc 0
in3_11 0 xg3.x11.x dc 0
in3_12 0 xg3.x12.x dc 0
in3_13 0 xg3.x13.x dc 0
in3_14 0 xg3.x14.x dc 0
in3_15 0 xg3.x15.x dc 0
in4_0 0 xg4.x0.x dc 0
in4_1 0 xg4.x1.x dc 0
in4_2 0 xg4.x2.x dc 0
in4_3 0 xg4.x3.x dc 0
in4_4 0 xg4.x4.x dc 0
in4_5 0 xg4.x5.x dc 0
in4_6 0 xg4.x6.x dc 0
in4_7 0 xg4.x7.x dc 0
in4_8 0 xg4.x8.x dc 0
in4_9 0 xg4.x9.x dc 0
in4_10 0 xg4.x10.x dc 0
in4_11 0 xg4.x11.x dc 0
in4_12 0 xg4.x12.x dc 0
in4_13 0 xg4.x13.x dc 0
in4_14 0 xg4.x14.x dc 0
in4_15 0 xg4.x15.x dc 0
in5_0 0 xg5.x0.x dc 0
in5_1 0 xg5.x1.x dc 0
in5_2 0 xg5.x2.x dc 0
in5_3 0 xg5.x3.x dc 0
in5_4 0 xg5.x4.x dc 0
in5_5 0 xg5.x5.x dc 0
in5_6 0 xg5.x6.x dc 0
in5_7 0 xg5.x7.x dc 0
in5_8 0 xg5.x8.x dc 0
in5_9 0 xg5.x9.x dc 0
in5_10 0 xg5.x10.x dc 0
in5_11 0 xg5.x11.x dc 0
in5_12 0 xg5.x12.x dc 0
in5_13 0 xg5.x13.x dc 0
in5_14 0 xg5.x14.x dc 0
in5_15 0 xg5.x15.x dc 0
in6_0 0 xg6.x0.x dc 0
in6_1 0 xg6.x1.x dc 0
in6_2 0 xg6.x2.x dc 0
in6_3 0 xg6.x3.x dc 0
in6_4 0 xg6.x4.x dc 0
in6_5 0 xg6.x5.x dc 0
in6_6 0 xg6.x6.x dc 0
in6_7 0 xg6.x7.x dc 0
in6_8 0 xg6.x8.x dc 0
in6_9 0 xg6.x9.x dc 0
in6_10 0 xg6.x10.x dc 0
in6_11 0 xg6.x11.x dc 0
in6_12 0 xg6.x12.x dc 0
in6_13 0 xg6.x13.x dc 0
in6_14 0 xg6.x14.x dc 0
in6_15 0 xg6.x15.x dc 0
in7_0 0 xg7.x0.x dc 0
in7_1 0 xg7.x1.x dc 0
in7_2 0 xg7.x2.x dc 0
in7_3 0 xg7.x3.x dc 0
in7_4 0 xg7.x4.x dc 0
in7_5 0 xg7.x5.x dc 0
in7_6 0 xg7.x6.x dc 0
in7_7 0 xg7.x7.x dc 0
in7_8 0 xg7.x8.x dc 0
in7_9 0 xg7.x9.x dc 0
in7_10 0 xg7.x10.x dc 0
in7_11 0 xg7.x11.x dc 0
in7_12 0 xg7.x12.x dc 0
in7_13 0 xg7.x13.x dc 0
in7_14 0 xg7.x14.x dc 0
in7_15 0 xg7.x15.x dc 0
in8_0 0 xg8.x0.x dc 0
in8_1 0 xg8.x1.x dc 0
in8_2 0 xg8.x2.x dc 0
in8_3 0 xg8.x3.x dc 0
in8_4 0 xg8.x4.x dc 0
in8_5 0 xg8.x5.x dc 0
in8_6 0 xg8.x6.x dc 0
in8_7 0 xg8.x7.x dc 0
in8_8 0 xg8.x8.x dc 0
in8_9 0 xg8.x9.x dc 0
in8_10 0 xg8.x10.x dc 0
in8_11 0 xg8.x11.x dc 0
in8_12 0 xg8.x12.x dc 0
in8_13 0 xg8.x13.x dc 0
in8_14 0 xg8.x14.x dc 0
in8_15 0 xg8.x15.x dc 0
in9_0 0 xg9.x0.x dc 0
in9_1 0 xg9.x1.x dc 0
in9_2 0 xg9.x2.x dc 0
in9_3 0 xg9.x3.x dc 0
in9_4 0 xg9.x4.x dc 0
in9_5 0 xg9.x5.x dc 0
in9_6 0 xg9.x6.x dc 0
in9_7 0 xg9.x7.x dc 0
in9_8 0 xg9.x8.x dc 0
in9_9 0 xg9.x9.x dc 0
in9_10 0 xg9.x10.x dc 0
in9_11 0 xg9.x11.x dc 0
in9_12 0 xg9.x12.x dc 0
in9_13 0 xg9.x13.x dc 0
in9_14 0 xg9.x14.x dc 0
in9_15 0 xg9.x15.x dc 0
in10_0 0 xg10.x0.x dc 0
in10_1 0 xg10.x1.x dc 0
in10_2 0 xg10.x2.x dc 0
in10_3 0 xg10.x3.x dc 0
in10_4 0 xg10.x4.x dc 0
in10_5 0 xg10.x5.x dc 0
in10_6 0 xg10.x6.x dc 0
in10_7 0 xg10.x7.x dc 0
in10_8 0 xg10.x8.x dc 0
in10_9 0 xg10.x9.x dc 0
in10_10 0 xg10.x10.x dc 0
in10_11 0 xg10.x11.x dc 0
in10_12 0 xg10.x12.x dc 0
in10_13 0 xg10.x13.x dc 0
in10_14 0 xg10.x14.x dc 0
in10_15 0 xg10.x15.x dc 0
in11_0 0 xg11.x0.x dc 0
in11_1 0 xg11.x1.x dc 0
in11_2 0 xg11.x2.x dc 0
in11_3 0 xg11.x3.x dc 0
in11_4 0 xg11.x4.x dc 0
in11_5 0 xg11.x5.x dc 0
in11_6 0 xg11.x6.x dc 0
in11_7 0 xg11.x7.x dc 0
in11_8 0 xg11.x8.x dc 0
in11_9 0 xg11.x9.x dc 0
in11_10 0 xg11.x10.x dc 0
in11_11 0 xg11.x11.x dc 0
in11_12 0 xg11.x12.x dc 0
in11_13 0 xg11.x13.x dc 0
in11_14 0 xg11.x14.x dc 0
in11_15 0 xg11.x15.x dc 0
in12_0 0 xg12.x0.x dc 0
in12_1 0 xg12.x1.x dc 0
in12_2 0 xg12.x2.x dc 0
in12_3 0 xg12.x3.x dc 0
in12_4 0 xg12.x4.x dc 0
in12_5 0 xg12.x5.x dc 0
in12_6 0 xg12.x6.x dc 0
in12_7 0 xg12.x7.x dc 0
in12_8 0 xg12.x8.x dc 0
in12_9 0 xg12.x9.x dc 0
in12_10 0 xg12.x10.x dc 0
in12_11 0 xg12.x11.x dc 0
in12_12 0 xg12.x12.x dc 0
in12_13 0 xg12.x13.x dc 0
in12_14 0 xg12.x14.x dc 0
in12_15 0 xg12.x15.x dc 0
in13_0 0 xg13.x0.x dc 0
in13_1 0 xg13.x1.x dc 0
in13_2 0 xg13.x2.x dc 0
in13_3 0 xg13.x3.x dc 0
in13_4 0 xg13.x4.x dc 0
in13_5 0 xg13.x5.x dc 0
in13_6 0 xg13.x6.x dc 0
in13_7 0 xg13.x7.x dc 0
in13_8 0 xg13.x8.x dc 0
in13_9 0 xg13.x9.x dc 0
in13_10 0 xg13.x10.x dc 0
in13_11 0 xg13.x11.x dc 0
in13_12 0 xg13.x12.x dc 0
in13_13 0 xg13.x13.x dc 0
in13_14 0 xg13.x14.x dc 0
in13_15 0 xg13.x15.x dc 0
in14_0 0 xg14.x0.x dc 0
in14_1 0 xg14.x1.x dc 0
in14_2 0 xg14.x2.x dc 0
in14_3 0 xg14.x3.x dc 0
in14_4 0 xg14.x4.x dc 0
in14_5 0 xg14.x5.x dc 0
in14_6 0 xg14.x6.x dc 0
in14_7 0 xg14.x7.x dc 0
in14_8 0 xg14.x8.x dc 0
in14_9 0 xg14.x9.x dc 0
in14_10 0 xg14.x10.x dc 0
in14_11 0 xg14.x11.x dc 0
in14_12 0 xg14.x12.x dc 0
in14_13 0 xg14.x13.x dc 0
in14_14 0 xg14.x14.x dc 0
in14_15 0 xg14.x15.x dc 0
in15_0 0 xg15.x0.x dc 0
in15_1 0 xg15.x1.x dc 0
in15_2 0 xg15.x2.x dc 0
in15_3 0 xg15.x3.x dc 0
in15_4 0 xg15.x4.x dc 0
in15_5 0 xg15.x5.x dc 0
in15_6 0 xg15.x6.x dc 0
in15_7 0 xg15.x7.x dc 0
in15_8 0 xg15.x8.x dc 0
in15_9 0 xg15.x9.x dc 0
in15_10 0 xg15.x10.x dc 0
in15_11 0 xg15.x11.x dc 0
in15_12 0 xg15.x12.x dc 0
in15_13 0 xg15.x13.x dc 0
in15_14 0 xg15.x14.x dc 0
in15_15 0 xg15.x15.x dc 0
