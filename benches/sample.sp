* sample: 256-cell sample, sign of I0, settled bits, flips and ones

* ------------------------------------------------------------------ *
* sample.sp  settled state and read bits of a 256-cell sample          *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4
.param supply={vdd}
.param rhold=1e30
.param tpower=1e3

* ---------------------------------------------------------- supplies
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
* All rows are powered together after the relaxation, each through its own current-limited
* header, and no word line opens: each inverter is read at its output.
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
ipw0   0 rowpwr0   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw0   rowpwr0   0 100
ipw1   0 rowpwr1   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw1   rowpwr1   0 100
ipw2   0 rowpwr2   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw2   rowpwr2   0 100
ipw3   0 rowpwr3   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw3   rowpwr3   0 100
ipw4   0 rowpwr4   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw4   rowpwr4   0 100
ipw5   0 rowpwr5   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw5   rowpwr5   0 100
ipw6   0 rowpwr6   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw6   rowpwr6   0 100
ipw7   0 rowpwr7   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw7   rowpwr7   0 100
ipw8   0 rowpwr8   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw8   rowpwr8   0 100
ipw9   0 rowpwr9   pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw9   rowpwr9   0 100
ipw10  0 rowpwr10  pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw10  rowpwr10  0 100
ipw11  0 rowpwr11  pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw11  rowpwr11  0 100
ipw12  0 rowpwr12  pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw12  rowpwr12  0 100
ipw13  0 rowpwr13  pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw13  rowpwr13  0 100
ipw14  0 rowpwr14  pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw14  rowpwr14  0 100
ipw15  0 rowpwr15  pwl(0 0 {tpower} 0 {tpower+0.1n} {supply/100})
rpw15  rowpwr15  0 100

.include $ROOT/design/column.spice
.include $ROOT/design/array.spice

xarr vdd 0 en vref clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ array

