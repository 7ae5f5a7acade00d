* sample: 256-cell sample, sign of I0, settled bits, flips and ones

* ------------------------------------------------------------------ *
* sample.sp  settled state and read bits of a 256-cell sample          *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4
.param supply={vdd}

* ---------------------------------------------------------- supplies
* The circuit is loaded once: reloading 256 cells with their mismatch
* takes about a minute, so every point alters its sources instead.
vdd   vdd   0  {supply}

* Controls are Norton sources (current into 100 ohm): a voltage source
* would add a branch current of nearly zero that cannot converge to the
* 1e-20 A tolerance that the cells need.
ien   0     en    {supply/100}
ren   en    0     100
iref  0     vref  {supply/2/1k}
rref  vref  0     1k
cref  vref  0     1p
rclk  clk   0     100
rread read  0     100

* ---------------------------------------------------------- row controls
* All rows are powered together after the relaxation, each through its
* own current-limited header, and no word line opens: each inverter is
* read at its output.
rrow0   row0   0 100
rrow1   row1   0 100
rrow2   row2   0 100
rrow3   row3   0 100
rrow4   row4   0 100
rrow5   row5   0 100
rrow6   row6   0 100
rrow7   row7   0 100
rrow8   row8   0 100
rrow9   row9   0 100
rrow10  row10  0 100
rrow11  row11  0 100
rrow12  row12  0 100
rrow13  row13  0 100
rrow14  row14  0 100
rrow15  row15  0 100
ipw0   0 rowpwr0   pulse(0 0 1 0.1n 0.1n 10 20)
rpw0   rowpwr0   0 100
ipw1   0 rowpwr1   pulse(0 0 1 0.1n 0.1n 10 20)
rpw1   rowpwr1   0 100
ipw2   0 rowpwr2   pulse(0 0 1 0.1n 0.1n 10 20)
rpw2   rowpwr2   0 100
ipw3   0 rowpwr3   pulse(0 0 1 0.1n 0.1n 10 20)
rpw3   rowpwr3   0 100
ipw4   0 rowpwr4   pulse(0 0 1 0.1n 0.1n 10 20)
rpw4   rowpwr4   0 100
ipw5   0 rowpwr5   pulse(0 0 1 0.1n 0.1n 10 20)
rpw5   rowpwr5   0 100
ipw6   0 rowpwr6   pulse(0 0 1 0.1n 0.1n 10 20)
rpw6   rowpwr6   0 100
ipw7   0 rowpwr7   pulse(0 0 1 0.1n 0.1n 10 20)
rpw7   rowpwr7   0 100
ipw8   0 rowpwr8   pulse(0 0 1 0.1n 0.1n 10 20)
rpw8   rowpwr8   0 100
ipw9   0 rowpwr9   pulse(0 0 1 0.1n 0.1n 10 20)
rpw9   rowpwr9   0 100
ipw10  0 rowpwr10  pulse(0 0 1 0.1n 0.1n 10 20)
rpw10  rowpwr10  0 100
ipw11  0 rowpwr11  pulse(0 0 1 0.1n 0.1n 10 20)
rpw11  rowpwr11  0 100
ipw12  0 rowpwr12  pulse(0 0 1 0.1n 0.1n 10 20)
rpw12  rowpwr12  0 100
ipw13  0 rowpwr13  pulse(0 0 1 0.1n 0.1n 10 20)
rpw13  rowpwr13  0 100
ipw14  0 rowpwr14  pulse(0 0 1 0.1n 0.1n 10 20)
rpw14  rowpwr14  0 100
ipw15  0 rowpwr15  pulse(0 0 1 0.1n 0.1n 10 20)
rpw15  rowpwr15  0 100

.include $ROOT/design/column.spice
.include $ROOT/design/array.spice

xarr vdd 0 en vref clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ array

