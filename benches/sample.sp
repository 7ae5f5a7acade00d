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
ipw0   0 rowpwr0   pwl(0 0 1 0)
rpw0   rowpwr0   0 100
ipw1   0 rowpwr1   pwl(0 0 1 0)
rpw1   rowpwr1   0 100
ipw2   0 rowpwr2   pwl(0 0 1 0)
rpw2   rowpwr2   0 100
ipw3   0 rowpwr3   pwl(0 0 1 0)
rpw3   rowpwr3   0 100
ipw4   0 rowpwr4   pwl(0 0 1 0)
rpw4   rowpwr4   0 100
ipw5   0 rowpwr5   pwl(0 0 1 0)
rpw5   rowpwr5   0 100
ipw6   0 rowpwr6   pwl(0 0 1 0)
rpw6   rowpwr6   0 100
ipw7   0 rowpwr7   pwl(0 0 1 0)
rpw7   rowpwr7   0 100
ipw8   0 rowpwr8   pwl(0 0 1 0)
rpw8   rowpwr8   0 100
ipw9   0 rowpwr9   pwl(0 0 1 0)
rpw9   rowpwr9   0 100
ipw10  0 rowpwr10  pwl(0 0 1 0)
rpw10  rowpwr10  0 100
ipw11  0 rowpwr11  pwl(0 0 1 0)
rpw11  rowpwr11  0 100
ipw12  0 rowpwr12  pwl(0 0 1 0)
rpw12  rowpwr12  0 100
ipw13  0 rowpwr13  pwl(0 0 1 0)
rpw13  rowpwr13  0 100
ipw14  0 rowpwr14  pwl(0 0 1 0)
rpw14  rowpwr14  0 100
ipw15  0 rowpwr15  pwl(0 0 1 0)
rpw15  rowpwr15  0 100

.include $ROOT/design/column.spice
.include $ROOT/design/array.spice

xarr vdd 0 en vref clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ array