* ---------------------------------------------------------- hold fixture
* 1 Mohm from every X to VDD/2 gives I0 as the sign of the drop; raised
* to 1e30 ohm it leaves X free for the equilibrium and the read.
ihold 0 hold {supply/2}
rhold_src hold 0 1
rh0_0 xarr.xcol0.xcell0.x hold {rhold}
rh0_1 xarr.xcol0.xcell1.x hold {rhold}
rh0_2 xarr.xcol0.xcell2.x hold {rhold}
rh0_3 xarr.xcol0.xcell3.x hold {rhold}
rh0_4 xarr.xcol0.xcell4.x hold {rhold}
rh0_5 xarr.xcol0.xcell5.x hold {rhold}
rh0_6 xarr.xcol0.xcell6.x hold {rhold}
rh0_7 xarr.xcol0.xcell7.x hold {rhold}
rh0_8 xarr.xcol0.xcell8.x hold {rhold}
rh0_9 xarr.xcol0.xcell9.x hold {rhold}
rh0_10 xarr.xcol0.xcell10.x hold {rhold}
rh0_11 xarr.xcol0.xcell11.x hold {rhold}
rh0_12 xarr.xcol0.xcell12.x hold {rhold}
rh0_13 xarr.xcol0.xcell13.x hold {rhold}
rh0_14 xarr.xcol0.xcell14.x hold {rhold}
rh0_15 xarr.xcol0.xcell15.x hold {rhold}
rh1_0 xarr.xcol1.xcell0.x hold {rhold}
rh1_1 xarr.xcol1.xcell1.x hold {rhold}
rh1_2 xarr.xcol1.xcell2.x hold {rhold}
rh1_3 xarr.xcol1.xcell3.x hold {rhold}
rh1_4 xarr.xcol1.xcell4.x hold {rhold}
rh1_5 xarr.xcol1.xcell5.x hold {rhold}
rh1_6 xarr.xcol1.xcell6.x hold {rhold}
rh1_7 xarr.xcol1.xcell7.x hold {rhold}
rh1_8 xarr.xcol1.xcell8.x hold {rhold}
rh1_9 xarr.xcol1.xcell9.x hold {rhold}
rh1_10 xarr.xcol1.xcell10.x hold {rhold}
rh1_11 xarr.xcol1.xcell11.x hold {rhold}
rh1_12 xarr.xcol1.xcell12.x hold {rhold}
rh1_13 xarr.xcol1.xcell13.x hold {rhold}
rh1_14 xarr.xcol1.xcell14.x hold {rhold}
rh1_15 xarr.xcol1.xcell15.x hold {rhold}
rh2_0 xarr.xcol2.xcell0.x hold {rhold}
rh2_1 xarr.xcol2.xcell1.x hold {rhold}
rh2_2 xarr.xcol2.xcell2.x hold {rhold}
rh2_3 xarr.xcol2.xcell3.x hold {rhold}
rh2_4 xarr.xcol2.xcell4.x hold {rhold}
rh2_5 xarr.xcol2.xcell5.x hold {rhold}
rh2_6 xarr.xcol2.xcell6.x hold {rhold}
rh2_7 xarr.xcol2.xcell7.x hold {rhold}
rh2_8 xarr.xcol2.xcell8.x hold {rhold}
rh2_9 xarr.xcol2.xcell9.x hold {rhold}
rh2_10 xarr.xcol2.xcell10.x hold {rhold}
rh2_11 xarr.xcol2.xcell11.x hold {rhold}
rh2_12 xarr.xcol2.xcell12.x hold {rhold}
rh2_13 xarr.xcol2.xcell13.x hold {rhold}
rh2_14 xarr.xcol2.xcell14.x hold {rhold}
rh2_15 xarr.xcol2.xcell15.x hold {rhold}
rh3_0 xarr.xcol3.xcell0.x hold {rhold}
rh3_1 xarr.xcol3.xcell1.x hold {rhold}
rh3_2 xarr.xcol3.xcell2.x hold {rhold}
rh3_3 xarr.xcol3.xcell3.x hold {rhold}
rh3_4 xarr.xcol3.xcell4.x hold {rhold}
rh3_5 xarr.xcol3.xcell5.x hold {rhold}
rh3_6 xarr.xcol3.xcell6.x hold {rhold}
rh3_7 xarr.xcol3.xcell7.x hold {rhold}
rh3_8 xarr.xcol3.xcell8.x hold {rhold}
rh3_9 xarr.xcol3.xcell9.x hold {rhold}
rh3_10 xarr.xcol3.xcell10.x hold {rhold}
rh3_11 xarr.xcol3.xcell11.x hold {rhold}
rh3_12 xarr.xcol3.xcell12.x hold {rhold}
rh3_13 xarr.xcol3.xcell13.x hold {rhold}
rh3_14 xarr.xcol3.xcell14.x hold {rhold}
rh3_15 xarr.xcol3.xcell15.x hold {rhold}
rh4_0 xarr.xcol4.xcell0.x hold {rhold}
rh4_1 xarr.xcol4.xcell1.x hold {rhold}
rh4_2 xarr.xcol4.xcell2.x hold {rhold}
rh4_3 xarr.xcol4.xcell3.x hold {rhold}
rh4_4 xarr.xcol4.xcell4.x hold {rhold}
rh4_5 xarr.xcol4.xcell5.x hold {rhold}
rh4_6 xarr.xcol4.xcell6.x hold {rhold}
rh4_7 xarr.xcol4.xcell7.x hold {rhold}
rh4_8 xarr.xcol4.xcell8.x hold {rhold}
rh4_9 xarr.xcol4.xcell9.x hold {rhold}
rh4_10 xarr.xcol4.xcell10.x hold {rhold}
rh4_11 xarr.xcol4.xcell11.x hold {rhold}
rh4_12 xarr.xcol4.xcell12.x hold {rhold}
rh4_13 xarr.xcol4.xcell13.x hold {rhold}
rh4_14 xarr.xcol4.xcell14.x hold {rhold}
rh4_15 xarr.xcol4.xcell15.x hold {rhold}
rh5_0 xarr.xcol5.xcell0.x hold {rhold}
rh5_1 xarr.xcol5.xcell1.x hold {rhold}
rh5_2 xarr.xcol5.xcell2.x hold {rhold}
rh5_3 xarr.xcol5.xcell3.x hold {rhold}
rh5_4 xarr.xcol5.xcell4.x hold {rhold}
rh5_5 xarr.xcol5.xcell5.x hold {rhold}
rh5_6 xarr.xcol5.xcell6.x hold {rhold}
rh5_7 xarr.xcol5.xcell7.x hold {rhold}
rh5_8 xarr.xcol5.xcell8.x hold {rhold}
rh5_9 xarr.xcol5.xcell9.x hold {rhold}
rh5_10 xarr.xcol5.xcell10.x hold {rhold}
rh5_11 xarr.xcol5.xcell11.x hold {rhold}
rh5_12 xarr.xcol5.xcell12.x hold {rhold}
rh5_13 xarr.xcol5.xcell13.x hold {rhold}
rh5_14 xarr.xcol5.xcell14.x hold {rhold}
rh5_15 xarr.xcol5.xcell15.x hold {rhold}
rh6_0 xarr.xcol6.xcell0.x hold {rhold}
rh6_1 xarr.xcol6.xcell1.x hold {rhold}
rh6_2 xarr.xcol6.xcell2.x hold {rhold}
rh6_3 xarr.xcol6.xcell3.x hold {rhold}
rh6_4 xarr.xcol6.xcell4.x hold {rhold}
rh6_5 xarr.xcol6.xcell5.x hold {rhold}
rh6_6 xarr.xcol6.xcell6.x hold {rhold}
rh6_7 xarr.xcol6.xcell7.x hold {rhold}
rh6_8 xarr.xcol6.xcell8.x hold {rhold}
rh6_9 xarr.xcol6.xcell9.x hold {rhold}
rh6_10 xarr.xcol6.xcell10.x hold {rhold}
rh6_11 xarr.xcol6.xcell11.x hold {rhold}
rh6_12 xarr.xcol6.xcell12.x hold {rhold}
rh6_13 xarr.xcol6.xcell13.x hold {rhold}
rh6_14 xarr.xcol6.xcell14.x hold {rhold}
rh6_15 xarr.xcol6.xcell15.x hold {rhold}
rh7_0 xarr.xcol7.xcell0.x hold {rhold}
rh7_1 xarr.xcol7.xcell1.x hold {rhold}
rh7_2 xarr.xcol7.xcell2.x hold {rhold}
rh7_3 xarr.xcol7.xcell3.x hold {rhold}
rh7_4 xarr.xcol7.xcell4.x hold {rhold}
rh7_5 xarr.xcol7.xcell5.x hold {rhold}
rh7_6 xarr.xcol7.xcell6.x hold {rhold}
rh7_7 xarr.xcol7.xcell7.x hold {rhold}
rh7_8 xarr.xcol7.xcell8.x hold {rhold}
rh7_9 xarr.xcol7.xcell9.x hold {rhold}
rh7_10 xarr.xcol7.xcell10.x hold {rhold}
rh7_11 xarr.xcol7.xcell11.x hold {rhold}
rh7_12 xarr.xcol7.xcell12.x hold {rhold}
rh7_13 xarr.xcol7.xcell13.x hold {rhold}
rh7_14 xarr.xcol7.xcell14.x hold {rhold}
rh7_15 xarr.xcol7.xcell15.x hold {rhold}
rh8_0 xarr.xcol8.xcell0.x hold {rhold}
rh8_1 xarr.xcol8.xcell1.x hold {rhold}
rh8_2 xarr.xcol8.xcell2.x hold {rhold}
rh8_3 xarr.xcol8.xcell3.x hold {rhold}
rh8_4 xarr.xcol8.xcell4.x hold {rhold}
rh8_5 xarr.xcol8.xcell5.x hold {rhold}
rh8_6 xarr.xcol8.xcell6.x hold {rhold}
rh8_7 xarr.xcol8.xcell7.x hold {rhold}
rh8_8 xarr.xcol8.xcell8.x hold {rhold}
rh8_9 xarr.xcol8.xcell9.x hold {rhold}
rh8_10 xarr.xcol8.xcell10.x hold {rhold}
rh8_11 xarr.xcol8.xcell11.x hold {rhold}
rh8_12 xarr.xcol8.xcell12.x hold {rhold}
rh8_13 xarr.xcol8.xcell13.x hold {rhold}
rh8_14 xarr.xcol8.xcell14.x hold {rhold}
rh8_15 xarr.xcol8.xcell15.x hold {rhold}
rh9_0 xarr.xcol9.xcell0.x hold {rhold}
rh9_1 xarr.xcol9.xcell1.x hold {rhold}
rh9_2 xarr.xcol9.xcell2.x hold {rhold}
rh9_3 xarr.xcol9.xcell3.x hold {rhold}
rh9_4 xarr.xcol9.xcell4.x hold {rhold}
rh9_5 xarr.xcol9.xcell5.x hold {rhold}
rh9_6 xarr.xcol9.xcell6.x hold {rhold}
rh9_7 xarr.xcol9.xcell7.x hold {rhold}
rh9_8 xarr.xcol9.xcell8.x hold {rhold}
rh9_9 xarr.xcol9.xcell9.x hold {rhold}
rh9_10 xarr.xcol9.xcell10.x hold {rhold}
rh9_11 xarr.xcol9.xcell11.x hold {rhold}
rh9_12 xarr.xcol9.xcell12.x hold {rhold}
rh9_13 xarr.xcol9.xcell13.x hold {rhold}
rh9_14 xarr.xcol9.xcell14.x hold {rhold}
rh9_15 xarr.xcol9.xcell15.x hold {rhold}
rh10_0 xarr.xcol10.xcell0.x hold {rhold}
rh10_1 xarr.xcol10.xcell1.x hold {rhold}
rh10_2 xarr.xcol10.xcell2.x hold {rhold}
rh10_3 xarr.xcol10.xcell3.x hold {rhold}
rh10_4 xarr.xcol10.xcell4.x hold {rhold}
rh10_5 xarr.xcol10.xcell5.x hold {rhold}
rh10_6 xarr.xcol10.xcell6.x hold {rhold}
rh10_7 xarr.xcol10.xcell7.x hold {rhold}
rh10_8 xarr.xcol10.xcell8.x hold {rhold}
rh10_9 xarr.xcol10.xcell9.x hold {rhold}
rh10_10 xarr.xcol10.xcell10.x hold {rhold}
rh10_11 xarr.xcol10.xcell11.x hold {rhold}
rh10_12 xarr.xcol10.xcell12.x hold {rhold}
rh10_13 xarr.xcol10.xcell13.x hold {rhold}
rh10_14 xarr.xcol10.xcell14.x hold {rhold}
rh10_15 xarr.xcol10.xcell15.x hold {rhold}
rh11_0 xarr.xcol11.xcell0.x hold {rhold}
rh11_1 xarr.xcol11.xcell1.x hold {rhold}
rh11_2 xarr.xcol11.xcell2.x hold {rhold}
rh11_3 xarr.xcol11.xcell3.x hold {rhold}
rh11_4 xarr.xcol11.xcell4.x hold {rhold}
rh11_5 xarr.xcol11.xcell5.x hold {rhold}
rh11_6 xarr.xcol11.xcell6.x hold {rhold}
rh11_7 xarr.xcol11.xcell7.x hold {rhold}
rh11_8 xarr.xcol11.xcell8.x hold {rhold}
rh11_9 xarr.xcol11.xcell9.x hold {rhold}
rh11_10 xarr.xcol11.xcell10.x hold {rhold}
rh11_11 xarr.xcol11.xcell11.x hold {rhold}
rh11_12 xarr.xcol11.xcell12.x hold {rhold}
rh11_13 xarr.xcol11.xcell13.x hold {rhold}
rh11_14 xarr.xcol11.xcell14.x hold {rhold}
rh11_15 xarr.xcol11.xcell15.x hold {rhold}
rh12_0 xarr.xcol12.xcell0.x hold {rhold}
rh12_1 xarr.xcol12.xcell1.x hold {rhold}
rh12_2 xarr.xcol12.xcell2.x hold {rhold}
rh12_3 xarr.xcol12.xcell3.x hold {rhold}
rh12_4 xarr.xcol12.xcell4.x hold {rhold}
rh12_5 xarr.xcol12.xcell5.x hold {rhold}
rh12_6 xarr.xcol12.xcell6.x hold {rhold}
rh12_7 xarr.xcol12.xcell7.x hold {rhold}
rh12_8 xarr.xcol12.xcell8.x hold {rhold}
rh12_9 xarr.xcol12.xcell9.x hold {rhold}
rh12_10 xarr.xcol12.xcell10.x hold {rhold}
rh12_11 xarr.xcol12.xcell11.x hold {rhold}
rh12_12 xarr.xcol12.xcell12.x hold {rhold}
rh12_13 xarr.xcol12.xcell13.x hold {rhold}
rh12_14 xarr.xcol12.xcell14.x hold {rhold}
rh12_15 xarr.xcol12.xcell15.x hold {rhold}
rh13_0 xarr.xcol13.xcell0.x hold {rhold}
rh13_1 xarr.xcol13.xcell1.x hold {rhold}
rh13_2 xarr.xcol13.xcell2.x hold {rhold}
rh13_3 xarr.xcol13.xcell3.x hold {rhold}
rh13_4 xarr.xcol13.xcell4.x hold {rhold}
rh13_5 xarr.xcol13.xcell5.x hold {rhold}
rh13_6 xarr.xcol13.xcell6.x hold {rhold}
rh13_7 xarr.xcol13.xcell7.x hold {rhold}
rh13_8 xarr.xcol13.xcell8.x hold {rhold}
rh13_9 xarr.xcol13.xcell9.x hold {rhold}
rh13_10 xarr.xcol13.xcell10.x hold {rhold}
rh13_11 xarr.xcol13.xcell11.x hold {rhold}
rh13_12 xarr.xcol13.xcell12.x hold {rhold}
rh13_13 xarr.xcol13.xcell13.x hold {rhold}
rh13_14 xarr.xcol13.xcell14.x hold {rhold}
rh13_15 xarr.xcol13.xcell15.x hold {rhold}
rh14_0 xarr.xcol14.xcell0.x hold {rhold}
rh14_1 xarr.xcol14.xcell1.x hold {rhold}
rh14_2 xarr.xcol14.xcell2.x hold {rhold}
rh14_3 xarr.xcol14.xcell3.x hold {rhold}
rh14_4 xarr.xcol14.xcell4.x hold {rhold}
rh14_5 xarr.xcol14.xcell5.x hold {rhold}
rh14_6 xarr.xcol14.xcell6.x hold {rhold}
rh14_7 xarr.xcol14.xcell7.x hold {rhold}
rh14_8 xarr.xcol14.xcell8.x hold {rhold}
rh14_9 xarr.xcol14.xcell9.x hold {rhold}
rh14_10 xarr.xcol14.xcell10.x hold {rhold}
rh14_11 xarr.xcol14.xcell11.x hold {rhold}
rh14_12 xarr.xcol14.xcell12.x hold {rhold}
rh14_13 xarr.xcol14.xcell13.x hold {rhold}
rh14_14 xarr.xcol14.xcell14.x hold {rhold}
rh14_15 xarr.xcol14.xcell15.x hold {rhold}
rh15_0 xarr.xcol15.xcell0.x hold {rhold}
rh15_1 xarr.xcol15.xcell1.x hold {rhold}
rh15_2 xarr.xcol15.xcell2.x hold {rhold}
rh15_3 xarr.xcol15.xcell3.x hold {rhold}
rh15_4 xarr.xcol15.xcell4.x hold {rhold}
rh15_5 xarr.xcol15.xcell5.x hold {rhold}
rh15_6 xarr.xcol15.xcell6.x hold {rhold}
rh15_7 xarr.xcol15.xcell7.x hold {rhold}
rh15_8 xarr.xcol15.xcell8.x hold {rhold}
rh15_9 xarr.xcol15.xcell9.x hold {rhold}
rh15_10 xarr.xcol15.xcell10.x hold {rhold}
rh15_11 xarr.xcol15.xcell11.x hold {rhold}
rh15_12 xarr.xcol15.xcell12.x hold {rhold}
rh15_13 xarr.xcol15.xcell13.x hold {rhold}
rh15_14 xarr.xcol15.xcell14.x hold {rhold}
rh15_15 xarr.xcol15.xcell15.x hold {rhold}