* ---------------------------------------------------------- hold fixture
* A conductance of v(hctl) siemens from every X to VDD/2: 1 uS in the
* operating point, where the sign of X - VDD/2 is the sign of I0, and
* zero from 1 us on, where X relaxes to its equilibrium.
ihctl 0 hctl pwl(0 1e-6 1e-6 1e-6 1.001e-6 0)
rhctl hctl 0 1
itarget 0 target {supply/2}
rtarget target 0 1
bh0_0 target xarr.xcol0.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell0.x))
bh0_1 target xarr.xcol0.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell1.x))
bh0_2 target xarr.xcol0.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell2.x))
bh0_3 target xarr.xcol0.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell3.x))
bh0_4 target xarr.xcol0.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell4.x))
bh0_5 target xarr.xcol0.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell5.x))
bh0_6 target xarr.xcol0.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell6.x))
bh0_7 target xarr.xcol0.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell7.x))
bh0_8 target xarr.xcol0.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell8.x))
bh0_9 target xarr.xcol0.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell9.x))
bh0_10 target xarr.xcol0.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell10.x))
bh0_11 target xarr.xcol0.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell11.x))
bh0_12 target xarr.xcol0.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell12.x))
bh0_13 target xarr.xcol0.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell13.x))
bh0_14 target xarr.xcol0.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell14.x))
bh0_15 target xarr.xcol0.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol0.xcell15.x))
bh1_0 target xarr.xcol1.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell0.x))
bh1_1 target xarr.xcol1.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell1.x))
bh1_2 target xarr.xcol1.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell2.x))
bh1_3 target xarr.xcol1.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell3.x))
bh1_4 target xarr.xcol1.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell4.x))
bh1_5 target xarr.xcol1.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell5.x))
bh1_6 target xarr.xcol1.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell6.x))
bh1_7 target xarr.xcol1.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell7.x))
bh1_8 target xarr.xcol1.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell8.x))
bh1_9 target xarr.xcol1.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell9.x))
bh1_10 target xarr.xcol1.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell10.x))
bh1_11 target xarr.xcol1.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell11.x))
bh1_12 target xarr.xcol1.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell12.x))
bh1_13 target xarr.xcol1.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell13.x))
bh1_14 target xarr.xcol1.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell14.x))
bh1_15 target xarr.xcol1.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol1.xcell15.x))
bh2_0 target xarr.xcol2.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell0.x))
bh2_1 target xarr.xcol2.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell1.x))
bh2_2 target xarr.xcol2.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell2.x))
bh2_3 target xarr.xcol2.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell3.x))
bh2_4 target xarr.xcol2.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell4.x))
bh2_5 target xarr.xcol2.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell5.x))
bh2_6 target xarr.xcol2.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell6.x))
bh2_7 target xarr.xcol2.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell7.x))
bh2_8 target xarr.xcol2.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell8.x))
bh2_9 target xarr.xcol2.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell9.x))
bh2_10 target xarr.xcol2.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell10.x))
bh2_11 target xarr.xcol2.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell11.x))
bh2_12 target xarr.xcol2.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell12.x))
bh2_13 target xarr.xcol2.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell13.x))
bh2_14 target xarr.xcol2.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell14.x))
bh2_15 target xarr.xcol2.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol2.xcell15.x))
bh3_0 target xarr.xcol3.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell0.x))
bh3_1 target xarr.xcol3.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell1.x))
bh3_2 target xarr.xcol3.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell2.x))
bh3_3 target xarr.xcol3.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell3.x))
bh3_4 target xarr.xcol3.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell4.x))
bh3_5 target xarr.xcol3.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell5.x))
bh3_6 target xarr.xcol3.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell6.x))
bh3_7 target xarr.xcol3.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell7.x))
bh3_8 target xarr.xcol3.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell8.x))
bh3_9 target xarr.xcol3.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell9.x))
bh3_10 target xarr.xcol3.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell10.x))
bh3_11 target xarr.xcol3.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell11.x))
bh3_12 target xarr.xcol3.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell12.x))
bh3_13 target xarr.xcol3.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell13.x))
bh3_14 target xarr.xcol3.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell14.x))
bh3_15 target xarr.xcol3.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol3.xcell15.x))
bh4_0 target xarr.xcol4.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell0.x))
bh4_1 target xarr.xcol4.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell1.x))
bh4_2 target xarr.xcol4.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell2.x))
bh4_3 target xarr.xcol4.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell3.x))
bh4_4 target xarr.xcol4.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell4.x))
bh4_5 target xarr.xcol4.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell5.x))
bh4_6 target xarr.xcol4.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell6.x))
bh4_7 target xarr.xcol4.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell7.x))
bh4_8 target xarr.xcol4.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell8.x))
bh4_9 target xarr.xcol4.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell9.x))
bh4_10 target xarr.xcol4.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell10.x))
bh4_11 target xarr.xcol4.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell11.x))
bh4_12 target xarr.xcol4.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell12.x))
bh4_13 target xarr.xcol4.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell13.x))
bh4_14 target xarr.xcol4.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell14.x))
bh4_15 target xarr.xcol4.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol4.xcell15.x))
bh5_0 target xarr.xcol5.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell0.x))
bh5_1 target xarr.xcol5.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell1.x))
bh5_2 target xarr.xcol5.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell2.x))
bh5_3 target xarr.xcol5.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell3.x))
bh5_4 target xarr.xcol5.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell4.x))
bh5_5 target xarr.xcol5.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell5.x))
bh5_6 target xarr.xcol5.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell6.x))
bh5_7 target xarr.xcol5.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell7.x))
bh5_8 target xarr.xcol5.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell8.x))
bh5_9 target xarr.xcol5.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell9.x))
bh5_10 target xarr.xcol5.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell10.x))
bh5_11 target xarr.xcol5.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell11.x))
bh5_12 target xarr.xcol5.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell12.x))
bh5_13 target xarr.xcol5.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell13.x))
bh5_14 target xarr.xcol5.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell14.x))
bh5_15 target xarr.xcol5.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol5.xcell15.x))
bh6_0 target xarr.xcol6.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell0.x))
bh6_1 target xarr.xcol6.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell1.x))
bh6_2 target xarr.xcol6.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell2.x))
bh6_3 target xarr.xcol6.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell3.x))
bh6_4 target xarr.xcol6.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell4.x))
bh6_5 target xarr.xcol6.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell5.x))
bh6_6 target xarr.xcol6.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell6.x))
bh6_7 target xarr.xcol6.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell7.x))
bh6_8 target xarr.xcol6.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell8.x))
bh6_9 target xarr.xcol6.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell9.x))
bh6_10 target xarr.xcol6.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell10.x))
bh6_11 target xarr.xcol6.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell11.x))
bh6_12 target xarr.xcol6.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell12.x))
bh6_13 target xarr.xcol6.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell13.x))
bh6_14 target xarr.xcol6.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell14.x))
bh6_15 target xarr.xcol6.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol6.xcell15.x))
bh7_0 target xarr.xcol7.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell0.x))
bh7_1 target xarr.xcol7.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell1.x))
bh7_2 target xarr.xcol7.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell2.x))
bh7_3 target xarr.xcol7.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell3.x))
bh7_4 target xarr.xcol7.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell4.x))
bh7_5 target xarr.xcol7.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell5.x))
bh7_6 target xarr.xcol7.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell6.x))
bh7_7 target xarr.xcol7.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell7.x))
bh7_8 target xarr.xcol7.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell8.x))
bh7_9 target xarr.xcol7.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell9.x))
bh7_10 target xarr.xcol7.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell10.x))
bh7_11 target xarr.xcol7.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell11.x))
bh7_12 target xarr.xcol7.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell12.x))
bh7_13 target xarr.xcol7.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell13.x))
bh7_14 target xarr.xcol7.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell14.x))
bh7_15 target xarr.xcol7.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol7.xcell15.x))
bh8_0 target xarr.xcol8.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell0.x))
bh8_1 target xarr.xcol8.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell1.x))
bh8_2 target xarr.xcol8.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell2.x))
bh8_3 target xarr.xcol8.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell3.x))
bh8_4 target xarr.xcol8.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell4.x))
bh8_5 target xarr.xcol8.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell5.x))
bh8_6 target xarr.xcol8.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell6.x))
bh8_7 target xarr.xcol8.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell7.x))
bh8_8 target xarr.xcol8.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell8.x))
bh8_9 target xarr.xcol8.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell9.x))
bh8_10 target xarr.xcol8.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell10.x))
bh8_11 target xarr.xcol8.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell11.x))
bh8_12 target xarr.xcol8.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell12.x))
bh8_13 target xarr.xcol8.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell13.x))
bh8_14 target xarr.xcol8.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell14.x))
bh8_15 target xarr.xcol8.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol8.xcell15.x))
bh9_0 target xarr.xcol9.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell0.x))
bh9_1 target xarr.xcol9.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell1.x))
bh9_2 target xarr.xcol9.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell2.x))
bh9_3 target xarr.xcol9.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell3.x))
bh9_4 target xarr.xcol9.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell4.x))
bh9_5 target xarr.xcol9.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell5.x))
bh9_6 target xarr.xcol9.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell6.x))
bh9_7 target xarr.xcol9.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell7.x))
bh9_8 target xarr.xcol9.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell8.x))
bh9_9 target xarr.xcol9.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell9.x))
bh9_10 target xarr.xcol9.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell10.x))
bh9_11 target xarr.xcol9.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell11.x))
bh9_12 target xarr.xcol9.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell12.x))
bh9_13 target xarr.xcol9.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell13.x))
bh9_14 target xarr.xcol9.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell14.x))
bh9_15 target xarr.xcol9.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol9.xcell15.x))
bh10_0 target xarr.xcol10.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell0.x))
bh10_1 target xarr.xcol10.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell1.x))
bh10_2 target xarr.xcol10.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell2.x))
bh10_3 target xarr.xcol10.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell3.x))
bh10_4 target xarr.xcol10.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell4.x))
bh10_5 target xarr.xcol10.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell5.x))
bh10_6 target xarr.xcol10.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell6.x))
bh10_7 target xarr.xcol10.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell7.x))
bh10_8 target xarr.xcol10.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell8.x))
bh10_9 target xarr.xcol10.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell9.x))
bh10_10 target xarr.xcol10.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell10.x))
bh10_11 target xarr.xcol10.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell11.x))
bh10_12 target xarr.xcol10.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell12.x))
bh10_13 target xarr.xcol10.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell13.x))
bh10_14 target xarr.xcol10.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell14.x))
bh10_15 target xarr.xcol10.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol10.xcell15.x))
bh11_0 target xarr.xcol11.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell0.x))
bh11_1 target xarr.xcol11.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell1.x))
bh11_2 target xarr.xcol11.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell2.x))
bh11_3 target xarr.xcol11.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell3.x))
bh11_4 target xarr.xcol11.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell4.x))
bh11_5 target xarr.xcol11.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell5.x))
bh11_6 target xarr.xcol11.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell6.x))
bh11_7 target xarr.xcol11.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell7.x))
bh11_8 target xarr.xcol11.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell8.x))
bh11_9 target xarr.xcol11.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell9.x))
bh11_10 target xarr.xcol11.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell10.x))
bh11_11 target xarr.xcol11.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell11.x))
bh11_12 target xarr.xcol11.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell12.x))
bh11_13 target xarr.xcol11.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell13.x))
bh11_14 target xarr.xcol11.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell14.x))
bh11_15 target xarr.xcol11.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol11.xcell15.x))
bh12_0 target xarr.xcol12.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell0.x))
bh12_1 target xarr.xcol12.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell1.x))
bh12_2 target xarr.xcol12.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell2.x))
bh12_3 target xarr.xcol12.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell3.x))
bh12_4 target xarr.xcol12.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell4.x))
bh12_5 target xarr.xcol12.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell5.x))
bh12_6 target xarr.xcol12.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell6.x))
bh12_7 target xarr.xcol12.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell7.x))
bh12_8 target xarr.xcol12.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell8.x))
bh12_9 target xarr.xcol12.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell9.x))
bh12_10 target xarr.xcol12.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell10.x))
bh12_11 target xarr.xcol12.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell11.x))
bh12_12 target xarr.xcol12.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell12.x))
bh12_13 target xarr.xcol12.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell13.x))
bh12_14 target xarr.xcol12.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell14.x))
bh12_15 target xarr.xcol12.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol12.xcell15.x))
bh13_0 target xarr.xcol13.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell0.x))
bh13_1 target xarr.xcol13.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell1.x))
bh13_2 target xarr.xcol13.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell2.x))
bh13_3 target xarr.xcol13.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell3.x))
bh13_4 target xarr.xcol13.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell4.x))
bh13_5 target xarr.xcol13.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell5.x))
bh13_6 target xarr.xcol13.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell6.x))
bh13_7 target xarr.xcol13.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell7.x))
bh13_8 target xarr.xcol13.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell8.x))
bh13_9 target xarr.xcol13.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell9.x))
bh13_10 target xarr.xcol13.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell10.x))
bh13_11 target xarr.xcol13.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell11.x))
bh13_12 target xarr.xcol13.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell12.x))
bh13_13 target xarr.xcol13.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell13.x))
bh13_14 target xarr.xcol13.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell14.x))
bh13_15 target xarr.xcol13.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol13.xcell15.x))
bh14_0 target xarr.xcol14.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell0.x))
bh14_1 target xarr.xcol14.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell1.x))
bh14_2 target xarr.xcol14.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell2.x))
bh14_3 target xarr.xcol14.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell3.x))
bh14_4 target xarr.xcol14.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell4.x))
bh14_5 target xarr.xcol14.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell5.x))
bh14_6 target xarr.xcol14.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell6.x))
bh14_7 target xarr.xcol14.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell7.x))
bh14_8 target xarr.xcol14.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell8.x))
bh14_9 target xarr.xcol14.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell9.x))
bh14_10 target xarr.xcol14.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell10.x))
bh14_11 target xarr.xcol14.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell11.x))
bh14_12 target xarr.xcol14.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell12.x))
bh14_13 target xarr.xcol14.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell13.x))
bh14_14 target xarr.xcol14.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell14.x))
bh14_15 target xarr.xcol14.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol14.xcell15.x))
bh15_0 target xarr.xcol15.xcell0.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell0.x))
bh15_1 target xarr.xcol15.xcell1.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell1.x))
bh15_2 target xarr.xcol15.xcell2.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell2.x))
bh15_3 target xarr.xcol15.xcell3.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell3.x))
bh15_4 target xarr.xcol15.xcell4.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell4.x))
bh15_5 target xarr.xcol15.xcell5.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell5.x))
bh15_6 target xarr.xcol15.xcell6.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell6.x))
bh15_7 target xarr.xcol15.xcell7.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell7.x))
bh15_8 target xarr.xcol15.xcell8.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell8.x))
bh15_9 target xarr.xcol15.xcell9.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell9.x))
bh15_10 target xarr.xcol15.xcell10.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell10.x))
bh15_11 target xarr.xcol15.xcell11.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell11.x))
bh15_12 target xarr.xcol15.xcell12.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell12.x))
bh15_13 target xarr.xcol15.xcell13.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell13.x))
bh15_14 target xarr.xcol15.xcell14.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell14.x))
bh15_15 target xarr.xcol15.xcell15.x i = v(hctl) * (v(target) - v(xarr.xcol15.xcell15.x))

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* the 27 C, 1.8 V reference first
compose temps values 27 0 0 0 85 85 85
compose volts values 1.8 1.62 1.8 1.98 1.62 1.8 1.98
let own_temp = $temp
let own_volt = @vdd[dc]
let owned = 0