* ---------------------------------------------------------- hold fixture
* A conductance of v(hctl) siemens from every X to its own target. Held
* at 1 uS to VDD/2 it gives the sign of I0 as the sign of X - VDD/2 in
* the operating point; held to the relaxed value it starts the read from
* the settled state; released to zero it leaves X free.
ihctl 0 hctl pwl(0 0 1 0)
rhctl hctl 0 1
it0_0 0 tgt0_0 0.9
rt0_0 tgt0_0 0 1
bh0_0 tgt0_0 xarr.xcol0.xcell0.x i = v(hctl) * (v(tgt0_0) - v(xarr.xcol0.xcell0.x))
it0_1 0 tgt0_1 0.9
rt0_1 tgt0_1 0 1
bh0_1 tgt0_1 xarr.xcol0.xcell1.x i = v(hctl) * (v(tgt0_1) - v(xarr.xcol0.xcell1.x))
it0_2 0 tgt0_2 0.9
rt0_2 tgt0_2 0 1
bh0_2 tgt0_2 xarr.xcol0.xcell2.x i = v(hctl) * (v(tgt0_2) - v(xarr.xcol0.xcell2.x))
it0_3 0 tgt0_3 0.9
rt0_3 tgt0_3 0 1
bh0_3 tgt0_3 xarr.xcol0.xcell3.x i = v(hctl) * (v(tgt0_3) - v(xarr.xcol0.xcell3.x))
it0_4 0 tgt0_4 0.9
rt0_4 tgt0_4 0 1
bh0_4 tgt0_4 xarr.xcol0.xcell4.x i = v(hctl) * (v(tgt0_4) - v(xarr.xcol0.xcell4.x))
it0_5 0 tgt0_5 0.9
rt0_5 tgt0_5 0 1
bh0_5 tgt0_5 xarr.xcol0.xcell5.x i = v(hctl) * (v(tgt0_5) - v(xarr.xcol0.xcell5.x))
it0_6 0 tgt0_6 0.9
rt0_6 tgt0_6 0 1
bh0_6 tgt0_6 xarr.xcol0.xcell6.x i = v(hctl) * (v(tgt0_6) - v(xarr.xcol0.xcell6.x))
it0_7 0 tgt0_7 0.9
rt0_7 tgt0_7 0 1
bh0_7 tgt0_7 xarr.xcol0.xcell7.x i = v(hctl) * (v(tgt0_7) - v(xarr.xcol0.xcell7.x))
it0_8 0 tgt0_8 0.9
rt0_8 tgt0_8 0 1
bh0_8 tgt0_8 xarr.xcol0.xcell8.x i = v(hctl) * (v(tgt0_8) - v(xarr.xcol0.xcell8.x))
it0_9 0 tgt0_9 0.9
rt0_9 tgt0_9 0 1
bh0_9 tgt0_9 xarr.xcol0.xcell9.x i = v(hctl) * (v(tgt0_9) - v(xarr.xcol0.xcell9.x))
it0_10 0 tgt0_10 0.9
rt0_10 tgt0_10 0 1
bh0_10 tgt0_10 xarr.xcol0.xcell10.x i = v(hctl) * (v(tgt0_10) - v(xarr.xcol0.xcell10.x))
it0_11 0 tgt0_11 0.9
rt0_11 tgt0_11 0 1
bh0_11 tgt0_11 xarr.xcol0.xcell11.x i = v(hctl) * (v(tgt0_11) - v(xarr.xcol0.xcell11.x))
it0_12 0 tgt0_12 0.9
rt0_12 tgt0_12 0 1
bh0_12 tgt0_12 xarr.xcol0.xcell12.x i = v(hctl) * (v(tgt0_12) - v(xarr.xcol0.xcell12.x))
it0_13 0 tgt0_13 0.9
rt0_13 tgt0_13 0 1
bh0_13 tgt0_13 xarr.xcol0.xcell13.x i = v(hctl) * (v(tgt0_13) - v(xarr.xcol0.xcell13.x))
it0_14 0 tgt0_14 0.9
rt0_14 tgt0_14 0 1
bh0_14 tgt0_14 xarr.xcol0.xcell14.x i = v(hctl) * (v(tgt0_14) - v(xarr.xcol0.xcell14.x))
it0_15 0 tgt0_15 0.9
rt0_15 tgt0_15 0 1
bh0_15 tgt0_15 xarr.xcol0.xcell15.x i = v(hctl) * (v(tgt0_15) - v(xarr.xcol0.xcell15.x))
it1_0 0 tgt1_0 0.9
rt1_0 tgt1_0 0 1
bh1_0 tgt1_0 xarr.xcol1.xcell0.x i = v(hctl) * (v(tgt1_0) - v(xarr.xcol1.xcell0.x))
it1_1 0 tgt1_1 0.9
rt1_1 tgt1_1 0 1
bh1_1 tgt1_1 xarr.xcol1.xcell1.x i = v(hctl) * (v(tgt1_1) - v(xarr.xcol1.xcell1.x))
it1_2 0 tgt1_2 0.9
rt1_2 tgt1_2 0 1
bh1_2 tgt1_2 xarr.xcol1.xcell2.x i = v(hctl) * (v(tgt1_2) - v(xarr.xcol1.xcell2.x))
it1_3 0 tgt1_3 0.9
rt1_3 tgt1_3 0 1
bh1_3 tgt1_3 xarr.xcol1.xcell3.x i = v(hctl) * (v(tgt1_3) - v(xarr.xcol1.xcell3.x))
it1_4 0 tgt1_4 0.9
rt1_4 tgt1_4 0 1
bh1_4 tgt1_4 xarr.xcol1.xcell4.x i = v(hctl) * (v(tgt1_4) - v(xarr.xcol1.xcell4.x))
it1_5 0 tgt1_5 0.9
rt1_5 tgt1_5 0 1
bh1_5 tgt1_5 xarr.xcol1.xcell5.x i = v(hctl) * (v(tgt1_5) - v(xarr.xcol1.xcell5.x))
it1_6 0 tgt1_6 0.9
rt1_6 tgt1_6 0 1
bh1_6 tgt1_6 xarr.xcol1.xcell6.x i = v(hctl) * (v(tgt1_6) - v(xarr.xcol1.xcell6.x))
it1_7 0 tgt1_7 0.9
rt1_7 tgt1_7 0 1
bh1_7 tgt1_7 xarr.xcol1.xcell7.x i = v(hctl) * (v(tgt1_7) - v(xarr.xcol1.xcell7.x))
it1_8 0 tgt1_8 0.9
rt1_8 tgt1_8 0 1
bh1_8 tgt1_8 xarr.xcol1.xcell8.x i = v(hctl) * (v(tgt1_8) - v(xarr.xcol1.xcell8.x))
it1_9 0 tgt1_9 0.9
rt1_9 tgt1_9 0 1
bh1_9 tgt1_9 xarr.xcol1.xcell9.x i = v(hctl) * (v(tgt1_9) - v(xarr.xcol1.xcell9.x))
it1_10 0 tgt1_10 0.9
rt1_10 tgt1_10 0 1
bh1_10 tgt1_10 xarr.xcol1.xcell10.x i = v(hctl) * (v(tgt1_10) - v(xarr.xcol1.xcell10.x))
it1_11 0 tgt1_11 0.9
rt1_11 tgt1_11 0 1
bh1_11 tgt1_11 xarr.xcol1.xcell11.x i = v(hctl) * (v(tgt1_11) - v(xarr.xcol1.xcell11.x))
it1_12 0 tgt1_12 0.9
rt1_12 tgt1_12 0 1
bh1_12 tgt1_12 xarr.xcol1.xcell12.x i = v(hctl) * (v(tgt1_12) - v(xarr.xcol1.xcell12.x))
it1_13 0 tgt1_13 0.9
rt1_13 tgt1_13 0 1
bh1_13 tgt1_13 xarr.xcol1.xcell13.x i = v(hctl) * (v(tgt1_13) - v(xarr.xcol1.xcell13.x))
it1_14 0 tgt1_14 0.9
rt1_14 tgt1_14 0 1
bh1_14 tgt1_14 xarr.xcol1.xcell14.x i = v(hctl) * (v(tgt1_14) - v(xarr.xcol1.xcell14.x))
it1_15 0 tgt1_15 0.9
rt1_15 tgt1_15 0 1
bh1_15 tgt1_15 xarr.xcol1.xcell15.x i = v(hctl) * (v(tgt1_15) - v(xarr.xcol1.xcell15.x))
it2_0 0 tgt2_0 0.9
rt2_0 tgt2_0 0 1
bh2_0 tgt2_0 xarr.xcol2.xcell0.x i = v(hctl) * (v(tgt2_0) - v(xarr.xcol2.xcell0.x))
it2_1 0 tgt2_1 0.9
rt2_1 tgt2_1 0 1
bh2_1 tgt2_1 xarr.xcol2.xcell1.x i = v(hctl) * (v(tgt2_1) - v(xarr.xcol2.xcell1.x))
it2_2 0 tgt2_2 0.9
rt2_2 tgt2_2 0 1
bh2_2 tgt2_2 xarr.xcol2.xcell2.x i = v(hctl) * (v(tgt2_2) - v(xarr.xcol2.xcell2.x))
it2_3 0 tgt2_3 0.9
rt2_3 tgt2_3 0 1
bh2_3 tgt2_3 xarr.xcol2.xcell3.x i = v(hctl) * (v(tgt2_3) - v(xarr.xcol2.xcell3.x))
it2_4 0 tgt2_4 0.9
rt2_4 tgt2_4 0 1
bh2_4 tgt2_4 xarr.xcol2.xcell4.x i = v(hctl) * (v(tgt2_4) - v(xarr.xcol2.xcell4.x))
it2_5 0 tgt2_5 0.9
rt2_5 tgt2_5 0 1
bh2_5 tgt2_5 xarr.xcol2.xcell5.x i = v(hctl) * (v(tgt2_5) - v(xarr.xcol2.xcell5.x))
it2_6 0 tgt2_6 0.9
rt2_6 tgt2_6 0 1
bh2_6 tgt2_6 xarr.xcol2.xcell6.x i = v(hctl) * (v(tgt2_6) - v(xarr.xcol2.xcell6.x))
it2_7 0 tgt2_7 0.9
rt2_7 tgt2_7 0 1
bh2_7 tgt2_7 xarr.xcol2.xcell7.x i = v(hctl) * (v(tgt2_7) - v(xarr.xcol2.xcell7.x))
it2_8 0 tgt2_8 0.9
rt2_8 tgt2_8 0 1
bh2_8 tgt2_8 xarr.xcol2.xcell8.x i = v(hctl) * (v(tgt2_8) - v(xarr.xcol2.xcell8.x))
it2_9 0 tgt2_9 0.9
rt2_9 tgt2_9 0 1
bh2_9 tgt2_9 xarr.xcol2.xcell9.x i = v(hctl) * (v(tgt2_9) - v(xarr.xcol2.xcell9.x))
it2_10 0 tgt2_10 0.9
rt2_10 tgt2_10 0 1
bh2_10 tgt2_10 xarr.xcol2.xcell10.x i = v(hctl) * (v(tgt2_10) - v(xarr.xcol2.xcell10.x))
it2_11 0 tgt2_11 0.9
rt2_11 tgt2_11 0 1
bh2_11 tgt2_11 xarr.xcol2.xcell11.x i = v(hctl) * (v(tgt2_11) - v(xarr.xcol2.xcell11.x))
it2_12 0 tgt2_12 0.9
rt2_12 tgt2_12 0 1
bh2_12 tgt2_12 xarr.xcol2.xcell12.x i = v(hctl) * (v(tgt2_12) - v(xarr.xcol2.xcell12.x))
it2_13 0 tgt2_13 0.9
rt2_13 tgt2_13 0 1
bh2_13 tgt2_13 xarr.xcol2.xcell13.x i = v(hctl) * (v(tgt2_13) - v(xarr.xcol2.xcell13.x))
it2_14 0 tgt2_14 0.9
rt2_14 tgt2_14 0 1
bh2_14 tgt2_14 xarr.xcol2.xcell14.x i = v(hctl) * (v(tgt2_14) - v(xarr.xcol2.xcell14.x))
it2_15 0 tgt2_15 0.9
rt2_15 tgt2_15 0 1
bh2_15 tgt2_15 xarr.xcol2.xcell15.x i = v(hctl) * (v(tgt2_15) - v(xarr.xcol2.xcell15.x))
it3_0 0 tgt3_0 0.9
rt3_0 tgt3_0 0 1
bh3_0 tgt3_0 xarr.xcol3.xcell0.x i = v(hctl) * (v(tgt3_0) - v(xarr.xcol3.xcell0.x))
it3_1 0 tgt3_1 0.9
rt3_1 tgt3_1 0 1
bh3_1 tgt3_1 xarr.xcol3.xcell1.x i = v(hctl) * (v(tgt3_1) - v(xarr.xcol3.xcell1.x))
it3_2 0 tgt3_2 0.9
rt3_2 tgt3_2 0 1
bh3_2 tgt3_2 xarr.xcol3.xcell2.x i = v(hctl) * (v(tgt3_2) - v(xarr.xcol3.xcell2.x))
it3_3 0 tgt3_3 0.9
rt3_3 tgt3_3 0 1
bh3_3 tgt3_3 xarr.xcol3.xcell3.x i = v(hctl) * (v(tgt3_3) - v(xarr.xcol3.xcell3.x))
it3_4 0 tgt3_4 0.9
rt3_4 tgt3_4 0 1
bh3_4 tgt3_4 xarr.xcol3.xcell4.x i = v(hctl) * (v(tgt3_4) - v(xarr.xcol3.xcell4.x))
it3_5 0 tgt3_5 0.9
rt3_5 tgt3_5 0 1
bh3_5 tgt3_5 xarr.xcol3.xcell5.x i = v(hctl) * (v(tgt3_5) - v(xarr.xcol3.xcell5.x))
it3_6 0 tgt3_6 0.9
rt3_6 tgt3_6 0 1
bh3_6 tgt3_6 xarr.xcol3.xcell6.x i = v(hctl) * (v(tgt3_6) - v(xarr.xcol3.xcell6.x))
it3_7 0 tgt3_7 0.9
rt3_7 tgt3_7 0 1
bh3_7 tgt3_7 xarr.xcol3.xcell7.x i = v(hctl) * (v(tgt3_7) - v(xarr.xcol3.xcell7.x))
it3_8 0 tgt3_8 0.9
rt3_8 tgt3_8 0 1
bh3_8 tgt3_8 xarr.xcol3.xcell8.x i = v(hctl) * (v(tgt3_8) - v(xarr.xcol3.xcell8.x))
it3_9 0 tgt3_9 0.9
rt3_9 tgt3_9 0 1
bh3_9 tgt3_9 xarr.xcol3.xcell9.x i = v(hctl) * (v(tgt3_9) - v(xarr.xcol3.xcell9.x))
it3_10 0 tgt3_10 0.9
rt3_10 tgt3_10 0 1
bh3_10 tgt3_10 xarr.xcol3.xcell10.x i = v(hctl) * (v(tgt3_10) - v(xarr.xcol3.xcell10.x))
it3_11 0 tgt3_11 0.9
rt3_11 tgt3_11 0 1
bh3_11 tgt3_11 xarr.xcol3.xcell11.x i = v(hctl) * (v(tgt3_11) - v(xarr.xcol3.xcell11.x))
it3_12 0 tgt3_12 0.9
rt3_12 tgt3_12 0 1
bh3_12 tgt3_12 xarr.xcol3.xcell12.x i = v(hctl) * (v(tgt3_12) - v(xarr.xcol3.xcell12.x))
it3_13 0 tgt3_13 0.9
rt3_13 tgt3_13 0 1
bh3_13 tgt3_13 xarr.xcol3.xcell13.x i = v(hctl) * (v(tgt3_13) - v(xarr.xcol3.xcell13.x))
it3_14 0 tgt3_14 0.9
rt3_14 tgt3_14 0 1
bh3_14 tgt3_14 xarr.xcol3.xcell14.x i = v(hctl) * (v(tgt3_14) - v(xarr.xcol3.xcell14.x))
it3_15 0 tgt3_15 0.9
rt3_15 tgt3_15 0 1
bh3_15 tgt3_15 xarr.xcol3.xcell15.x i = v(hctl) * (v(tgt3_15) - v(xarr.xcol3.xcell15.x))
it4_0 0 tgt4_0 0.9
rt4_0 tgt4_0 0 1
bh4_0 tgt4_0 xarr.xcol4.xcell0.x i = v(hctl) * (v(tgt4_0) - v(xarr.xcol4.xcell0.x))
it4_1 0 tgt4_1 0.9
rt4_1 tgt4_1 0 1
bh4_1 tgt4_1 xarr.xcol4.xcell1.x i = v(hctl) * (v(tgt4_1) - v(xarr.xcol4.xcell1.x))
it4_2 0 tgt4_2 0.9
rt4_2 tgt4_2 0 1
bh4_2 tgt4_2 xarr.xcol4.xcell2.x i = v(hctl) * (v(tgt4_2) - v(xarr.xcol4.xcell2.x))
it4_3 0 tgt4_3 0.9
rt4_3 tgt4_3 0 1
bh4_3 tgt4_3 xarr.xcol4.xcell3.x i = v(hctl) * (v(tgt4_3) - v(xarr.xcol4.xcell3.x))
it4_4 0 tgt4_4 0.9
rt4_4 tgt4_4 0 1
bh4_4 tgt4_4 xarr.xcol4.xcell4.x i = v(hctl) * (v(tgt4_4) - v(xarr.xcol4.xcell4.x))
it4_5 0 tgt4_5 0.9
rt4_5 tgt4_5 0 1
bh4_5 tgt4_5 xarr.xcol4.xcell5.x i = v(hctl) * (v(tgt4_5) - v(xarr.xcol4.xcell5.x))
it4_6 0 tgt4_6 0.9
rt4_6 tgt4_6 0 1
bh4_6 tgt4_6 xarr.xcol4.xcell6.x i = v(hctl) * (v(tgt4_6) - v(xarr.xcol4.xcell6.x))
it4_7 0 tgt4_7 0.9
rt4_7 tgt4_7 0 1
bh4_7 tgt4_7 xarr.xcol4.xcell7.x i = v(hctl) * (v(tgt4_7) - v(xarr.xcol4.xcell7.x))
it4_8 0 tgt4_8 0.9
rt4_8 tgt4_8 0 1
bh4_8 tgt4_8 xarr.xcol4.xcell8.x i = v(hctl) * (v(tgt4_8) - v(xarr.xcol4.xcell8.x))
it4_9 0 tgt4_9 0.9
rt4_9 tgt4_9 0 1
bh4_9 tgt4_9 xarr.xcol4.xcell9.x i = v(hctl) * (v(tgt4_9) - v(xarr.xcol4.xcell9.x))
it4_10 0 tgt4_10 0.9
rt4_10 tgt4_10 0 1
bh4_10 tgt4_10 xarr.xcol4.xcell10.x i = v(hctl) * (v(tgt4_10) - v(xarr.xcol4.xcell10.x))
it4_11 0 tgt4_11 0.9
rt4_11 tgt4_11 0 1
bh4_11 tgt4_11 xarr.xcol4.xcell11.x i = v(hctl) * (v(tgt4_11) - v(xarr.xcol4.xcell11.x))
it4_12 0 tgt4_12 0.9
rt4_12 tgt4_12 0 1
bh4_12 tgt4_12 xarr.xcol4.xcell12.x i = v(hctl) * (v(tgt4_12) - v(xarr.xcol4.xcell12.x))
it4_13 0 tgt4_13 0.9
rt4_13 tgt4_13 0 1
bh4_13 tgt4_13 xarr.xcol4.xcell13.x i = v(hctl) * (v(tgt4_13) - v(xarr.xcol4.xcell13.x))
it4_14 0 tgt4_14 0.9
rt4_14 tgt4_14 0 1
bh4_14 tgt4_14 xarr.xcol4.xcell14.x i = v(hctl) * (v(tgt4_14) - v(xarr.xcol4.xcell14.x))
it4_15 0 tgt4_15 0.9
rt4_15 tgt4_15 0 1
bh4_15 tgt4_15 xarr.xcol4.xcell15.x i = v(hctl) * (v(tgt4_15) - v(xarr.xcol4.xcell15.x))
it5_0 0 tgt5_0 0.9
rt5_0 tgt5_0 0 1
bh5_0 tgt5_0 xarr.xcol5.xcell0.x i = v(hctl) * (v(tgt5_0) - v(xarr.xcol5.xcell0.x))
it5_1 0 tgt5_1 0.9
rt5_1 tgt5_1 0 1
bh5_1 tgt5_1 xarr.xcol5.xcell1.x i = v(hctl) * (v(tgt5_1) - v(xarr.xcol5.xcell1.x))
it5_2 0 tgt5_2 0.9
rt5_2 tgt5_2 0 1
bh5_2 tgt5_2 xarr.xcol5.xcell2.x i = v(hctl) * (v(tgt5_2) - v(xarr.xcol5.xcell2.x))
it5_3 0 tgt5_3 0.9
rt5_3 tgt5_3 0 1
bh5_3 tgt5_3 xarr.xcol5.xcell3.x i = v(hctl) * (v(tgt5_3) - v(xarr.xcol5.xcell3.x))
it5_4 0 tgt5_4 0.9
rt5_4 tgt5_4 0 1
bh5_4 tgt5_4 xarr.xcol5.xcell4.x i = v(hctl) * (v(tgt5_4) - v(xarr.xcol5.xcell4.x))
it5_5 0 tgt5_5 0.9
rt5_5 tgt5_5 0 1
bh5_5 tgt5_5 xarr.xcol5.xcell5.x i = v(hctl) * (v(tgt5_5) - v(xarr.xcol5.xcell5.x))
it5_6 0 tgt5_6 0.9
rt5_6 tgt5_6 0 1
bh5_6 tgt5_6 xarr.xcol5.xcell6.x i = v(hctl) * (v(tgt5_6) - v(xarr.xcol5.xcell6.x))
it5_7 0 tgt5_7 0.9
rt5_7 tgt5_7 0 1
bh5_7 tgt5_7 xarr.xcol5.xcell7.x i = v(hctl) * (v(tgt5_7) - v(xarr.xcol5.xcell7.x))
it5_8 0 tgt5_8 0.9
rt5_8 tgt5_8 0 1
bh5_8 tgt5_8 xarr.xcol5.xcell8.x i = v(hctl) * (v(tgt5_8) - v(xarr.xcol5.xcell8.x))
it5_9 0 tgt5_9 0.9
rt5_9 tgt5_9 0 1
bh5_9 tgt5_9 xarr.xcol5.xcell9.x i = v(hctl) * (v(tgt5_9) - v(xarr.xcol5.xcell9.x))
it5_10 0 tgt5_10 0.9
rt5_10 tgt5_10 0 1
bh5_10 tgt5_10 xarr.xcol5.xcell10.x i = v(hctl) * (v(tgt5_10) - v(xarr.xcol5.xcell10.x))
it5_11 0 tgt5_11 0.9
rt5_11 tgt5_11 0 1
bh5_11 tgt5_11 xarr.xcol5.xcell11.x i = v(hctl) * (v(tgt5_11) - v(xarr.xcol5.xcell11.x))
it5_12 0 tgt5_12 0.9
rt5_12 tgt5_12 0 1
bh5_12 tgt5_12 xarr.xcol5.xcell12.x i = v(hctl) * (v(tgt5_12) - v(xarr.xcol5.xcell12.x))
it5_13 0 tgt5_13 0.9
rt5_13 tgt5_13 0 1
bh5_13 tgt5_13 xarr.xcol5.xcell13.x i = v(hctl) * (v(tgt5_13) - v(xarr.xcol5.xcell13.x))
it5_14 0 tgt5_14 0.9
rt5_14 tgt5_14 0 1
bh5_14 tgt5_14 xarr.xcol5.xcell14.x i = v(hctl) * (v(tgt5_14) - v(xarr.xcol5.xcell14.x))
it5_15 0 tgt5_15 0.9
rt5_15 tgt5_15 0 1
bh5_15 tgt5_15 xarr.xcol5.xcell15.x i = v(hctl) * (v(tgt5_15) - v(xarr.xcol5.xcell15.x))
it6_0 0 tgt6_0 0.9
rt6_0 tgt6_0 0 1
bh6_0 tgt6_0 xarr.xcol6.xcell0.x i = v(hctl) * (v(tgt6_0) - v(xarr.xcol6.xcell0.x))
it6_1 0 tgt6_1 0.9
rt6_1 tgt6_1 0 1
bh6_1 tgt6_1 xarr.xcol6.xcell1.x i = v(hctl) * (v(tgt6_1) - v(xarr.xcol6.xcell1.x))
it6_2 0 tgt6_2 0.9
rt6_2 tgt6_2 0 1
bh6_2 tgt6_2 xarr.xcol6.xcell2.x i = v(hctl) * (v(tgt6_2) - v(xarr.xcol6.xcell2.x))
it6_3 0 tgt6_3 0.9
rt6_3 tgt6_3 0 1
bh6_3 tgt6_3 xarr.xcol6.xcell3.x i = v(hctl) * (v(tgt6_3) - v(xarr.xcol6.xcell3.x))
it6_4 0 tgt6_4 0.9
rt6_4 tgt6_4 0 1
bh6_4 tgt6_4 xarr.xcol6.xcell4.x i = v(hctl) * (v(tgt6_4) - v(xarr.xcol6.xcell4.x))
it6_5 0 tgt6_5 0.9
rt6_5 tgt6_5 0 1
bh6_5 tgt6_5 xarr.xcol6.xcell5.x i = v(hctl) * (v(tgt6_5) - v(xarr.xcol6.xcell5.x))
it6_6 0 tgt6_6 0.9
rt6_6 tgt6_6 0 1
bh6_6 tgt6_6 xarr.xcol6.xcell6.x i = v(hctl) * (v(tgt6_6) - v(xarr.xcol6.xcell6.x))
it6_7 0 tgt6_7 0.9
rt6_7 tgt6_7 0 1
bh6_7 tgt6_7 xarr.xcol6.xcell7.x i = v(hctl) * (v(tgt6_7) - v(xarr.xcol6.xcell7.x))
it6_8 0 tgt6_8 0.9
rt6_8 tgt6_8 0 1
bh6_8 tgt6_8 xarr.xcol6.xcell8.x i = v(hctl) * (v(tgt6_8) - v(xarr.xcol6.xcell8.x))
it6_9 0 tgt6_9 0.9
rt6_9 tgt6_9 0 1
bh6_9 tgt6_9 xarr.xcol6.xcell9.x i = v(hctl) * (v(tgt6_9) - v(xarr.xcol6.xcell9.x))
it6_10 0 tgt6_10 0.9
rt6_10 tgt6_10 0 1
bh6_10 tgt6_10 xarr.xcol6.xcell10.x i = v(hctl) * (v(tgt6_10) - v(xarr.xcol6.xcell10.x))
it6_11 0 tgt6_11 0.9
rt6_11 tgt6_11 0 1
bh6_11 tgt6_11 xarr.xcol6.xcell11.x i = v(hctl) * (v(tgt6_11) - v(xarr.xcol6.xcell11.x))
it6_12 0 tgt6_12 0.9
rt6_12 tgt6_12 0 1
bh6_12 tgt6_12 xarr.xcol6.xcell12.x i = v(hctl) * (v(tgt6_12) - v(xarr.xcol6.xcell12.x))
it6_13 0 tgt6_13 0.9
rt6_13 tgt6_13 0 1
bh6_13 tgt6_13 xarr.xcol6.xcell13.x i = v(hctl) * (v(tgt6_13) - v(xarr.xcol6.xcell13.x))
it6_14 0 tgt6_14 0.9
rt6_14 tgt6_14 0 1
bh6_14 tgt6_14 xarr.xcol6.xcell14.x i = v(hctl) * (v(tgt6_14) - v(xarr.xcol6.xcell14.x))
it6_15 0 tgt6_15 0.9
rt6_15 tgt6_15 0 1
bh6_15 tgt6_15 xarr.xcol6.xcell15.x i = v(hctl) * (v(tgt6_15) - v(xarr.xcol6.xcell15.x))
it7_0 0 tgt7_0 0.9
rt7_0 tgt7_0 0 1
bh7_0 tgt7_0 xarr.xcol7.xcell0.x i = v(hctl) * (v(tgt7_0) - v(xarr.xcol7.xcell0.x))
it7_1 0 tgt7_1 0.9
rt7_1 tgt7_1 0 1
bh7_1 tgt7_1 xarr.xcol7.xcell1.x i = v(hctl) * (v(tgt7_1) - v(xarr.xcol7.xcell1.x))
it7_2 0 tgt7_2 0.9
rt7_2 tgt7_2 0 1
bh7_2 tgt7_2 xarr.xcol7.xcell2.x i = v(hctl) * (v(tgt7_2) - v(xarr.xcol7.xcell2.x))
it7_3 0 tgt7_3 0.9
rt7_3 tgt7_3 0 1
bh7_3 tgt7_3 xarr.xcol7.xcell3.x i = v(hctl) * (v(tgt7_3) - v(xarr.xcol7.xcell3.x))
it7_4 0 tgt7_4 0.9
rt7_4 tgt7_4 0 1
bh7_4 tgt7_4 xarr.xcol7.xcell4.x i = v(hctl) * (v(tgt7_4) - v(xarr.xcol7.xcell4.x))
it7_5 0 tgt7_5 0.9
rt7_5 tgt7_5 0 1
bh7_5 tgt7_5 xarr.xcol7.xcell5.x i = v(hctl) * (v(tgt7_5) - v(xarr.xcol7.xcell5.x))
it7_6 0 tgt7_6 0.9
rt7_6 tgt7_6 0 1
bh7_6 tgt7_6 xarr.xcol7.xcell6.x i = v(hctl) * (v(tgt7_6) - v(xarr.xcol7.xcell6.x))
it7_7 0 tgt7_7 0.9
rt7_7 tgt7_7 0 1
bh7_7 tgt7_7 xarr.xcol7.xcell7.x i = v(hctl) * (v(tgt7_7) - v(xarr.xcol7.xcell7.x))
it7_8 0 tgt7_8 0.9
rt7_8 tgt7_8 0 1
bh7_8 tgt7_8 xarr.xcol7.xcell8.x i = v(hctl) * (v(tgt7_8) - v(xarr.xcol7.xcell8.x))
it7_9 0 tgt7_9 0.9
rt7_9 tgt7_9 0 1
bh7_9 tgt7_9 xarr.xcol7.xcell9.x i = v(hctl) * (v(tgt7_9) - v(xarr.xcol7.xcell9.x))
it7_10 0 tgt7_10 0.9
rt7_10 tgt7_10 0 1
bh7_10 tgt7_10 xarr.xcol7.xcell10.x i = v(hctl) * (v(tgt7_10) - v(xarr.xcol7.xcell10.x))
it7_11 0 tgt7_11 0.9
rt7_11 tgt7_11 0 1
bh7_11 tgt7_11 xarr.xcol7.xcell11.x i = v(hctl) * (v(tgt7_11) - v(xarr.xcol7.xcell11.x))
it7_12 0 tgt7_12 0.9
rt7_12 tgt7_12 0 1
bh7_12 tgt7_12 xarr.xcol7.xcell12.x i = v(hctl) * (v(tgt7_12) - v(xarr.xcol7.xcell12.x))
it7_13 0 tgt7_13 0.9
rt7_13 tgt7_13 0 1
bh7_13 tgt7_13 xarr.xcol7.xcell13.x i = v(hctl) * (v(tgt7_13) - v(xarr.xcol7.xcell13.x))
it7_14 0 tgt7_14 0.9
rt7_14 tgt7_14 0 1
bh7_14 tgt7_14 xarr.xcol7.xcell14.x i = v(hctl) * (v(tgt7_14) - v(xarr.xcol7.xcell14.x))
it7_15 0 tgt7_15 0.9
rt7_15 tgt7_15 0 1
bh7_15 tgt7_15 xarr.xcol7.xcell15.x i = v(hctl) * (v(tgt7_15) - v(xarr.xcol7.xcell15.x))
it8_0 0 tgt8_0 0.9
rt8_0 tgt8_0 0 1
bh8_0 tgt8_0 xarr.xcol8.xcell0.x i = v(hctl) * (v(tgt8_0) - v(xarr.xcol8.xcell0.x))
it8_1 0 tgt8_1 0.9
rt8_1 tgt8_1 0 1
bh8_1 tgt8_1 xarr.xcol8.xcell1.x i = v(hctl) * (v(tgt8_1) - v(xarr.xcol8.xcell1.x))
it8_2 0 tgt8_2 0.9
rt8_2 tgt8_2 0 1
bh8_2 tgt8_2 xarr.xcol8.xcell2.x i = v(hctl) * (v(tgt8_2) - v(xarr.xcol8.xcell2.x))
it8_3 0 tgt8_3 0.9
rt8_3 tgt8_3 0 1
bh8_3 tgt8_3 xarr.xcol8.xcell3.x i = v(hctl) * (v(tgt8_3) - v(xarr.xcol8.xcell3.x))
it8_4 0 tgt8_4 0.9
rt8_4 tgt8_4 0 1
bh8_4 tgt8_4 xarr.xcol8.xcell4.x i = v(hctl) * (v(tgt8_4) - v(xarr.xcol8.xcell4.x))
it8_5 0 tgt8_5 0.9
rt8_5 tgt8_5 0 1
bh8_5 tgt8_5 xarr.xcol8.xcell5.x i = v(hctl) * (v(tgt8_5) - v(xarr.xcol8.xcell5.x))
it8_6 0 tgt8_6 0.9
rt8_6 tgt8_6 0 1
bh8_6 tgt8_6 xarr.xcol8.xcell6.x i = v(hctl) * (v(tgt8_6) - v(xarr.xcol8.xcell6.x))
it8_7 0 tgt8_7 0.9
rt8_7 tgt8_7 0 1
bh8_7 tgt8_7 xarr.xcol8.xcell7.x i = v(hctl) * (v(tgt8_7) - v(xarr.xcol8.xcell7.x))
it8_8 0 tgt8_8 0.9
rt8_8 tgt8_8 0 1
bh8_8 tgt8_8 xarr.xcol8.xcell8.x i = v(hctl) * (v(tgt8_8) - v(xarr.xcol8.xcell8.x))
it8_9 0 tgt8_9 0.9
rt8_9 tgt8_9 0 1
bh8_9 tgt8_9 xarr.xcol8.xcell9.x i = v(hctl) * (v(tgt8_9) - v(xarr.xcol8.xcell9.x))
it8_10 0 tgt8_10 0.9
rt8_10 tgt8_10 0 1
bh8_10 tgt8_10 xarr.xcol8.xcell10.x i = v(hctl) * (v(tgt8_10) - v(xarr.xcol8.xcell10.x))
it8_11 0 tgt8_11 0.9
rt8_11 tgt8_11 0 1
bh8_11 tgt8_11 xarr.xcol8.xcell11.x i = v(hctl) * (v(tgt8_11) - v(xarr.xcol8.xcell11.x))
it8_12 0 tgt8_12 0.9
rt8_12 tgt8_12 0 1
bh8_12 tgt8_12 xarr.xcol8.xcell12.x i = v(hctl) * (v(tgt8_12) - v(xarr.xcol8.xcell12.x))
it8_13 0 tgt8_13 0.9
rt8_13 tgt8_13 0 1
bh8_13 tgt8_13 xarr.xcol8.xcell13.x i = v(hctl) * (v(tgt8_13) - v(xarr.xcol8.xcell13.x))
it8_14 0 tgt8_14 0.9
rt8_14 tgt8_14 0 1
bh8_14 tgt8_14 xarr.xcol8.xcell14.x i = v(hctl) * (v(tgt8_14) - v(xarr.xcol8.xcell14.x))
it8_15 0 tgt8_15 0.9
rt8_15 tgt8_15 0 1
bh8_15 tgt8_15 xarr.xcol8.xcell15.x i = v(hctl) * (v(tgt8_15) - v(xarr.xcol8.xcell15.x))
it9_0 0 tgt9_0 0.9
rt9_0 tgt9_0 0 1
bh9_0 tgt9_0 xarr.xcol9.xcell0.x i = v(hctl) * (v(tgt9_0) - v(xarr.xcol9.xcell0.x))
it9_1 0 tgt9_1 0.9
rt9_1 tgt9_1 0 1
bh9_1 tgt9_1 xarr.xcol9.xcell1.x i = v(hctl) * (v(tgt9_1) - v(xarr.xcol9.xcell1.x))
it9_2 0 tgt9_2 0.9
rt9_2 tgt9_2 0 1
bh9_2 tgt9_2 xarr.xcol9.xcell2.x i = v(hctl) * (v(tgt9_2) - v(xarr.xcol9.xcell2.x))
it9_3 0 tgt9_3 0.9
rt9_3 tgt9_3 0 1
bh9_3 tgt9_3 xarr.xcol9.xcell3.x i = v(hctl) * (v(tgt9_3) - v(xarr.xcol9.xcell3.x))
it9_4 0 tgt9_4 0.9
rt9_4 tgt9_4 0 1
bh9_4 tgt9_4 xarr.xcol9.xcell4.x i = v(hctl) * (v(tgt9_4) - v(xarr.xcol9.xcell4.x))
it9_5 0 tgt9_5 0.9
rt9_5 tgt9_5 0 1
bh9_5 tgt9_5 xarr.xcol9.xcell5.x i = v(hctl) * (v(tgt9_5) - v(xarr.xcol9.xcell5.x))
it9_6 0 tgt9_6 0.9
rt9_6 tgt9_6 0 1
bh9_6 tgt9_6 xarr.xcol9.xcell6.x i = v(hctl) * (v(tgt9_6) - v(xarr.xcol9.xcell6.x))
it9_7 0 tgt9_7 0.9
rt9_7 tgt9_7 0 1
bh9_7 tgt9_7 xarr.xcol9.xcell7.x i = v(hctl) * (v(tgt9_7) - v(xarr.xcol9.xcell7.x))
it9_8 0 tgt9_8 0.9
rt9_8 tgt9_8 0 1
bh9_8 tgt9_8 xarr.xcol9.xcell8.x i = v(hctl) * (v(tgt9_8) - v(xarr.xcol9.xcell8.x))
it9_9 0 tgt9_9 0.9
rt9_9 tgt9_9 0 1
bh9_9 tgt9_9 xarr.xcol9.xcell9.x i = v(hctl) * (v(tgt9_9) - v(xarr.xcol9.xcell9.x))
it9_10 0 tgt9_10 0.9
rt9_10 tgt9_10 0 1
bh9_10 tgt9_10 xarr.xcol9.xcell10.x i = v(hctl) * (v(tgt9_10) - v(xarr.xcol9.xcell10.x))
it9_11 0 tgt9_11 0.9
rt9_11 tgt9_11 0 1
bh9_11 tgt9_11 xarr.xcol9.xcell11.x i = v(hctl) * (v(tgt9_11) - v(xarr.xcol9.xcell11.x))
it9_12 0 tgt9_12 0.9
rt9_12 tgt9_12 0 1
bh9_12 tgt9_12 xarr.xcol9.xcell12.x i = v(hctl) * (v(tgt9_12) - v(xarr.xcol9.xcell12.x))
it9_13 0 tgt9_13 0.9
rt9_13 tgt9_13 0 1
bh9_13 tgt9_13 xarr.xcol9.xcell13.x i = v(hctl) * (v(tgt9_13) - v(xarr.xcol9.xcell13.x))
it9_14 0 tgt9_14 0.9
rt9_14 tgt9_14 0 1
bh9_14 tgt9_14 xarr.xcol9.xcell14.x i = v(hctl) * (v(tgt9_14) - v(xarr.xcol9.xcell14.x))
it9_15 0 tgt9_15 0.9
rt9_15 tgt9_15 0 1
bh9_15 tgt9_15 xarr.xcol9.xcell15.x i = v(hctl) * (v(tgt9_15) - v(xarr.xcol9.xcell15.x))
it10_0 0 tgt10_0 0.9
rt10_0 tgt10_0 0 1
bh10_0 tgt10_0 xarr.xcol10.xcell0.x i = v(hctl) * (v(tgt10_0) - v(xarr.xcol10.xcell0.x))
it10_1 0 tgt10_1 0.9
rt10_1 tgt10_1 0 1
bh10_1 tgt10_1 xarr.xcol10.xcell1.x i = v(hctl) * (v(tgt10_1) - v(xarr.xcol10.xcell1.x))
it10_2 0 tgt10_2 0.9
rt10_2 tgt10_2 0 1
bh10_2 tgt10_2 xarr.xcol10.xcell2.x i = v(hctl) * (v(tgt10_2) - v(xarr.xcol10.xcell2.x))
it10_3 0 tgt10_3 0.9
rt10_3 tgt10_3 0 1
bh10_3 tgt10_3 xarr.xcol10.xcell3.x i = v(hctl) * (v(tgt10_3) - v(xarr.xcol10.xcell3.x))
it10_4 0 tgt10_4 0.9
rt10_4 tgt10_4 0 1
bh10_4 tgt10_4 xarr.xcol10.xcell4.x i = v(hctl) * (v(tgt10_4) - v(xarr.xcol10.xcell4.x))
it10_5 0 tgt10_5 0.9
rt10_5 tgt10_5 0 1
bh10_5 tgt10_5 xarr.xcol10.xcell5.x i = v(hctl) * (v(tgt10_5) - v(xarr.xcol10.xcell5.x))
it10_6 0 tgt10_6 0.9
rt10_6 tgt10_6 0 1
bh10_6 tgt10_6 xarr.xcol10.xcell6.x i = v(hctl) * (v(tgt10_6) - v(xarr.xcol10.xcell6.x))
it10_7 0 tgt10_7 0.9
rt10_7 tgt10_7 0 1
bh10_7 tgt10_7 xarr.xcol10.xcell7.x i = v(hctl) * (v(tgt10_7) - v(xarr.xcol10.xcell7.x))
it10_8 0 tgt10_8 0.9
rt10_8 tgt10_8 0 1
bh10_8 tgt10_8 xarr.xcol10.xcell8.x i = v(hctl) * (v(tgt10_8) - v(xarr.xcol10.xcell8.x))
it10_9 0 tgt10_9 0.9
rt10_9 tgt10_9 0 1
bh10_9 tgt10_9 xarr.xcol10.xcell9.x i = v(hctl) * (v(tgt10_9) - v(xarr.xcol10.xcell9.x))
it10_10 0 tgt10_10 0.9
rt10_10 tgt10_10 0 1
bh10_10 tgt10_10 xarr.xcol10.xcell10.x i = v(hctl) * (v(tgt10_10) - v(xarr.xcol10.xcell10.x))
it10_11 0 tgt10_11 0.9
rt10_11 tgt10_11 0 1
bh10_11 tgt10_11 xarr.xcol10.xcell11.x i = v(hctl) * (v(tgt10_11) - v(xarr.xcol10.xcell11.x))
it10_12 0 tgt10_12 0.9
rt10_12 tgt10_12 0 1
bh10_12 tgt10_12 xarr.xcol10.xcell12.x i = v(hctl) * (v(tgt10_12) - v(xarr.xcol10.xcell12.x))
it10_13 0 tgt10_13 0.9
rt10_13 tgt10_13 0 1
bh10_13 tgt10_13 xarr.xcol10.xcell13.x i = v(hctl) * (v(tgt10_13) - v(xarr.xcol10.xcell13.x))
it10_14 0 tgt10_14 0.9
rt10_14 tgt10_14 0 1
bh10_14 tgt10_14 xarr.xcol10.xcell14.x i = v(hctl) * (v(tgt10_14) - v(xarr.xcol10.xcell14.x))
it10_15 0 tgt10_15 0.9
rt10_15 tgt10_15 0 1
bh10_15 tgt10_15 xarr.xcol10.xcell15.x i = v(hctl) * (v(tgt10_15) - v(xarr.xcol10.xcell15.x))
it11_0 0 tgt11_0 0.9
rt11_0 tgt11_0 0 1
bh11_0 tgt11_0 xarr.xcol11.xcell0.x i = v(hctl) * (v(tgt11_0) - v(xarr.xcol11.xcell0.x))
it11_1 0 tgt11_1 0.9
rt11_1 tgt11_1 0 1
bh11_1 tgt11_1 xarr.xcol11.xcell1.x i = v(hctl) * (v(tgt11_1) - v(xarr.xcol11.xcell1.x))
it11_2 0 tgt11_2 0.9
rt11_2 tgt11_2 0 1
bh11_2 tgt11_2 xarr.xcol11.xcell2.x i = v(hctl) * (v(tgt11_2) - v(xarr.xcol11.xcell2.x))
it11_3 0 tgt11_3 0.9
rt11_3 tgt11_3 0 1
bh11_3 tgt11_3 xarr.xcol11.xcell3.x i = v(hctl) * (v(tgt11_3) - v(xarr.xcol11.xcell3.x))
it11_4 0 tgt11_4 0.9
rt11_4 tgt11_4 0 1
bh11_4 tgt11_4 xarr.xcol11.xcell4.x i = v(hctl) * (v(tgt11_4) - v(xarr.xcol11.xcell4.x))
it11_5 0 tgt11_5 0.9
rt11_5 tgt11_5 0 1
bh11_5 tgt11_5 xarr.xcol11.xcell5.x i = v(hctl) * (v(tgt11_5) - v(xarr.xcol11.xcell5.x))
it11_6 0 tgt11_6 0.9
rt11_6 tgt11_6 0 1
bh11_6 tgt11_6 xarr.xcol11.xcell6.x i = v(hctl) * (v(tgt11_6) - v(xarr.xcol11.xcell6.x))
it11_7 0 tgt11_7 0.9
rt11_7 tgt11_7 0 1
bh11_7 tgt11_7 xarr.xcol11.xcell7.x i = v(hctl) * (v(tgt11_7) - v(xarr.xcol11.xcell7.x))
it11_8 0 tgt11_8 0.9
rt11_8 tgt11_8 0 1
bh11_8 tgt11_8 xarr.xcol11.xcell8.x i = v(hctl) * (v(tgt11_8) - v(xarr.xcol11.xcell8.x))
it11_9 0 tgt11_9 0.9
rt11_9 tgt11_9 0 1
bh11_9 tgt11_9 xarr.xcol11.xcell9.x i = v(hctl) * (v(tgt11_9) - v(xarr.xcol11.xcell9.x))
it11_10 0 tgt11_10 0.9
rt11_10 tgt11_10 0 1
bh11_10 tgt11_10 xarr.xcol11.xcell10.x i = v(hctl) * (v(tgt11_10) - v(xarr.xcol11.xcell10.x))
it11_11 0 tgt11_11 0.9
rt11_11 tgt11_11 0 1
bh11_11 tgt11_11 xarr.xcol11.xcell11.x i = v(hctl) * (v(tgt11_11) - v(xarr.xcol11.xcell11.x))
it11_12 0 tgt11_12 0.9
rt11_12 tgt11_12 0 1
bh11_12 tgt11_12 xarr.xcol11.xcell12.x i = v(hctl) * (v(tgt11_12) - v(xarr.xcol11.xcell12.x))
it11_13 0 tgt11_13 0.9
rt11_13 tgt11_13 0 1
bh11_13 tgt11_13 xarr.xcol11.xcell13.x i = v(hctl) * (v(tgt11_13) - v(xarr.xcol11.xcell13.x))
it11_14 0 tgt11_14 0.9
rt11_14 tgt11_14 0 1
bh11_14 tgt11_14 xarr.xcol11.xcell14.x i = v(hctl) * (v(tgt11_14) - v(xarr.xcol11.xcell14.x))
it11_15 0 tgt11_15 0.9
rt11_15 tgt11_15 0 1
bh11_15 tgt11_15 xarr.xcol11.xcell15.x i = v(hctl) * (v(tgt11_15) - v(xarr.xcol11.xcell15.x))
it12_0 0 tgt12_0 0.9
rt12_0 tgt12_0 0 1
bh12_0 tgt12_0 xarr.xcol12.xcell0.x i = v(hctl) * (v(tgt12_0) - v(xarr.xcol12.xcell0.x))
it12_1 0 tgt12_1 0.9
rt12_1 tgt12_1 0 1
bh12_1 tgt12_1 xarr.xcol12.xcell1.x i = v(hctl) * (v(tgt12_1) - v(xarr.xcol12.xcell1.x))
it12_2 0 tgt12_2 0.9
rt12_2 tgt12_2 0 1
bh12_2 tgt12_2 xarr.xcol12.xcell2.x i = v(hctl) * (v(tgt12_2) - v(xarr.xcol12.xcell2.x))
it12_3 0 tgt12_3 0.9
rt12_3 tgt12_3 0 1
bh12_3 tgt12_3 xarr.xcol12.xcell3.x i = v(hctl) * (v(tgt12_3) - v(xarr.xcol12.xcell3.x))
it12_4 0 tgt12_4 0.9
rt12_4 tgt12_4 0 1
bh12_4 tgt12_4 xarr.xcol12.xcell4.x i = v(hctl) * (v(tgt12_4) - v(xarr.xcol12.xcell4.x))
it12_5 0 tgt12_5 0.9
rt12_5 tgt12_5 0 1
bh12_5 tgt12_5 xarr.xcol12.xcell5.x i = v(hctl) * (v(tgt12_5) - v(xarr.xcol12.xcell5.x))
it12_6 0 tgt12_6 0.9
rt12_6 tgt12_6 0 1
bh12_6 tgt12_6 xarr.xcol12.xcell6.x i = v(hctl) * (v(tgt12_6) - v(xarr.xcol12.xcell6.x))
it12_7 0 tgt12_7 0.9
rt12_7 tgt12_7 0 1
bh12_7 tgt12_7 xarr.xcol12.xcell7.x i = v(hctl) * (v(tgt12_7) - v(xarr.xcol12.xcell7.x))
it12_8 0 tgt12_8 0.9
rt12_8 tgt12_8 0 1
bh12_8 tgt12_8 xarr.xcol12.xcell8.x i = v(hctl) * (v(tgt12_8) - v(xarr.xcol12.xcell8.x))
it12_9 0 tgt12_9 0.9
rt12_9 tgt12_9 0 1
bh12_9 tgt12_9 xarr.xcol12.xcell9.x i = v(hctl) * (v(tgt12_9) - v(xarr.xcol12.xcell9.x))
it12_10 0 tgt12_10 0.9
rt12_10 tgt12_10 0 1
bh12_10 tgt12_10 xarr.xcol12.xcell10.x i = v(hctl) * (v(tgt12_10) - v(xarr.xcol12.xcell10.x))
it12_11 0 tgt12_11 0.9
rt12_11 tgt12_11 0 1
bh12_11 tgt12_11 xarr.xcol12.xcell11.x i = v(hctl) * (v(tgt12_11) - v(xarr.xcol12.xcell11.x))
it12_12 0 tgt12_12 0.9
rt12_12 tgt12_12 0 1
bh12_12 tgt12_12 xarr.xcol12.xcell12.x i = v(hctl) * (v(tgt12_12) - v(xarr.xcol12.xcell12.x))
it12_13 0 tgt12_13 0.9
rt12_13 tgt12_13 0 1
bh12_13 tgt12_13 xarr.xcol12.xcell13.x i = v(hctl) * (v(tgt12_13) - v(xarr.xcol12.xcell13.x))
it12_14 0 tgt12_14 0.9
rt12_14 tgt12_14 0 1
bh12_14 tgt12_14 xarr.xcol12.xcell14.x i = v(hctl) * (v(tgt12_14) - v(xarr.xcol12.xcell14.x))
it12_15 0 tgt12_15 0.9
rt12_15 tgt12_15 0 1
bh12_15 tgt12_15 xarr.xcol12.xcell15.x i = v(hctl) * (v(tgt12_15) - v(xarr.xcol12.xcell15.x))
it13_0 0 tgt13_0 0.9
rt13_0 tgt13_0 0 1
bh13_0 tgt13_0 xarr.xcol13.xcell0.x i = v(hctl) * (v(tgt13_0) - v(xarr.xcol13.xcell0.x))
it13_1 0 tgt13_1 0.9
rt13_1 tgt13_1 0 1
bh13_1 tgt13_1 xarr.xcol13.xcell1.x i = v(hctl) * (v(tgt13_1) - v(xarr.xcol13.xcell1.x))
it13_2 0 tgt13_2 0.9
rt13_2 tgt13_2 0 1
bh13_2 tgt13_2 xarr.xcol13.xcell2.x i = v(hctl) * (v(tgt13_2) - v(xarr.xcol13.xcell2.x))
it13_3 0 tgt13_3 0.9
rt13_3 tgt13_3 0 1
bh13_3 tgt13_3 xarr.xcol13.xcell3.x i = v(hctl) * (v(tgt13_3) - v(xarr.xcol13.xcell3.x))
it13_4 0 tgt13_4 0.9
rt13_4 tgt13_4 0 1
bh13_4 tgt13_4 xarr.xcol13.xcell4.x i = v(hctl) * (v(tgt13_4) - v(xarr.xcol13.xcell4.x))
it13_5 0 tgt13_5 0.9
rt13_5 tgt13_5 0 1
bh13_5 tgt13_5 xarr.xcol13.xcell5.x i = v(hctl) * (v(tgt13_5) - v(xarr.xcol13.xcell5.x))
it13_6 0 tgt13_6 0.9
rt13_6 tgt13_6 0 1
bh13_6 tgt13_6 xarr.xcol13.xcell6.x i = v(hctl) * (v(tgt13_6) - v(xarr.xcol13.xcell6.x))
it13_7 0 tgt13_7 0.9
rt13_7 tgt13_7 0 1
bh13_7 tgt13_7 xarr.xcol13.xcell7.x i = v(hctl) * (v(tgt13_7) - v(xarr.xcol13.xcell7.x))
it13_8 0 tgt13_8 0.9
rt13_8 tgt13_8 0 1
bh13_8 tgt13_8 xarr.xcol13.xcell8.x i = v(hctl) * (v(tgt13_8) - v(xarr.xcol13.xcell8.x))
it13_9 0 tgt13_9 0.9
rt13_9 tgt13_9 0 1
bh13_9 tgt13_9 xarr.xcol13.xcell9.x i = v(hctl) * (v(tgt13_9) - v(xarr.xcol13.xcell9.x))
it13_10 0 tgt13_10 0.9
rt13_10 tgt13_10 0 1
bh13_10 tgt13_10 xarr.xcol13.xcell10.x i = v(hctl) * (v(tgt13_10) - v(xarr.xcol13.xcell10.x))
it13_11 0 tgt13_11 0.9
rt13_11 tgt13_11 0 1
bh13_11 tgt13_11 xarr.xcol13.xcell11.x i = v(hctl) * (v(tgt13_11) - v(xarr.xcol13.xcell11.x))
it13_12 0 tgt13_12 0.9
rt13_12 tgt13_12 0 1
bh13_12 tgt13_12 xarr.xcol13.xcell12.x i = v(hctl) * (v(tgt13_12) - v(xarr.xcol13.xcell12.x))
it13_13 0 tgt13_13 0.9
rt13_13 tgt13_13 0 1
bh13_13 tgt13_13 xarr.xcol13.xcell13.x i = v(hctl) * (v(tgt13_13) - v(xarr.xcol13.xcell13.x))
it13_14 0 tgt13_14 0.9
rt13_14 tgt13_14 0 1
bh13_14 tgt13_14 xarr.xcol13.xcell14.x i = v(hctl) * (v(tgt13_14) - v(xarr.xcol13.xcell14.x))
it13_15 0 tgt13_15 0.9
rt13_15 tgt13_15 0 1
bh13_15 tgt13_15 xarr.xcol13.xcell15.x i = v(hctl) * (v(tgt13_15) - v(xarr.xcol13.xcell15.x))
it14_0 0 tgt14_0 0.9
rt14_0 tgt14_0 0 1
bh14_0 tgt14_0 xarr.xcol14.xcell0.x i = v(hctl) * (v(tgt14_0) - v(xarr.xcol14.xcell0.x))
it14_1 0 tgt14_1 0.9
rt14_1 tgt14_1 0 1
bh14_1 tgt14_1 xarr.xcol14.xcell1.x i = v(hctl) * (v(tgt14_1) - v(xarr.xcol14.xcell1.x))
it14_2 0 tgt14_2 0.9
rt14_2 tgt14_2 0 1
bh14_2 tgt14_2 xarr.xcol14.xcell2.x i = v(hctl) * (v(tgt14_2) - v(xarr.xcol14.xcell2.x))
it14_3 0 tgt14_3 0.9
rt14_3 tgt14_3 0 1
bh14_3 tgt14_3 xarr.xcol14.xcell3.x i = v(hctl) * (v(tgt14_3) - v(xarr.xcol14.xcell3.x))
it14_4 0 tgt14_4 0.9
rt14_4 tgt14_4 0 1
bh14_4 tgt14_4 xarr.xcol14.xcell4.x i = v(hctl) * (v(tgt14_4) - v(xarr.xcol14.xcell4.x))
it14_5 0 tgt14_5 0.9
rt14_5 tgt14_5 0 1
bh14_5 tgt14_5 xarr.xcol14.xcell5.x i = v(hctl) * (v(tgt14_5) - v(xarr.xcol14.xcell5.x))
it14_6 0 tgt14_6 0.9
rt14_6 tgt14_6 0 1
bh14_6 tgt14_6 xarr.xcol14.xcell6.x i = v(hctl) * (v(tgt14_6) - v(xarr.xcol14.xcell6.x))
it14_7 0 tgt14_7 0.9
rt14_7 tgt14_7 0 1
bh14_7 tgt14_7 xarr.xcol14.xcell7.x i = v(hctl) * (v(tgt14_7) - v(xarr.xcol14.xcell7.x))
it14_8 0 tgt14_8 0.9
rt14_8 tgt14_8 0 1
bh14_8 tgt14_8 xarr.xcol14.xcell8.x i = v(hctl) * (v(tgt14_8) - v(xarr.xcol14.xcell8.x))
it14_9 0 tgt14_9 0.9
rt14_9 tgt14_9 0 1
bh14_9 tgt14_9 xarr.xcol14.xcell9.x i = v(hctl) * (v(tgt14_9) - v(xarr.xcol14.xcell9.x))
it14_10 0 tgt14_10 0.9
rt14_10 tgt14_10 0 1
bh14_10 tgt14_10 xarr.xcol14.xcell10.x i = v(hctl) * (v(tgt14_10) - v(xarr.xcol14.xcell10.x))
it14_11 0 tgt14_11 0.9
rt14_11 tgt14_11 0 1
bh14_11 tgt14_11 xarr.xcol14.xcell11.x i = v(hctl) * (v(tgt14_11) - v(xarr.xcol14.xcell11.x))
it14_12 0 tgt14_12 0.9
rt14_12 tgt14_12 0 1
bh14_12 tgt14_12 xarr.xcol14.xcell12.x i = v(hctl) * (v(tgt14_12) - v(xarr.xcol14.xcell12.x))
it14_13 0 tgt14_13 0.9
rt14_13 tgt14_13 0 1
bh14_13 tgt14_13 xarr.xcol14.xcell13.x i = v(hctl) * (v(tgt14_13) - v(xarr.xcol14.xcell13.x))
it14_14 0 tgt14_14 0.9
rt14_14 tgt14_14 0 1
bh14_14 tgt14_14 xarr.xcol14.xcell14.x i = v(hctl) * (v(tgt14_14) - v(xarr.xcol14.xcell14.x))
it14_15 0 tgt14_15 0.9
rt14_15 tgt14_15 0 1
bh14_15 tgt14_15 xarr.xcol14.xcell15.x i = v(hctl) * (v(tgt14_15) - v(xarr.xcol14.xcell15.x))
it15_0 0 tgt15_0 0.9
rt15_0 tgt15_0 0 1
bh15_0 tgt15_0 xarr.xcol15.xcell0.x i = v(hctl) * (v(tgt15_0) - v(xarr.xcol15.xcell0.x))
it15_1 0 tgt15_1 0.9
rt15_1 tgt15_1 0 1
bh15_1 tgt15_1 xarr.xcol15.xcell1.x i = v(hctl) * (v(tgt15_1) - v(xarr.xcol15.xcell1.x))
it15_2 0 tgt15_2 0.9
rt15_2 tgt15_2 0 1
bh15_2 tgt15_2 xarr.xcol15.xcell2.x i = v(hctl) * (v(tgt15_2) - v(xarr.xcol15.xcell2.x))
it15_3 0 tgt15_3 0.9
rt15_3 tgt15_3 0 1
bh15_3 tgt15_3 xarr.xcol15.xcell3.x i = v(hctl) * (v(tgt15_3) - v(xarr.xcol15.xcell3.x))
it15_4 0 tgt15_4 0.9
rt15_4 tgt15_4 0 1
bh15_4 tgt15_4 xarr.xcol15.xcell4.x i = v(hctl) * (v(tgt15_4) - v(xarr.xcol15.xcell4.x))
it15_5 0 tgt15_5 0.9
rt15_5 tgt15_5 0 1
bh15_5 tgt15_5 xarr.xcol15.xcell5.x i = v(hctl) * (v(tgt15_5) - v(xarr.xcol15.xcell5.x))
it15_6 0 tgt15_6 0.9
rt15_6 tgt15_6 0 1
bh15_6 tgt15_6 xarr.xcol15.xcell6.x i = v(hctl) * (v(tgt15_6) - v(xarr.xcol15.xcell6.x))
it15_7 0 tgt15_7 0.9
rt15_7 tgt15_7 0 1
bh15_7 tgt15_7 xarr.xcol15.xcell7.x i = v(hctl) * (v(tgt15_7) - v(xarr.xcol15.xcell7.x))
it15_8 0 tgt15_8 0.9
rt15_8 tgt15_8 0 1
bh15_8 tgt15_8 xarr.xcol15.xcell8.x i = v(hctl) * (v(tgt15_8) - v(xarr.xcol15.xcell8.x))
it15_9 0 tgt15_9 0.9
rt15_9 tgt15_9 0 1
bh15_9 tgt15_9 xarr.xcol15.xcell9.x i = v(hctl) * (v(tgt15_9) - v(xarr.xcol15.xcell9.x))
it15_10 0 tgt15_10 0.9
rt15_10 tgt15_10 0 1
bh15_10 tgt15_10 xarr.xcol15.xcell10.x i = v(hctl) * (v(tgt15_10) - v(xarr.xcol15.xcell10.x))
it15_11 0 tgt15_11 0.9
rt15_11 tgt15_11 0 1
bh15_11 tgt15_11 xarr.xcol15.xcell11.x i = v(hctl) * (v(tgt15_11) - v(xarr.xcol15.xcell11.x))
it15_12 0 tgt15_12 0.9
rt15_12 tgt15_12 0 1
bh15_12 tgt15_12 xarr.xcol15.xcell12.x i = v(hctl) * (v(tgt15_12) - v(xarr.xcol15.xcell12.x))
it15_13 0 tgt15_13 0.9
rt15_13 tgt15_13 0 1
bh15_13 tgt15_13 xarr.xcol15.xcell13.x i = v(hctl) * (v(tgt15_13) - v(xarr.xcol15.xcell13.x))
it15_14 0 tgt15_14 0.9
rt15_14 tgt15_14 0 1
bh15_14 tgt15_14 xarr.xcol15.xcell14.x i = v(hctl) * (v(tgt15_14) - v(xarr.xcol15.xcell14.x))
it15_15 0 tgt15_15 0.9
rt15_15 tgt15_15 0 1
bh15_15 tgt15_15 xarr.xcol15.xcell15.x i = v(hctl) * (v(tgt15_15) - v(xarr.xcol15.xcell15.x))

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
* times; an operating point of the free nodes fails at 0 C
  let trelax = 2
  if tnow < 10
    let trelax = 30
  end
  if tnow > 50
    let trelax = 0.3
  end
  let tmax = trelax / 50
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      alter it{$cs}_{$rs} dc = $&start
      let r = r + 1
    end
    let c = c + 1
  end
  let r = 0
  while r < 16
    set rs = "$&r"
    alter @ipw{$rs}[pwl] = [ 0 0 1e3 0 ]
    let r = r + 1
  end
  alter @ihctl[pwl] = [ 0 1e-6 1e-6 1e-6 1.001e-6 0 ]
  tran 1m $&trelax 0 $&tmax
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let drop = v(xarr.xcol{$cs}.xcell{$rs}.x)[0] - start
      let xend = v(xarr.xcol{$cs}.xcell{$rs}.x)[length(time)-1]
      echo "hold $&k $cs $rs $&drop" >> records.txt
      alter it{$cs}_{$rs} dc = $&xend
      let r = r + 1
    end
    let c = c + 1
  end
  destroy all

* rows powered from the relaxed state, each inverter read 20 ns later
  let r = 0
  while r < 16
    set rs = "$&r"
    alter @ipw{$rs}[pwl] = [ 0 0 5e-9 0 5.1e-9 $&drive ]
    let r = r + 1
  end
  alter @ihctl[pwl] = [ 0 1e-6 1e-9 1e-6 1.1e-9 0 ]
  tran 0.1n 25n
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let xcell = v(xarr.xcol{$cs}.xcell{$rs}.x)[0]
      let yend = v(xarr.xcol{$cs}.xcell{$rs}.y)[length(time)-1]
      let vddr = v(xarr.vddr{$rs})[length(time)-1]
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