* ---------------------------------------------------------- start values
* Each X starts the relaxation at VDD/2, and the read at the value that
* the relaxation reached.
.param xic0_0=0.9 xic0_1=0.9 xic0_2=0.9 xic0_3=0.9 xic0_4=0.9 xic0_5=0.9 xic0_6=0.9 xic0_7=0.9
.param xic0_8=0.9 xic0_9=0.9 xic0_10=0.9 xic0_11=0.9 xic0_12=0.9 xic0_13=0.9 xic0_14=0.9 xic0_15=0.9
.param xic1_0=0.9 xic1_1=0.9 xic1_2=0.9 xic1_3=0.9 xic1_4=0.9 xic1_5=0.9 xic1_6=0.9 xic1_7=0.9
.param xic1_8=0.9 xic1_9=0.9 xic1_10=0.9 xic1_11=0.9 xic1_12=0.9 xic1_13=0.9 xic1_14=0.9 xic1_15=0.9
.param xic2_0=0.9 xic2_1=0.9 xic2_2=0.9 xic2_3=0.9 xic2_4=0.9 xic2_5=0.9 xic2_6=0.9 xic2_7=0.9
.param xic2_8=0.9 xic2_9=0.9 xic2_10=0.9 xic2_11=0.9 xic2_12=0.9 xic2_13=0.9 xic2_14=0.9 xic2_15=0.9
.param xic3_0=0.9 xic3_1=0.9 xic3_2=0.9 xic3_3=0.9 xic3_4=0.9 xic3_5=0.9 xic3_6=0.9 xic3_7=0.9
.param xic3_8=0.9 xic3_9=0.9 xic3_10=0.9 xic3_11=0.9 xic3_12=0.9 xic3_13=0.9 xic3_14=0.9 xic3_15=0.9
.param xic4_0=0.9 xic4_1=0.9 xic4_2=0.9 xic4_3=0.9 xic4_4=0.9 xic4_5=0.9 xic4_6=0.9 xic4_7=0.9
.param xic4_8=0.9 xic4_9=0.9 xic4_10=0.9 xic4_11=0.9 xic4_12=0.9 xic4_13=0.9 xic4_14=0.9 xic4_15=0.9
.param xic5_0=0.9 xic5_1=0.9 xic5_2=0.9 xic5_3=0.9 xic5_4=0.9 xic5_5=0.9 xic5_6=0.9 xic5_7=0.9
.param xic5_8=0.9 xic5_9=0.9 xic5_10=0.9 xic5_11=0.9 xic5_12=0.9 xic5_13=0.9 xic5_14=0.9 xic5_15=0.9
.param xic6_0=0.9 xic6_1=0.9 xic6_2=0.9 xic6_3=0.9 xic6_4=0.9 xic6_5=0.9 xic6_6=0.9 xic6_7=0.9
.param xic6_8=0.9 xic6_9=0.9 xic6_10=0.9 xic6_11=0.9 xic6_12=0.9 xic6_13=0.9 xic6_14=0.9 xic6_15=0.9
.param xic7_0=0.9 xic7_1=0.9 xic7_2=0.9 xic7_3=0.9 xic7_4=0.9 xic7_5=0.9 xic7_6=0.9 xic7_7=0.9
.param xic7_8=0.9 xic7_9=0.9 xic7_10=0.9 xic7_11=0.9 xic7_12=0.9 xic7_13=0.9 xic7_14=0.9 xic7_15=0.9
.param xic8_0=0.9 xic8_1=0.9 xic8_2=0.9 xic8_3=0.9 xic8_4=0.9 xic8_5=0.9 xic8_6=0.9 xic8_7=0.9
.param xic8_8=0.9 xic8_9=0.9 xic8_10=0.9 xic8_11=0.9 xic8_12=0.9 xic8_13=0.9 xic8_14=0.9 xic8_15=0.9
.param xic9_0=0.9 xic9_1=0.9 xic9_2=0.9 xic9_3=0.9 xic9_4=0.9 xic9_5=0.9 xic9_6=0.9 xic9_7=0.9
.param xic9_8=0.9 xic9_9=0.9 xic9_10=0.9 xic9_11=0.9 xic9_12=0.9 xic9_13=0.9 xic9_14=0.9 xic9_15=0.9
.param xic10_0=0.9 xic10_1=0.9 xic10_2=0.9 xic10_3=0.9 xic10_4=0.9 xic10_5=0.9 xic10_6=0.9 xic10_7=0.9
.param xic10_8=0.9 xic10_9=0.9 xic10_10=0.9 xic10_11=0.9 xic10_12=0.9 xic10_13=0.9 xic10_14=0.9 xic10_15=0.9
.param xic11_0=0.9 xic11_1=0.9 xic11_2=0.9 xic11_3=0.9 xic11_4=0.9 xic11_5=0.9 xic11_6=0.9 xic11_7=0.9
.param xic11_8=0.9 xic11_9=0.9 xic11_10=0.9 xic11_11=0.9 xic11_12=0.9 xic11_13=0.9 xic11_14=0.9 xic11_15=0.9
.param xic12_0=0.9 xic12_1=0.9 xic12_2=0.9 xic12_3=0.9 xic12_4=0.9 xic12_5=0.9 xic12_6=0.9 xic12_7=0.9
.param xic12_8=0.9 xic12_9=0.9 xic12_10=0.9 xic12_11=0.9 xic12_12=0.9 xic12_13=0.9 xic12_14=0.9 xic12_15=0.9
.param xic13_0=0.9 xic13_1=0.9 xic13_2=0.9 xic13_3=0.9 xic13_4=0.9 xic13_5=0.9 xic13_6=0.9 xic13_7=0.9
.param xic13_8=0.9 xic13_9=0.9 xic13_10=0.9 xic13_11=0.9 xic13_12=0.9 xic13_13=0.9 xic13_14=0.9 xic13_15=0.9
.param xic14_0=0.9 xic14_1=0.9 xic14_2=0.9 xic14_3=0.9 xic14_4=0.9 xic14_5=0.9 xic14_6=0.9 xic14_7=0.9
.param xic14_8=0.9 xic14_9=0.9 xic14_10=0.9 xic14_11=0.9 xic14_12=0.9 xic14_13=0.9 xic14_14=0.9 xic14_15=0.9
.param xic15_0=0.9 xic15_1=0.9 xic15_2=0.9 xic15_3=0.9 xic15_4=0.9 xic15_5=0.9 xic15_6=0.9 xic15_7=0.9
.param xic15_8=0.9 xic15_9=0.9 xic15_10=0.9 xic15_11=0.9 xic15_12=0.9 xic15_13=0.9 xic15_14=0.9 xic15_15=0.9
.ic v(xarr.xcol0.xcell0.x)={xic0_0} v(xarr.xcol0.xcell1.x)={xic0_1} v(xarr.xcol0.xcell2.x)={xic0_2} v(xarr.xcol0.xcell3.x)={xic0_3}
+ v(xarr.xcol0.xcell4.x)={xic0_4} v(xarr.xcol0.xcell5.x)={xic0_5} v(xarr.xcol0.xcell6.x)={xic0_6} v(xarr.xcol0.xcell7.x)={xic0_7}
+ v(xarr.xcol0.xcell8.x)={xic0_8} v(xarr.xcol0.xcell9.x)={xic0_9} v(xarr.xcol0.xcell10.x)={xic0_10} v(xarr.xcol0.xcell11.x)={xic0_11}
+ v(xarr.xcol0.xcell12.x)={xic0_12} v(xarr.xcol0.xcell13.x)={xic0_13} v(xarr.xcol0.xcell14.x)={xic0_14} v(xarr.xcol0.xcell15.x)={xic0_15}
+ v(xarr.xcol1.xcell0.x)={xic1_0} v(xarr.xcol1.xcell1.x)={xic1_1} v(xarr.xcol1.xcell2.x)={xic1_2} v(xarr.xcol1.xcell3.x)={xic1_3}
+ v(xarr.xcol1.xcell4.x)={xic1_4} v(xarr.xcol1.xcell5.x)={xic1_5} v(xarr.xcol1.xcell6.x)={xic1_6} v(xarr.xcol1.xcell7.x)={xic1_7}
+ v(xarr.xcol1.xcell8.x)={xic1_8} v(xarr.xcol1.xcell9.x)={xic1_9} v(xarr.xcol1.xcell10.x)={xic1_10} v(xarr.xcol1.xcell11.x)={xic1_11}
+ v(xarr.xcol1.xcell12.x)={xic1_12} v(xarr.xcol1.xcell13.x)={xic1_13} v(xarr.xcol1.xcell14.x)={xic1_14} v(xarr.xcol1.xcell15.x)={xic1_15}
+ v(xarr.xcol2.xcell0.x)={xic2_0} v(xarr.xcol2.xcell1.x)={xic2_1} v(xarr.xcol2.xcell2.x)={xic2_2} v(xarr.xcol2.xcell3.x)={xic2_3}
+ v(xarr.xcol2.xcell4.x)={xic2_4} v(xarr.xcol2.xcell5.x)={xic2_5} v(xarr.xcol2.xcell6.x)={xic2_6} v(xarr.xcol2.xcell7.x)={xic2_7}
+ v(xarr.xcol2.xcell8.x)={xic2_8} v(xarr.xcol2.xcell9.x)={xic2_9} v(xarr.xcol2.xcell10.x)={xic2_10} v(xarr.xcol2.xcell11.x)={xic2_11}
+ v(xarr.xcol2.xcell12.x)={xic2_12} v(xarr.xcol2.xcell13.x)={xic2_13} v(xarr.xcol2.xcell14.x)={xic2_14} v(xarr.xcol2.xcell15.x)={xic2_15}
+ v(xarr.xcol3.xcell0.x)={xic3_0} v(xarr.xcol3.xcell1.x)={xic3_1} v(xarr.xcol3.xcell2.x)={xic3_2} v(xarr.xcol3.xcell3.x)={xic3_3}
+ v(xarr.xcol3.xcell4.x)={xic3_4} v(xarr.xcol3.xcell5.x)={xic3_5} v(xarr.xcol3.xcell6.x)={xic3_6} v(xarr.xcol3.xcell7.x)={xic3_7}
+ v(xarr.xcol3.xcell8.x)={xic3_8} v(xarr.xcol3.xcell9.x)={xic3_9} v(xarr.xcol3.xcell10.x)={xic3_10} v(xarr.xcol3.xcell11.x)={xic3_11}
+ v(xarr.xcol3.xcell12.x)={xic3_12} v(xarr.xcol3.xcell13.x)={xic3_13} v(xarr.xcol3.xcell14.x)={xic3_14} v(xarr.xcol3.xcell15.x)={xic3_15}
+ v(xarr.xcol4.xcell0.x)={xic4_0} v(xarr.xcol4.xcell1.x)={xic4_1} v(xarr.xcol4.xcell2.x)={xic4_2} v(xarr.xcol4.xcell3.x)={xic4_3}
+ v(xarr.xcol4.xcell4.x)={xic4_4} v(xarr.xcol4.xcell5.x)={xic4_5} v(xarr.xcol4.xcell6.x)={xic4_6} v(xarr.xcol4.xcell7.x)={xic4_7}
+ v(xarr.xcol4.xcell8.x)={xic4_8} v(xarr.xcol4.xcell9.x)={xic4_9} v(xarr.xcol4.xcell10.x)={xic4_10} v(xarr.xcol4.xcell11.x)={xic4_11}
+ v(xarr.xcol4.xcell12.x)={xic4_12} v(xarr.xcol4.xcell13.x)={xic4_13} v(xarr.xcol4.xcell14.x)={xic4_14} v(xarr.xcol4.xcell15.x)={xic4_15}
+ v(xarr.xcol5.xcell0.x)={xic5_0} v(xarr.xcol5.xcell1.x)={xic5_1} v(xarr.xcol5.xcell2.x)={xic5_2} v(xarr.xcol5.xcell3.x)={xic5_3}
+ v(xarr.xcol5.xcell4.x)={xic5_4} v(xarr.xcol5.xcell5.x)={xic5_5} v(xarr.xcol5.xcell6.x)={xic5_6} v(xarr.xcol5.xcell7.x)={xic5_7}
+ v(xarr.xcol5.xcell8.x)={xic5_8} v(xarr.xcol5.xcell9.x)={xic5_9} v(xarr.xcol5.xcell10.x)={xic5_10} v(xarr.xcol5.xcell11.x)={xic5_11}
+ v(xarr.xcol5.xcell12.x)={xic5_12} v(xarr.xcol5.xcell13.x)={xic5_13} v(xarr.xcol5.xcell14.x)={xic5_14} v(xarr.xcol5.xcell15.x)={xic5_15}
+ v(xarr.xcol6.xcell0.x)={xic6_0} v(xarr.xcol6.xcell1.x)={xic6_1} v(xarr.xcol6.xcell2.x)={xic6_2} v(xarr.xcol6.xcell3.x)={xic6_3}
+ v(xarr.xcol6.xcell4.x)={xic6_4} v(xarr.xcol6.xcell5.x)={xic6_5} v(xarr.xcol6.xcell6.x)={xic6_6} v(xarr.xcol6.xcell7.x)={xic6_7}
+ v(xarr.xcol6.xcell8.x)={xic6_8} v(xarr.xcol6.xcell9.x)={xic6_9} v(xarr.xcol6.xcell10.x)={xic6_10} v(xarr.xcol6.xcell11.x)={xic6_11}
+ v(xarr.xcol6.xcell12.x)={xic6_12} v(xarr.xcol6.xcell13.x)={xic6_13} v(xarr.xcol6.xcell14.x)={xic6_14} v(xarr.xcol6.xcell15.x)={xic6_15}
+ v(xarr.xcol7.xcell0.x)={xic7_0} v(xarr.xcol7.xcell1.x)={xic7_1} v(xarr.xcol7.xcell2.x)={xic7_2} v(xarr.xcol7.xcell3.x)={xic7_3}
+ v(xarr.xcol7.xcell4.x)={xic7_4} v(xarr.xcol7.xcell5.x)={xic7_5} v(xarr.xcol7.xcell6.x)={xic7_6} v(xarr.xcol7.xcell7.x)={xic7_7}
+ v(xarr.xcol7.xcell8.x)={xic7_8} v(xarr.xcol7.xcell9.x)={xic7_9} v(xarr.xcol7.xcell10.x)={xic7_10} v(xarr.xcol7.xcell11.x)={xic7_11}
+ v(xarr.xcol7.xcell12.x)={xic7_12} v(xarr.xcol7.xcell13.x)={xic7_13} v(xarr.xcol7.xcell14.x)={xic7_14} v(xarr.xcol7.xcell15.x)={xic7_15}
+ v(xarr.xcol8.xcell0.x)={xic8_0} v(xarr.xcol8.xcell1.x)={xic8_1} v(xarr.xcol8.xcell2.x)={xic8_2} v(xarr.xcol8.xcell3.x)={xic8_3}
+ v(xarr.xcol8.xcell4.x)={xic8_4} v(xarr.xcol8.xcell5.x)={xic8_5} v(xarr.xcol8.xcell6.x)={xic8_6} v(xarr.xcol8.xcell7.x)={xic8_7}
+ v(xarr.xcol8.xcell8.x)={xic8_8} v(xarr.xcol8.xcell9.x)={xic8_9} v(xarr.xcol8.xcell10.x)={xic8_10} v(xarr.xcol8.xcell11.x)={xic8_11}
+ v(xarr.xcol8.xcell12.x)={xic8_12} v(xarr.xcol8.xcell13.x)={xic8_13} v(xarr.xcol8.xcell14.x)={xic8_14} v(xarr.xcol8.xcell15.x)={xic8_15}
+ v(xarr.xcol9.xcell0.x)={xic9_0} v(xarr.xcol9.xcell1.x)={xic9_1} v(xarr.xcol9.xcell2.x)={xic9_2} v(xarr.xcol9.xcell3.x)={xic9_3}
+ v(xarr.xcol9.xcell4.x)={xic9_4} v(xarr.xcol9.xcell5.x)={xic9_5} v(xarr.xcol9.xcell6.x)={xic9_6} v(xarr.xcol9.xcell7.x)={xic9_7}
+ v(xarr.xcol9.xcell8.x)={xic9_8} v(xarr.xcol9.xcell9.x)={xic9_9} v(xarr.xcol9.xcell10.x)={xic9_10} v(xarr.xcol9.xcell11.x)={xic9_11}
+ v(xarr.xcol9.xcell12.x)={xic9_12} v(xarr.xcol9.xcell13.x)={xic9_13} v(xarr.xcol9.xcell14.x)={xic9_14} v(xarr.xcol9.xcell15.x)={xic9_15}
+ v(xarr.xcol10.xcell0.x)={xic10_0} v(xarr.xcol10.xcell1.x)={xic10_1} v(xarr.xcol10.xcell2.x)={xic10_2} v(xarr.xcol10.xcell3.x)={xic10_3}
+ v(xarr.xcol10.xcell4.x)={xic10_4} v(xarr.xcol10.xcell5.x)={xic10_5} v(xarr.xcol10.xcell6.x)={xic10_6} v(xarr.xcol10.xcell7.x)={xic10_7}
+ v(xarr.xcol10.xcell8.x)={xic10_8} v(xarr.xcol10.xcell9.x)={xic10_9} v(xarr.xcol10.xcell10.x)={xic10_10} v(xarr.xcol10.xcell11.x)={xic10_11}
+ v(xarr.xcol10.xcell12.x)={xic10_12} v(xarr.xcol10.xcell13.x)={xic10_13} v(xarr.xcol10.xcell14.x)={xic10_14} v(xarr.xcol10.xcell15.x)={xic10_15}
+ v(xarr.xcol11.xcell0.x)={xic11_0} v(xarr.xcol11.xcell1.x)={xic11_1} v(xarr.xcol11.xcell2.x)={xic11_2} v(xarr.xcol11.xcell3.x)={xic11_3}
+ v(xarr.xcol11.xcell4.x)={xic11_4} v(xarr.xcol11.xcell5.x)={xic11_5} v(xarr.xcol11.xcell6.x)={xic11_6} v(xarr.xcol11.xcell7.x)={xic11_7}
+ v(xarr.xcol11.xcell8.x)={xic11_8} v(xarr.xcol11.xcell9.x)={xic11_9} v(xarr.xcol11.xcell10.x)={xic11_10} v(xarr.xcol11.xcell11.x)={xic11_11}
+ v(xarr.xcol11.xcell12.x)={xic11_12} v(xarr.xcol11.xcell13.x)={xic11_13} v(xarr.xcol11.xcell14.x)={xic11_14} v(xarr.xcol11.xcell15.x)={xic11_15}
+ v(xarr.xcol12.xcell0.x)={xic12_0} v(xarr.xcol12.xcell1.x)={xic12_1} v(xarr.xcol12.xcell2.x)={xic12_2} v(xarr.xcol12.xcell3.x)={xic12_3}
+ v(xarr.xcol12.xcell4.x)={xic12_4} v(xarr.xcol12.xcell5.x)={xic12_5} v(xarr.xcol12.xcell6.x)={xic12_6} v(xarr.xcol12.xcell7.x)={xic12_7}
+ v(xarr.xcol12.xcell8.x)={xic12_8} v(xarr.xcol12.xcell9.x)={xic12_9} v(xarr.xcol12.xcell10.x)={xic12_10} v(xarr.xcol12.xcell11.x)={xic12_11}
+ v(xarr.xcol12.xcell12.x)={xic12_12} v(xarr.xcol12.xcell13.x)={xic12_13} v(xarr.xcol12.xcell14.x)={xic12_14} v(xarr.xcol12.xcell15.x)={xic12_15}
+ v(xarr.xcol13.xcell0.x)={xic13_0} v(xarr.xcol13.xcell1.x)={xic13_1} v(xarr.xcol13.xcell2.x)={xic13_2} v(xarr.xcol13.xcell3.x)={xic13_3}
+ v(xarr.xcol13.xcell4.x)={xic13_4} v(xarr.xcol13.xcell5.x)={xic13_5} v(xarr.xcol13.xcell6.x)={xic13_6} v(xarr.xcol13.xcell7.x)={xic13_7}
+ v(xarr.xcol13.xcell8.x)={xic13_8} v(xarr.xcol13.xcell9.x)={xic13_9} v(xarr.xcol13.xcell10.x)={xic13_10} v(xarr.xcol13.xcell11.x)={xic13_11}
+ v(xarr.xcol13.xcell12.x)={xic13_12} v(xarr.xcol13.xcell13.x)={xic13_13} v(xarr.xcol13.xcell14.x)={xic13_14} v(xarr.xcol13.xcell15.x)={xic13_15}
+ v(xarr.xcol14.xcell0.x)={xic14_0} v(xarr.xcol14.xcell1.x)={xic14_1} v(xarr.xcol14.xcell2.x)={xic14_2} v(xarr.xcol14.xcell3.x)={xic14_3}
+ v(xarr.xcol14.xcell4.x)={xic14_4} v(xarr.xcol14.xcell5.x)={xic14_5} v(xarr.xcol14.xcell6.x)={xic14_6} v(xarr.xcol14.xcell7.x)={xic14_7}
+ v(xarr.xcol14.xcell8.x)={xic14_8} v(xarr.xcol14.xcell9.x)={xic14_9} v(xarr.xcol14.xcell10.x)={xic14_10} v(xarr.xcol14.xcell11.x)={xic14_11}
+ v(xarr.xcol14.xcell12.x)={xic14_12} v(xarr.xcol14.xcell13.x)={xic14_13} v(xarr.xcol14.xcell14.x)={xic14_14} v(xarr.xcol14.xcell15.x)={xic14_15}
+ v(xarr.xcol15.xcell0.x)={xic15_0} v(xarr.xcol15.xcell1.x)={xic15_1} v(xarr.xcol15.xcell2.x)={xic15_2} v(xarr.xcol15.xcell3.x)={xic15_3}
+ v(xarr.xcol15.xcell4.x)={xic15_4} v(xarr.xcol15.xcell5.x)={xic15_5} v(xarr.xcol15.xcell6.x)={xic15_6} v(xarr.xcol15.xcell7.x)={xic15_7}
+ v(xarr.xcol15.xcell8.x)={xic15_8} v(xarr.xcol15.xcell9.x)={xic15_9} v(xarr.xcol15.xcell10.x)={xic15_10} v(xarr.xcol15.xcell11.x)={xic15_11}
+ v(xarr.xcol15.xcell12.x)={xic15_12} v(xarr.xcol15.xcell13.x)={xic15_13} v(xarr.xcol15.xcell14.x)={xic15_14} v(xarr.xcol15.xcell15.x)={xic15_15}