let k = 0
while k < 7
  let tnow = temps[k]
  let vnow = volts[k]
  set tk = "$&tnow"
  set vk = "$&vnow"
  let own = 0
  if abs(tnow - own_temp) < 0.5
    if abs(vnow - own_volt) < 0.005
      let own = 1
      let owned = owned + 1
    end
  end
  echo "point $&k $tk $vk $&own" >> records.txt

* supplies of the point
  set temp = $tk
  let drive = vnow / 100
  let vref_drive = vnow / 2 / 1000
  let start = vnow / 2
  alter vdd dc = $vk
  alter ien dc = $&drive
  alter iref dc = $&vref_drive

* held at VDD/2, released after 1 us, relaxed over about ten relaxation
* times (an operating point of the free nodes fails at 0 C), then the
* rows are powered and each inverter read. Breakpoints closer than 5e-5
* of the maximum step merge, and echoed times keep six digits, so the
* read comes 1e-5 of the relaxation after the rows are powered, where X
* has moved by under 0.1 % of its way.
  let trelax = 0.7
  if tnow < 10
    let trelax = 15
  end
  if tnow > 50
    let trelax = 0.05
  end
  let tmax = trelax / 50
  let tread = trelax * 1.00001
  alter itarget dc = $&start
  let r = 0
  while r < 16
    set rs = "$&r"
    alter @ipw{$rs}[pulse] = [ 0 $&drive $&trelax 0.1n 0.1n 100 200 ]
    let r = r + 1
  end
  tran 1m $&tread 0 $&tmax
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let drop = v(xarr.xcol{$cs}.xcell{$rs}.x)[0] - start
      let xcell = -1
      meas tran xcell find v(xarr.xcol{$cs}.xcell{$rs}.x) at=$&trelax
      let yend = v(xarr.xcol{$cs}.xcell{$rs}.y)[length(time)-1]
      let vddr = v(xarr.vddr{$rs})[length(time)-1]
      echo "hold $&k $cs $rs $&drop" >> records.txt
      echo "read $&k $cs $rs $&xcell $&yend $&vddr" >> records.txt
      let r = r + 1
    end
    let c = c + 1
  end
  destroy all
  let k = k + 1
end
echo "points = 7" >> records.txt
echo "own_points = $&owned" >> records.txt
.endc
.end