.control
set num_threads=1
shell rm -f records.txt

* corner's own point first, then the 27 C, 1.8 V reference, then the rest
let temps = vector(8)
let volts = vector(8)
let temps[0] = $temp
let volts[0] = @vdd[dc]
compose ts values 27 0 0 0 85 85 85
compose vs values 1.8 1.62 1.8 1.98 1.62 1.8 1.98
let k = 1
while k < 8
  let temps[k] = ts[k-1]
  let volts[k] = vs[k-1]
  let k = k + 1
end

let k = 0
while k < 8
  let tnow = temps[k]
  let vnow = volts[k]
  set tk = "$&tnow"
  set vk = "$&vnow"
  alterparam supply = $vk
  echo "point $&k $tk $vk" >> records.txt

* I0 with X held
  alterparam rhold = 1meg
  reset
  set temp = $tk
  op
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let drop = v(xarr.xcol{$cs}.xcell{$rs}.x) - v(hold)
      echo "hold $&k $cs $rs $&drop" >> records.txt
      let r = r + 1
    end
    let c = c + 1
  end
  destroy all

* equilibrium by relaxation from VDD/2 over ten relaxation times, since
* an operating point of 256 free nodes fails at 0 C
  let trelax = 2
  if tnow < 10
    let trelax = 15
  end
  if tnow > 50
    let trelax = 0.3
  end
  let start = vnow / 2
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      alterparam xic{$cs}_{$rs} = $&start
      let r = r + 1
    end
    let c = c + 1
  end
  alterparam rhold = 1e30
  alterparam tpower = 1e3
  reset
  set temp = $tk
  tran 1m $&trelax
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let xend = v(xarr.xcol{$cs}.xcell{$rs}.x)[length(time)-1]
      alterparam xic{$cs}_{$rs} = $&xend
      let r = r + 1
    end
    let c = c + 1
  end
  destroy all

* rows powered from the relaxed state, each inverter read 20 ns later
  alterparam tpower = 5n
  reset
  set temp = $tk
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
echo "points = 8" >> records.txt
.endc
.end
